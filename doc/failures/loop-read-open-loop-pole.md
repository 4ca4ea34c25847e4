# Stable loop read as unstable at an open-loop pole

In run J (`signoff run signoff/lirreg.toml` on 90db252) the row phase_margin_mismatch read -36.3 deg at slow_cold, 1 mA, mismatch sample 5, and the row stood in signoff/pending after three attempts on the circuit (note Slow adaptive loop latching under mismatch). The circuit was stable there. The read was wrong.

## Cause

The loop is broken at the divider, so the amplifier's own positive loop through the sense device and the filtered tail and sink shares stays closed, and the break sees T = A / (1 - L). On that sample the inner loop's DC gain L0 is 1.17, which puts a real pole in the right half plane near (L0 - 1) times the filter corner, turns the amplifier's DC gain over and starts T near +177 deg with 81 dB. measure::loop_margin took any start near 180 deg with |T| above one for a latch and returned the lowest phase before crossover. Nyquist reads such a loop by counting its open-loop right-half-plane poles P and requiring P counter-clockwise encirclements of -1. Tracked from its start, the phase at the 212 kHz crossover gives 54.2 deg, and the curve encircles -1 once counter-clockwise.

Near L0 = 1 the first point falls on either side of 180 deg, so tracking from the raw first point reads one side 360 deg away from the other.

## Fix

- measure::open_loop_poles counts P from the amplifier's own response with the divider broken (amp.dat, v(gate)/v(vfb)): 0 where its phase at the lowest frequency is within 5 deg of 0, 1 where it is within 5 deg of 180, and a failure in between. The loop bench's sweep starts at 0.1 Hz, so that an inner loop within a few thousandths of one still leaves its pole above the first point.
- measure::loop_margin takes P. It places the first point of T on the branch nearest -180·P deg, fails where that branch is more than 30 deg away, counts the half turns of 1 + T over the sweep and fails where they leave a closed-loop right-half-plane pole, and gives the margin as 180 deg plus the tracked phase at the last unity-gain crossing. A sweep that ends above unity gain or is too coarse to follow 1 + T fails.
- The loop bench also breaks the loop at the pass gate, where every loop through the gate is open and no open-loop right-half-plane pole exists. That margin is printed as pm_gate_deg and held by its own row, phase_margin_gate. The margin rows stay on the divider break, because the gate break also opens the fast local loop through the buffer share and reads 3 to 10 deg higher.

`signoff sim signoff/lirreg.toml loop --corner slow_cold --at iload=1m --samples 5` on eb728f6 (extracted core), read by the new loop_post.tcl, gave the five samples 51.5, 52.5, 60.3, 58.0 and 54.2 deg at the divider (sample 5 with P = 1) and 57.7, 59.2, 67.3, 64.5 and 61.1 deg at the gate.

## What the inner loop's gain still means

The row adaptive_loop_bound (at most 0.8) measures L0, the amplifier's own loop with the regulator's loop open. It is not a stability criterion of the regulator, which stays stable while 1 + A > L0 and the crossover lies above (L0 - 1) times the filter corner, more than a hundredfold at sample 5. Above one the amplifier alone is bistable, which matters only where the regulator's loop is open or saturated: VIN arriving late or ramping through dropout, and recovery from the current limit. The conclusion of the slow-loop note that a new amplifier is needed is withdrawn.
