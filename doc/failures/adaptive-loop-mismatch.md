# Slow adaptive loop latching under mismatch

The first cut's review (finding C3) found a slow positive loop through the filtered tail and sink shares and the sense device, resting on the mirror's imbalance. With its mismatch rows added, `signoff sim signoff/lirreg.toml loop --corner slow_cold` gave one sample at 5 mA with 7 deg of phase margin and a slow-loop gain (1 - A_plateau/A_DC) of 0.98. In the clean-clone CI run of 3041276, after the fix below, sample 5 at 1 mA still gave -42.0 deg, with a slow-loop gain of 0.77.

## Cause

The adaptive shares move the amplifier's branch currents together with load. Through the mirror's imbalance, a common rise in them moves AO, and through the follower and pass gate it moves the sense current again. How far depends on how well the mirror's two sides match, so mismatch can take the loop's gain towards one. The kit draws mismatch once per instance, so an 8-finger device written as one instance with ng=8 had the spread of one finger, not of eight.

## Fix

- The input pair, the folding sinks and the cascodes of lirreg_erroramp are written one instance per finger, as drawn, so their mismatch averages as it does on silicon.
- The mirror-gate replica XMRF in lirreg_buffer has four follower fingers instead of one. It runs at a quarter of the follower's current density, so MG follows less of D1's adaptive swing. The nominal slow-loop gain at slow_cold and 5 mA fell from 0.60 to 0.42.

This is not enough: the 1 mA sample of the CI run latches.

## Second attempt: the mechanism at 1 mA

The loop bench printed a slow-loop gain of 0.77 for that sample, under the 0.8 bound of row adaptive_loop_bound, because loop_post.tcl took only the magnitudes of the DC and plateau gains. The loop gain of that sample starts at +177 deg at 10 Hz, so the amplifier's DC gain has turned over and the slow loop is above one. The post script now keeps the sign (measure::slow_loop, with tests), and the same data reads 1.23, which the bound row fails.

Single-corner runs on the schematic at slow_cold and 1 mA (`signoff sim ... loop --schematic --at iload=1m`, work tree of 10fee26 with one change each) located the loop:

| Change | Slow-loop gain | Phase margin |
|---|---|---|
| none | 0.59 | 69.0 deg |
| replica XMRF biased by a fixed 1 uA | 0.64 | 68.7 deg |
| buffer pull-up without its adaptive share | 0.64 | 68.8 deg |
| tail share removed | 0.46 | 82.3 deg |
| sink share removed | amplifier dead, no crossover | |
| XMRF at 1, 2, 3 and 6 fingers | 0.61, 0.60, 0.59, 0.59 | 66.4 to 69.5 deg |

The replica's density moves the gain at 5 mA (0.60 to 0.38 from 1 to 6 fingers) but not at 1 mA. There the loop is the mirror load's common-mode response: a rise in both branch currents, which the sink share brings, moves D1 by the change over the load's gm, and AO follows D1. The sense device and the load both run in weak inversion at 1 mA, so the loop gain is about the adaptive fraction of the branch current over the replica follower's gain. Mismatch of the load pair then moves it by a few tenths.

## Fix, or the reason for none

Not made in this release. Bounding this loop needs the adaptive branch current kept out of the mirror load, for example PMOS sources from VIN that carry the sink share into D1 and AO so that the load sees only its floor, or shares balanced so that the branch current stays constant and the gain falls with load by another route. Either is a new amplifier and a new drawn block, and the loop, step and headroom rows must be re-run at every corner. The rows phase_margin_mismatch and adaptive_loop_bound stand in signoff/pending with their figures.
