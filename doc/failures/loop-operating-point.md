# Loop bench losing its operating point on one mismatch sample

With the error amplifier's fingers written one instance each, `signoff sim signoff/lirreg.toml loop --corner slow_cold` gave no value for mismatch sample 1 at 5 mA: ngspice stopped with "Transient op failed, timestep too small" (trouble with node vin) and the AC runs had no operating point, so rows phase_margin_mismatch and adaptive_loop_bound were not measured.

## Cause

The loop bench took its operating point from ngspice's transient ramp alone (optran 0 0 0 100n 300u 50u, Gear), because gmin and source stepping stall on the whole regulator (note Operating point of the whole regulator). The ramp is a wake-up without the sequencer, with every enable already high, and on that sample its time step collapsed in the start-up. The same deck run by hand with steps of 50 or 200 ns, or with the trapezoidal rule in place of Gear, found the operating point, so the failure is the ramp's, not the circuit's: the other nine samples and every nominal load at the corner converged.

## Fix

The ramp now integrates by the trapezoidal rule (the AC runs do not depend on the method). Run by hand, the failing sample then gave a loop with |T| about 2.8e4 at 10 Hz, and tt at 5 mA gave the same injection ratios as before to five digits.

A plain Newton try ahead of the ramp (optran 1 0 0 ...) was tried first and dropped: with an `op` command ahead of the first AC run to print the output, the first injection's ratio came out near 4.5e-4 at every load of a whole sign-off run (the AC run had linearised another state), and an `op` after the AC runs found the output at 0 V. Without a print of the output there is no check that a Newton try kept the regulating state, so the bench keeps the ramp, which is a wake-up and ends in that state.

## Still seen on the schematic side

In the schematic run that `make extracted` made on d163110 (09:35 UTC on 2026-12-25), mismatch sample 5 at slow_cold and 5 mA again lost its operating point in the ramp, so doc/extracted.md reads "not measured" for the two mismatch loop rows on that side. The extracted side, which CI runs, finished every loop run in run J. The same sample failed on the extracted side in run I, when only the bias-good feedback device differed, so the ramp is still sensitive at this sample; it is not mended in this release.

The schematic runs of `make extracted` on d4cb31e (16:43 UTC on 2026-12-25) and on 9f69d57 (17:37 UTC) lost the same kind of operating point at slow_cold, 5 mA, mismatch sample 3 (timestep too small in the ramp), so doc/extracted.md reads "not measured" for the three mismatch loop rows on that side. The extracted side finished every loop run in runs K and M.

With the power-good comparator in, the CI run of 4c8efd5 (run P) lost the ramp at slow_cold, 0.1 mA, with NaN node voltages in all four sweeps, and the same deck under the sign-off command failed again. With steps of at most 50 ns it finished, at 0.1 and 1 mA. A ramp of 50 ns steps over 300 us costs about half as much again as one of 100 ns, so the ramp now runs 200 us: at slow_cold, 1 mA it gave 55.565 deg against 55.589 deg over 300 us, and at 0.1 and 5 mA 76.96 and 51.62 deg (`signoff sim signoff/lirreg.toml loop --corner slow_cold` on copies of the work tree of 4c8efd5). A retry inside the deck was tried first and dropped, because ngspice's error message from the lost ramp makes the sign-off command discard the run even when the retry finishes.
