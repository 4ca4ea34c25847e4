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

## Third attempt: floors, share ratios and the mismatch's make-up

Single-corner loop runs at slow_cold over the same 5 mismatch samples (`signoff sim signoff/lirreg.toml loop --corner slow_cold --at iload=... --samples 5`, on work trees of 423be48 with one change each; "extracted" means the three drawn blocks as in CI, "schematic" means `--schematic`). Figures are the slow-loop gain, nominal and then over the samples.

| Change | Side | 1 mA | 5 mA | Other |
|---|---|---|---|---|
| none | extracted | 0.59; 0.14 to 1.20 | | |
| none | schematic | 0.59; 0.12 to 0.82 | | |
| branch floor 4 to 8 uA a side (XMOS 3 to 5 um) | extracted | 0.56; 0.42 to 2.13 | 0.44; -0.10 to 0.60 | |
| the same | schematic | 0.54; -0.24 to 1.51 | | |
| sink share 30 to 12 fingers, near half the tail share | schematic | no operating point; -1.54 to 3.01 | | branches starved at load |
| tail share removed | schematic | 0.49; -1.82 to 2.96 | | loop gain 27.0 dB at 20 mA |
| both shares halved (XMAT 12, XMAS 15) | schematic | 0.43; 0.00 to 0.88 | no operating point | loop gain 35.3 dB at 20 mA |
| both shares removed | schematic | 0.09; -0.15 to 0.42 | 0.25; -0.04 to 0.76 | 37.3 deg at 5 mA, loop gain 27.7 dB at 20 mA |

Sensitivities, from the nominal schematic run at slow_cold and 1 mA with one side's current raised 1 % through one finger's width: folding sinks +0.69, mirror load +0.36, input pair -0.30, cascodes 0.00. A 10 % change in any common-mode ratio (tail, sink share, sense diode, mirror-gate replica, floors) moved the gain by at most 0.03. With the floor at 8 uA the three differential figures fell to +0.21, +0.05 and -0.23, yet the same samples spread more, so the linear picture does not hold. On the schematic sample at 1.51 with the 8 uA floor, re-run with a private copy of the kit's model files in which some mismatch parameters were set to zero, threshold mismatch alone gave -0.46, length mismatch alone 0.37, mobility mismatch alone 0.55, PMOS mismatch alone 0.33 and NMOS mismatch alone 0.39 (nominal 0.54): the parts do not add up to the whole.

What this shows:

- The slow loop's nominal gain near 0.5 to 0.6 is structural. The sink share is what lets D1 follow AO down as the load rises, so that the short-L mirror load keeps its two sides at equal Vds. Without the amplifier's shares the loop is bounded over these samples (-0.15 to 0.76), but AO can no longer swing: at slow_cold the margin at 5 mA falls to 37 deg and the loop gain at 20 mA to 27.7 dB, both rows missed.
- Raising the floor or changing the share ratios does not bound the spread over mismatch, and neither does a single device group: the spread comes from how threshold and length mismatch act together on a loop whose gain sits near one.

## Fix, or the reason for none (after three attempts)

Not made in this release. The next amplifier needs its output to swing without D1 following it: a cascoded PMOS mirror load, whose output resistance makes the two sides' Vds matter little, with the gain at heavy load set by a shunt at AO that grows with load instead of by the branch current. That is a new amplifier and a new drawn block. The rows phase_margin_mismatch and adaptive_loop_bound stay in signoff/pending with their best figures; their misses are at 1 mA, slow_cold, mismatch sample 5.

## What the rows measure, after the read was mended

The -36.3 deg of phase_margin_mismatch was a misread of a stable loop with one open-loop right-half-plane pole (note Stable loop read as unstable at an open-loop pole). Read by Nyquist, sample 5 at slow_cold and 1 mA has 54.2 deg at the divider and 61.1 deg at the pass gate. The slow-loop gain is the amplifier's own loop with the regulator's loop open, not a stability criterion of the regulator, so the conclusion above that a new amplifier is needed is withdrawn. adaptive_loop_bound keeps its limit of 0.8 and stays in signoff/pending after the three attempts recorded here: 1.17 at sample 5 in run J, and 1.10 at sample 3 in run K (the CI run of d4cb31e), where the bias's new start-up capacitor had changed the mismatch draws and four of fifteen samples read above 0.8. Above one the amplifier alone is bistable, which matters where the regulator's loop is open or saturated, and those cases are run at the worst sample as their own records.
