# Slow adaptive loop latching under mismatch

The first cut's review (finding C3) found a slow positive loop through the filtered tail and sink shares and the sense device, resting on the mirror's imbalance. With its mismatch rows added, `signoff sim signoff/lirreg.toml loop --corner slow_cold` gave one sample at 5 mA with 7 deg of phase margin and a slow-loop gain (1 - A_plateau/A_DC) of 0.98. In the clean-clone CI run of 3041276, after the fix below, sample 5 at 1 mA still gave -42.0 deg, with a slow-loop gain of 0.77.

## Cause

The adaptive shares move the amplifier's branch currents together with load. Through the mirror's imbalance, a common rise in them moves AO, and through the follower and pass gate it moves the sense current again. How far depends on how well the mirror's two sides match, so mismatch can take the loop's gain towards one. The kit draws mismatch once per instance, so an 8-finger device written as one instance with ng=8 had the spread of one finger, not of eight.

## Fix

- The input pair, the folding sinks and the cascodes of lirreg_erroramp are written one instance per finger, as drawn, so their mismatch averages as it does on silicon.
- The mirror-gate replica XMRF in lirreg_buffer has four follower fingers instead of one. It runs at a quarter of the follower's current density, so MG follows less of D1's adaptive swing. The nominal slow-loop gain at slow_cold and 5 mA fell from 0.60 to 0.42.

This is not enough: the 1 mA sample of the CI run latches, and its gain read 0.77, under the 0.8 bound of row adaptive_loop_bound, so that bound does not separate a latching sample from a sound one. The rows phase_margin_mismatch and the fault no_tail_adaptive stand in signoff/pending. The fault is the same loop seen from the other side: with the drawn tail share removed, phase_margin did not fail. The next attempt is to take the shares into the amplifier without the mirror's imbalance in the path (finding C3's first fix), not to widen a bound.
