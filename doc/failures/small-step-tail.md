# Slow tail after a small load step under mismatch

Row small_step_settle was missed at its first run, `signoff sim signoff/lirreg.toml small_step --corner slow_cold --samples 5 -j 2` on e8cd77a (the three drawn blocks from their extraction, the other blocks from their schematics). Mismatch sample 5 settled within 10 % of its 0.54 mV peak 85.6 us after the fall from 2 to 1 mA, against at most 83.4 us. Its rise took 73.7 us, and the nominal run and the other four samples took 18.1 to 66.8 us.

## Cause

The output recovers from each edge in a few microseconds and then follows a monotonic tail, the slow adaptive loop settling through the share filter of lirreg_adaptive. Fitted from 20 to 80 us after each edge, the tail falls with 36 to 38 us wherever it is large enough to fit, close to the 35.8 us of the filter alone at slow_cold. Its size grows with the slow-loop gain L0 that the loop bench prints at 1 mA (`signoff sim signoff/lirreg.toml loop --corner slow_cold --at iload=1m --samples 5 -j 2`, same commit), as the following table shows.

| Run | L0 at 1 mA | Dip (mV) | Static error (mV) | Tail at the rise (mV) | Settling, rise (us) | Settling, fall (us) |
|---|---|---|---|---|---|---|
| nominal | 0.60 | 0.618 | -0.179 | 0.31 | 61.1 | 63.7 |
| sample 1 | 0.68 | 0.601 | -0.120 | 0.33 | 65.0 | 66.8 |
| sample 2 | 0.53 | 0.581 | -0.340 | too small to fit | 7.6 | 52.2 |
| sample 3 | 0.48 | 0.677 | -0.275 | 0.30 | 54.9 | 58.8 |
| sample 4 | 0.16 | 0.632 | -0.433 | 0.07 | 5.2 | 18.1 |
| sample 5 | 1.17 | 0.641 | +0.007 | 0.50 | 73.7 | 85.6 |

At sample 5 the tail after the fall (0.53 mV) is as large as the peak itself, so it needs more than ln 10 time constants to come inside 10 % of the peak. Its static error is positive, because the tail carries the output at 2 mA back above its level at 1 mA. The same sample misses phase_margin_mismatch and adaptive_loop_bound, and the step shows it regulating without oscillation, so the regulator's loop is stable there while the amplifier's own inner loop is above one.

## Fix, or the reason for none

Not made in this release. The tail is the loop of doc/failures/adaptive-loop-mismatch.md, and the same new amplifier with a cascoded mirror load is needed to bound it. The row stays missed at slow_cold, sample 5, beside the two loop rows.
