# Slow tail after a small load step, and a settling bound set too short

Row small_step_settle was missed at its first run, `signoff sim signoff/lirreg.toml small_step --corner slow_cold --samples 5 -j 2` on e8cd77a (the three drawn blocks from their extraction, the other blocks from their schematics). Mismatch sample 5 settled within 10 % of its 0.54 mV peak 85.6 us after the fall from 2 to 1 mA, against the first bound of at most 83.4 us. Its rise took 73.7 us, and the nominal run and the other four samples took 18.1 to 66.8 us.

## Cause

The output recovers from each edge in a few microseconds and then follows a monotonic tail, the amplifier's inner loop settling through the share filter of lirreg_adaptive. Fitted from 20 to 80 us after each edge (a fit outside the repository), the tail falls with 36 to 38 us wherever it is large enough to fit. Its size grows with the inner loop's gain L0 that the loop bench prints at 1 mA (`signoff sim signoff/lirreg.toml loop --corner slow_cold --at iload=1m --samples 5 -j 2`, same commit), as the following table shows.

| Run | L0 at 1 mA | Dip (mV) | Static error (mV) | Tail at the rise (mV) | Settling, rise (us) | Settling, fall (us) |
|---|---|---|---|---|---|---|
| nominal | 0.60 | 0.618 | -0.179 | 0.31 | 61.1 | 63.7 |
| sample 1 | 0.68 | 0.601 | -0.120 | 0.33 | 65.0 | 66.8 |
| sample 2 | 0.53 | 0.581 | -0.340 | too small to fit | 7.6 | 52.2 |
| sample 3 | 0.48 | 0.677 | -0.275 | 0.30 | 54.9 | 58.8 |
| sample 4 | 0.16 | 0.632 | -0.433 | 0.07 | 5.2 | 18.1 |
| sample 5 | 1.17 | 0.641 | +0.007 | 0.50 | 73.7 | 85.6 |

The bound's criterion is that a well-damped loop leaves no slow tail larger than its dip, so the tail is within 10 % of the dip ln 10 time constants after it starts. The first bound took the time constant from the filter's rhigh and cap_cmim alone in an AC run (4.44 kHz, 35.8 us at slow_cold). The filter node also carries the gates of the tail and sink share mirrors (55 um of 1 um NMOS): v(sf)/v(sense) in the loop bench's operating point at slow_cold and 1 mA has its corner at 4.27 kHz, 37.2 us, which the fitted tails agree with. At sample 5 the tail after the fall (0.53 mV) is smaller than the peak (0.54 mV), so the sample meets the criterion, and its 85.6 us is what a 0.98 ratio gives with 37.2 us. Its static error is positive, because the tail carries the output at 2 mA back above its level at 1 mA, which is what an inner loop above one does to the closed regulator: a stable, monotonic tail, with no ringing.

## Fix

The bound is derived from the loaded filter: 37.2 us x ln 10 + 1 us = 86.7 us. The reason in signoff/lirreg.toml gives the derivation. No circuit change was made for this row.

## Operating point left rising on the schematic side

In the schematic run of `make extracted` on d4cb31e (started 16:43 UTC on 2026-12-25), mismatch sample 2 at slow_cold gave no figure: Newton, gmin and source stepping all failed, ngspice's own transient fallback left the output at 0.04 V at time zero, and the output was still rising 24 mV in the 20 us before the step at 100 us. The post script refused the run, as it should. The bench now takes its operating point from a 300 us transient ramp (optran, as the loop bench does). With it, `signoff sim signoff/lirreg.toml small_step --corner slow_cold --samples 5` gave every sample on both sides: 60.1 to 81.0 us with every block as its schematic, and 44.4 to 84.6 us with the three drawn blocks extracted, the same as run K to 0.001 us.
