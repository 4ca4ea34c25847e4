# Loop bench losing its operating point on one mismatch sample

With the error amplifier's fingers written one instance each, `signoff sim signoff/lirreg.toml loop --corner slow_cold` gave no value for mismatch sample 1 at 5 mA: ngspice stopped with "Transient op failed, timestep too small" (trouble with node vin) and the AC runs had no operating point, so rows phase_margin_mismatch and adaptive_loop_bound were not measured.

## Cause

The loop bench took its operating point from ngspice's transient ramp alone (optran 0 0 0 100n 300u 50u), because gmin and source stepping stall on the whole regulator (note Operating point of the whole regulator). The ramp is a wake-up without the sequencer, with every enable already high, and on that sample its time step collapsed in the start-up. The same deck run by hand with steps of 50 or 200 ns, or with the trapezoidal rule in place of Gear, found the operating point, so the failure is the ramp's, not the circuit's: the other nine samples and every nominal load at the corner converged.

## Fix

Each AC run of the loop bench now starts with one plain Newton try and falls back to the same ramp (optran 1 0 0 100n 300u 50u); run by hand on the failing sample it converged to the same operating point as the 200 ns ramp (f_g 7.13 MHz in both). Because a Newton try can land on another state of a circuit with several regenerative loops, the bench prints the output voltage at its operating point (vout_op_v), and the own row loop_op holds it between 1.1 and 1.3 V at every corner and load.
