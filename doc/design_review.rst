lirreg design review
====================

1 Scope
-------

The plan of the regulator was reviewed before any design work by hand calculation against the requirement, and a second set of cases was raised later from the plan alone. No case in either set was simulated when it was raised. Each case that held for the plan is kept here with its severity, the fix in the circuit or the logic, and the run or row that now covers it. Every figure below comes from the schematic, in the sign-off run inside .ci/run on a fresh clone of commit 04b8a8d, started at 15:02 on 2026-12-24, unless the row says otherwise.

2 Findings on the plan
----------------------

The following table lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run or row, figure
   * - R1
     - No current limit. A released gate at fast_hot and 0.1 mA drives hundreds of mA, the output overshoots far above 1.2 V, and a shorted output draws the same current for as long as it lasts.
     - unsafe
     - Current limit as a floor under the amplifier output, set by a replica of one pass finger and the buffer follower. Ceilings on every adaptive output.
     - wake_light_peak 1.2039 V at fast_hot iload=100u (1.2004 to 1.2039); short_current 37.534 mA at fast_hot (28.087 to 37.534); inrush (stretch) 47.231 mA at fast_hot (34.543 to 47.231)
   * - R2
     - Phase margin at 1 mA, slow_cold, with constant-gm floors falling in the cold.
     - breaks phase_margin
     - Floors from VREF across an rppd resistor instead of a constant-gm core. Tail and sinks take 10 and 12 times the low-passed sense current.
     - phase_margin at every corner and load, worst 69.579 deg at slow_cold iload=1m (69.579 to 88.012)
   * - R3
     - Follower input admittance at 20 mA, slow_cold, adds lag at the amplifier output.
     - breaks phase_margin
     - Pull-up at 3.2 times the sense current, pass 5 mm wide, follower gate counted at the amplifier output.
     - loop at 20 mA, f_g against f_c, f_g at least 15.3 times f_c (fast_hot)
   * - R4
     - The uncascoded mirror's two drains sit about 0.9 V apart, and the output error moves with load and temperature.
     - breaks two rows
     - Replica follower on the mirror's reference side.
     - regulation_typical 1.1962 V at tt (1.1962 to 1.2)
   * - R5
     - Divider pole next to the crossover at 20 mA.
     - breaks phase_margin
     - Feed-forward capacitor across the upper half, matched to the input capacitance including the input pair.
     - loop, largest divider deviation, at most 1.25 dB
   * - R6
     - Mid-code centring and reach of the trim.
     - breaks two rows
     - Divider ratio set for 1.2 V at code 8, 4.5 mV steps.
     - untrimmed_output, 1.1868 to 1.215 V over 20 samples at each of three corners
   * - R7
     - VIN arrives after the sequencer has finished and the pass gate floats.
     - unsafe
     - Clamp release gated by bias good in the VIN domain. The current limit bounds the ramp.
     - vin_late_peak 1.1986 V at fast_hot vin_at=220u (1.1972 to 1.1986)
   * - R8
     - Pass leakage at fast_hot eats the power-down budget.
     - eats margin
     - L = 0.5 um, W = 5 mm in 5 um fingers, from two single-device runs (Pass device sizing).
     - powerdown 0.21512 uA at fast_hot (0.21512 to 0.21512)
   * - R9
     - Gates see 3.6 V at the top of the VIN range, above the 3.3 V rating.
     - reliability
     - Output discharge driven from VDDD. The condition is stated in the datasheet.
     - corrected in section 6 (D8): run K, full-swing gates at VIN, 3.60 V at fast_hot, and every group within 0.181 V beyond its rails waking (wakeup_stress and powerdown_stress rows)
   * - R10
     - Level-shifter pull-downs with 0.2 V of overdrive at slow_cold.
     - eats margin
     - Pull-downs 4 um / 0.45 um against 0.3 um / 4 um latch devices.
     - shifter_flip 0.0078496 us at slow_cold vdd=2.7 (0.0015467 to 0.0078496)
   * - R11
     - Trim switches at the feedback end stay off from 1.08 V and drift.
     - minor
     - Segments at the VSS end, 5 um switches.
     - trimmed_output, worst 1.1911 V at slow_cold sample 5, and 1.1911 to 1.2013 V over every corner, sample and load

3 Second review
---------------

The three cases of the second review were each run on the circuit as it stood. The following table gives the result.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run or row, figure
   * - S1
     - Waking into 20 mA at -40 C with a limit that falls with a constant-gm reference, ready comes about 128 us after the gate is released, with the output near 0.9 V.
     - unsafe
     - Limit set by a replica and a VREF/R reference rather than a constant-gm one. Ready count raised from 128 to 256 clocks.
     - wake_heavy_ready at every corner, worst 128.18 us at slow_cold iload=20m (128.18 to 199.99)
   * - S2
     - A limit loop through the sense device has no dominant pole and can ring in a short.
     - unsafe
     - The first limit did ring (design failure note Current limit ringing in a short). It was replaced by a follower clamp that holds a replica floor under the amplifier output, which has no loop of its own.
     - limit_ripple at 0.1 and 15 ohm, every corner, worst 0.0104 mA at slow_cold rshort=0.1 (0 to 0.0104)
   * - S3
     - The level shifters are checked only at slow_cold with VIN at 2.7 V, where the opposing latch PMOS is weakest.
     - could stop wake-up or shut-down
     - Pull-downs sized at ss, -40 C, VIN = 3.6 V and VDDD = 1.08 V (design failure note Level-shifter pull-down margin).
     - shifter_flip at slow_cold, VIN 2.7 and 3.6 V, every enable both ways, worst 0.0078496 us at slow_cold vdd=2.7 (0.0015467 to 0.0078496)

4 Left open
-----------

Between 20 and 40 mA the ceilings freeze the amplifier and gate poles while the crossover still rises. The transistor loop bench runs up to 20 mA, and the margin at 30 mA is given by the model's record only (doc/model_records.md, section 8). Ready now follows the output through the power-good comparator (section 7, D7), so VIN may come before or after the enable.

5 Review of the first cut
-------------------------

The review of the first cut raised findings C1 to C11 from its netlists, benches and one whole sign-off run. Each is given below with its severity, the fix or the reason for none, and the row or run that now covers it. In every run named here the error amplifier, buffer and adaptive mirror are simulated from their extracted layouts and every other block from its schematic. The runs are:

- run A: `signoff run signoff/lirreg.toml` started at 18:59 UTC on 2026-12-24 on the work tree of commit 7513841 with the mirror-gate replica at four fingers (committed in 7c8409e). It differs from the circuit of 3041276 only in bias good, which had no hysteresis yet, and in the wire estimates of the clamp release, so its figures stand for the rows that do not wake the regulator.
- run B: `signoff sim signoff/lirreg.toml loop --corner slow_cold`, started at about 18:50 UTC on the same work tree, before the loop bench moved to the trapezoidal ramp.
- run D: `signoff run signoff/lirreg.toml` started at 20:43 UTC on the work tree committed as 7c8409e and stopped by hand before its end; its wake-up and power-down runs had finished.
- run C: the sign-off run inside .ci/run on a fresh clone of commit 3041276, started at 21:49 UTC; the figures below were read from its run folders and its spec check's printout.
- run E: `signoff run signoff/lirreg.toml` started at 01:24 UTC on 2026-12-25 on commit 9638198, with the buffer and the adaptive mirror simulated from their extracted netlists with parallel unit fingers merged (design failure note Run time with the drawn blocks extracted). Its mismatch draws differ from run C's, because the merged netlist holds other instances.
- run J: `signoff run signoff/lirreg.toml` started at 08:46 UTC on 2026-12-25 on commit 90db252, with the fold-back switch 2 um long and the short-circuit mismatch row at 15 and 25 Ohm. Every run finished, and nothing failed outside signoff/pending except that pending list's own short-circuit row, which the run met. The lengthened switch reorders the extracted adaptive mirror, so its mismatch draws differ from run E's. Runs G, H and I on the way there lost single runs to the solver at the bias-good snap (design failure note Trim runs stopped at the clamp release).

A circuit fault is planted with the adaptive shares left out of the amplifier (tests/faults/no_adaptive_share.patch, in the schematic and the drawn mirror alike). In this circuit it does not cost phase margin: without the shares the amplifier's gain at 20 mA falls and the margin grows to 89 to 95 deg at the three corners. What it costs is loop gain at heavy load, 21.6 to 31.0 dB at 20 mA against 36.4 to 44.1 dB (single-corner loop runs on a copy of the work tree with the patch applied, against run C), so the fault is held by the row loop_gain_heavy (at least 30 dB at 20 mA). The load regulation from 0.1 to 20 mA, a row of its own (at most 8 mV), was 11.5 to 16.8 mV with the fault in run E's fault check against 4.4 to 5.0 mV without it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 33 25

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Row or run, figure
   * - C1
     - Folding cascodes biased by a stacked diode, 40 and 58 mV of Vds at slow_cold, 2.7 V and 20 mA; gain 30.6 dB there.
     - eats margin, misses the topology
     - Wide-swing cascode bias of its own in lirreg_erroramp (design failure note Folding cascodes in triode at 2.7 V and 20 mA).
     - run A at slow_cold, 2.7 V, 20 mA: pass Vsg 1.058 V (at most 1.15), follower Vsg 0.876 V (at most 0.9), AO 0.764 V (at least 0.4), smaller cascode Vds 0.239 V (at least 0.2)
   * - C2
     - Phase-margin loads miss the worst load between 1 and 20 mA.
     - eats margin
     - Loop re-run at 3, 5 and 10 mA at every corner; the 0.2 to 5 mA step as its own rows.
     - phase_margin_mid in run B at slow_cold: 51.9 deg at 3 mA, 52.0 at 5 mA, 53.0 at 10 mA (at least 45); in run E, at every corner, 52.0 to 59.3 deg, worst at slow_cold, 3 mA. undershoot_mid 3.86 to 5.25 mV, overshoot_mid 2.15 to 3.13 mV (run A, every corner)
   * - C3
     - Slow positive loop through the filtered tail and sink shares, moved by mismatch.
     - eats margin, misleads the loop figures
     - Bounded, not removed: the loop bench prints the DC and plateau gains apart and f_a from the plateau, and the slow loop's gain 1 - A_plateau/A_DC is a row (at most 0.8). A mismatch sample at 5 mA, slow_cold, first reached 0.98 with 7 deg of margin; the amplifier's pair, sinks and cascodes were written finger by finger as drawn (the kit draws mismatch once per instance) and the mirror-gate replica was widened to four follower fingers (0.60 to 0.42 nominal at slow_cold, 5 mA). The step bench prints its settling time to 1 mV after each edge.
     - run B, 1 mA over 5 samples: phase margin 52.9 to 58.2 deg, slow-loop gain 0.06 to 0.75 (at most 0.8); nominal 0.42 at 5 mA. At 5 mA, sample 1 lost its operating point in run B (design failure note Loop bench losing its operating point on one mismatch sample). Run C, at 1 and 5 mA over 5 samples each: nine samples 49.6 to 58.2 deg, and sample 5 at 1 mA -42.0 deg with a slow-loop gain of 0.77, so the latch is not yet bounded over mismatch and the 0.8 bound did not catch it. The loop's post script read the slow-loop gain from magnitudes alone; it now keeps the sign of the DC gain, and the same data reads 1.23. Run E, 1 and 5 mA over 5 samples each: nine samples 51.0 to 58.0 deg with slow-loop gains -0.37 to 0.70, and sample 5 at 1 mA -39.7 deg with a slow-loop gain of 1.20. The loop is the mirror load's common-mode response to the sink share. A third attempt changed the floor, the share ratios and the amplifier's shares one at a time, and none bounded it over the samples without losing margin or loop gain elsewhere (design failure note Slow adaptive loop latching under mismatch). Run J, 1 and 5 mA over 5 samples each: nine samples 48.2 to 60.3 deg with slow-loop gains -0.65 to 0.68, and sample 5 at 1 mA -36.3 deg with 1.17; both rows are open in signoff/pending after three recorded attempts
   * - C4
     - Bias good rises on the start-up kick, before the tail floor settles.
     - eats margin of an unsafe case
     - Bias good qualified on the settled core: a quarter of the NMOS diode current discharges 1 pF, with hysteresis at the end of the ramp (design failure note Trim runs stopped at the clamp release).
     - run C: bias good 5.61 us (tt), 5.28 us (slow_cold) and 9.06 us (fast_hot) after the tail floor is within 5 % (at least 0)
   * - C5
     - Many sg13_hv gates hold the full VIN, and more, while on or off.
     - reliability, no row
     - The wakeup and powerdown benches print the largest gate voltage of each group; none could be cascoded in this release, and the datasheet lists them by group (section 3). The start-up capacitors and the level-shifter latches are bootstrapped above VIN during the wake-up.
     - run D (fast_hot, 3.6 V): largest gate voltage 3.62 V (pass), 4.13 V (level-shifter latches), 4.30 V (start-up node). The two kicks behind the last two figures were removed later (section 6, D8 and D12)
   * - C6
     - Short row holds the output near 0 V only; 15 Ohm at fast_hot 1.7 mA under the limit; replica never run with mismatch.
     - eats margin
     - short_current at 0.1, 15 and 25 Ohm at every corner, and 15 and 25 Ohm over 10 mismatch samples at fast_hot. The fold-back switch is 2 um long, because at 0.5 um the limit rose about as steeply as the 15 Ohm load line and the current there spread past 50 mA under mismatch (design failure note Short-circuit current above 50 mA). The replica stays one 1 um finger in lirreg_pass, beside the pass device: a whole 5 um finger at the same current density needs 36 uA through the replica, which breaks the 60 uA quiescent budget. The datasheet states the measured range.
     - run A: short_current 26.9 to 47.8 mA over 0.1, 15 and 25 Ohm and every corner, worst at fast_hot, 15 Ohm (at most 50); over 10 mismatch samples at fast_hot 35.0 to 48.4 mA; limit_ripple at most 0.30 mA (at most 2). Run E: 26.9 to 47.8 mA over the three loads and corners; over 10 samples at fast_hot, 15 Ohm, 43.4 to 50.3 mA, one sample over the limit. Run J: 26.9 to 41.5 mA over the three loads and corners, worst at fast_hot, 25 Ohm; over 10 samples at fast_hot 35.9 to 40.2 mA into 15 Ohm and 39.7 to 42.6 mA into 25 Ohm; limit_ripple at most 0.088 mA
   * - C7
     - No top-level routing estimate on AO and VFB.
     - blocks the extracted re-simulation
     - Top-level estimates between blocks in lirreg.spice (AO 60 fF, VFB 50 fF, D1 and MG 20 fF each); the drawn blocks carry none of their own.
     - run C, phase_margin at 0.1, 1 and 20 mA, every corner: 55.5 to 90.1 deg, worst at slow_cold, 1 mA (at least 45); run E, the same rows: 55.5 to 90.1 deg
   * - C8
     - Replicas drawn apart from what they copy; ratios of unequal fingers.
     - blocks the layout
     - Every adaptive ratio a count of equal unit fingers; the mirror-gate and limit replicas of the follower drawn beside it in lirreg_buffer; the limit's pass replica in lirreg_pass. The adaptive tail reads 1.86 and not 2.5 of its finger count (design failure note Adaptive tail ratio below its finger count).
     - LVS of the three analog configurations; tail_ratio in signoff/lirreg_adaptive.toml
   * - C9
     - Trim step 3.45 to 3.5 mV, 6.0 mV at the 7 to 8 carry.
     - minor
     - Upper segments shortened from the binary lengths (design failure note Trim step and the 7 to 8 carry).
     - `signoff sim signoff/lirreg.toml trim_steps --corner tt` on the work tree of 7c8409e: 3.29 to 3.90 mV a code, monotonic (2 to 6)
   * - C10
     - Static load regulation is most of the undershoot, so the model's agreement must carry it.
     - blocks the model
     - The model carries the gain, its pole and the offset against the unfiltered sense current, the pair's gm and largest current against the filtered share, the slow part of the offset from the filter's state, the line sensitivity, and the limit's clamp, all fitted at the corner from block runs (section 8).
     - model_agreement at every corner, section 8
   * - C11
     - Trim routine aims 3 mV below 1.2 V.
     - minor
     - Aims at 1.2 V now that the step is even.
     - run C: 1.1893 to 1.2064 V over 20 samples, three loads and three corners (1.185 to 1.215)

6 Review of the drawn core
--------------------------

The drawn core was reviewed by reading its netlists, the loop bench and its post-processing, and a fresh-clone CI run, and by single-corner runs outside CI. Its findings D1 to D13 concern how stability is read, where the extraction's margin went, what ready promises, and the gate-stress record. D1 to D3, D8, D11 and D12 are closed and are given in the following table. D7, D9, D10 and D13 are closed in section 7, and D4 to D6 are open and are listed after the table.

The runs named here are:

- run L: `signoff sim signoff/lirreg.toml loop --corner slow_cold --at iload=1m --samples 5` and the same at 3 and 5 mA, on commit eb728f6 with the new loop_post.tcl, started at 14:00 and 14:10 UTC on 2026-12-25.
- run S: `signoff sim signoff/lirreg.toml wakeup --corner C --at iload=10m` at each corner, on commit 8f19736 (before the kick fixes) and ac01b3a (after), with the switches and bias from their schematics.
- run K: the sign-off run inside .ci/run on a fresh clone of commit d4cb31e, started at 16:14 UTC on 2026-12-25 with an empty HOME. It ended SIGNOFF OPEN, every failing row in signoff/pending. The start-up capacitor added to the bias (D12) changed the mismatch draws, so its samples are not run L's.
- run M: the sign-off run inside .ci/run on a fresh clone of commit 9f69d57, started at 17:08 UTC on 2026-12-25 with an empty HOME, which differs from run K's commit only in the small-step bench's operating point (design failure note Slow tail after a small load step, and a settling bound set too short). Every row gave run K's figure, except small_step_settle at 84.569 against 84.568 us.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 33 25

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Row or run, figure
   * - D1
     - At slow_cold, 1 mA, mismatch sample 5 the loop read -36.3 deg (run J). The inner loop through the sense device and the filtered shares has a DC gain of 1.17 there, so T seen from the divider has one open-loop right-half-plane pole and starts near +177 deg with 81 dB, which measure::loop_margin took for a latch.
     - blocked the release and misdirected the design
     - The read counts the open-loop right-half-plane poles from the amplifier's own response (measure::open_loop_poles), requires as many counter-clockwise turns of 1 + T around the origin, and reads the margin at the last crossing with the phase tracked from the first point's branch. A count that leaves a closed-loop right-half-plane pole, or a start that the count does not explain, fails with its reason (design failure note Stable loop read as unstable at an open-loop pole).
     - run L: 51.5 to 60.3 deg at 1 mA (sample 5 at 54.2 deg with one open-loop pole), 47.6 to 55.9 deg at 3 mA and 48.2 to 55.3 deg at 5 mA. Run K: phase_margin_mismatch 48.8 to 56.7 deg over 1, 3 and 5 mA and five samples, worst at 3 mA, sample 2 (at least 45).. Tests with toy loops of known margin, with and without an open-loop pole, stable and unstable, in both sweep orders (tests/measure.test)
   * - D2
     - adaptive_loop_bound measures the amplifier's own loop with the regulator's loop open. It was taken for a stability criterion of the regulator and led to a proposed new amplifier.
     - misdirected the design
     - The row keeps its limit of 0.8 and its description now says what it measures. It stays open at 1.17 after three recorded attempts (design failure note Slow adaptive loop latching under mismatch). The closed loop with that sample is stable and well damped: a 1 to 2 mA step at reltol 1e-5 settles along a monotonic tail with the share filter's time constant. The cases where the regulator's loop is open are run with the power-good work.
     - small_step_settle: run K, 44.4 to 84.6 us over five samples at slow_cold (at most 86.7; design failure note Slow tail after a small load step, and a settling bound set too short). adaptive_loop_bound: run K, -0.38 to 1.10, four of fifteen samples above 0.8, in signoff/pending
   * - D3
     - The gate break reads 3 to 10 deg above the divider break at nominal, because it also opens the fast local loop through the buffer share, so it cannot replace the divider's margin.
     - a gate would be eased if swapped
     - The margin rows stay on the divider break. The gate break is a second figure, held by its own row at the mismatch loads.
     - phase_margin_gate: run K, 56.7 to 64.3 deg over 1, 3 and 5 mA and five samples at slow_cold (at least 45). Run L at nominal, slow_cold: 62.3 against 55.5 deg at 1 mA, 60.2 against 51.9 deg at 3 mA, 59.8 against 52.0 deg at 5 mA
   * - D8
     - The stress record gave 3.622 V as the largest gate voltage, while the wake-up bench printed 4.13 V on the level shifters and 4.30 V on the bias start-up at fast_hot.
     - reliability, false record
     - The record names each sg13_hv device group and terminal pair with the largest voltage and how long any node of the group stays beyond its rails (scripts/stress.tcl), printed by the wake-up and power-down benches at every corner. Rows hold every group within 0.3 V beyond its rails. Full-swing gates see VIN, up to 3.6 V, against the 3.3 V rating, which the datasheet states.
     - run K, every corner: waking, no group beyond its rails by more than 0.181 V (the shifter outputs at fast_hot, 2.9 ns), and the largest gate voltage 3.78 V on the shifter latches at fast_hot; powered down, no node beyond its rails. Each group's figures are in the datasheet, section 3
   * - D11
     - Near L0 = 1 the first point of T falls on either side of 180 deg, so tracking from the raw first point reads one stable sample 360 deg away from the other.
     - misreads a mismatch row either way
     - The first point is placed on the branch nearest -180·P deg. The sweep starts at 0.1 Hz, and the amplifier's response must be within 5 deg of an axis at its first point.
     - toy loops at L0 of 1.01 and 1.03, which start on either side of 180 deg and read the same margin, in both sweep orders (tests/measure.test)
   * - D12
     - The kicks behind D8. The shifter outputs bias_y, amp_y and gate_y fell to -0.50 to -0.54 V for about 1.5 ns, and the start-up node SU to -0.70 to -0.77 V for about 5 ns. Probing the currents found other causes than the review's estimate: the shifter's x node falling in 0.5 ns couples into y through the latch's long devices, and the start-up pull-up's channel, formed as its source switched to VIN, drew its charge out of SU.
     - reliability
     - A 0.1 pF cap_cmim from each shifter output to VSS, and the start-up switch moved to the SU side of its pull-up, with a 1 um PMOS capacitor holding the node between them to VIN on a VIN ramp (design failure note Nodes kicked below VSS at wake-up). No clamp and no capacitance to VIN.
     - run S: shifter outputs at -0.50 to -0.54 V before and within 0.18 V of the rails after; SU at -0.70 to -0.77 V before and within 1.1 mV after. Run K: wakeup_stress rows worst 0.181 V (BIAS_EN and AMP_EN shifters, fast_hot).

The following findings of that review are open. Each is given with its failing case.

- D4: drawing the core cost the loop 13.6 deg at slow_cold, 1 mA (69.0 to 55.5 deg) and 14.3 deg at 3 mA (66.2 to 51.9 deg). Single-corner runs at 3 mA with one block extracted at a time gave 1.3 deg for the buffer and 9.0 deg for the adaptive mirror, and the loop bench lost its operating point with the amplifier alone extracted. No record yet says which nodes cost the margin.
- D5: the merged netlists of the buffer and the adaptive mirror, and their schematics, write each ratio device as one instance, so the length part of every adaptive ratio's mismatch is overstated by up to the square root of its finger count. The mismatch rows' figures are pessimistic by that much.
- D6: on an older commit, the loop bench's operating point failed at ss, -40 C, 3.6 V and 20 mA, and the folding cascode's Vds was 0.199 V against 0.2 V at ss, -40 C, 2.7 V with bcs passives (both in signoff/pending). Outside CI the loop bench with the amplifier alone extracted (slow_cold, 3 mA) and the wake-up at slow_cold, 10 mA, mismatch sample 1 lost their operating points.

7 Power good, bias good and the modes that open the loop
---------------------------------------------------------

The fixes of D7, D9, D10 and D13 add the output PGOOD to the regulator and the input power_good to the sequencer, and D2's cases where the regulator's loop is open were run with them. The runs named here are:

- run N: the sign-off run inside .ci/run on a fresh clone of commit 9578d20, started at 19:50 UTC on 2026-12-25, with a first bias good that a copy of the core's current charged. It lost the transient operating point in five loop runs at tt and the supply-rejection run at fast_hot, and one trim run stopped at the bias-good trip (design failure notes Bias good true before the core ran, with VIN late, and Power-good comparator, first cut).
- run O: the same on commit c182ce1, started at 20:44 UTC, with the old bias good and its delay capacitor returned to VIN. Two trim runs and the comparator's own bench stopped at switching edges on a comparator node without capacitance, and the comparator's input on the tap cost 3.3 dB of supply rejection at 100 kHz and 2 deg of phase margin at 5 mA.
- run P: the same on commit 4c8efd5, started at 21:22 UTC, which lost the loop bench's ramp at slow_cold, 0.1 mA (design failure note Loop operating point).
- run Q: the same on commit 134194c, started at 21:59 UTC with an empty HOME, 25 min 13 s on 8 cores. It ended SIGNOFF OPEN with every failing row in signoff/pending, and the three drawn blocks SIGNOFF PASS. The README and the datasheet give its table.
- run R: `make open-loop` (openloop/lirreg_open_loop.toml) on commit 8ae173c, which differs from run Q's only in the supply-rejection deck, the pending list and the record script's job count, started at 22:27 UTC. doc/open_loop.md is its record.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 33 25

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Row or run, figure
   * - D7
     - Ready followed a count of 256 clocks from gate_en and could not see the output. With VIN 200 us late it rose 24.7 us before the output was within 2 % at slow_cold, 10 mA, and 92.1 us before it at 20 mA.
     - unsafe in a listed case
     - lirreg_pgood compares a divider tap with VREF, rising at 96 % and falling at 93 % of the target, and its output PGOOD on VDDD needs bias good too. The sequencer takes it as power_good through two flops, raises ready 32 clocks after it holds, restarts the count whenever it falls and drops ready by the second edge after its fall (design failure note Ready before the output settled).
     - run Q: wake_heavy_ready 31.8 to 33.2 us at 20 mA, and every wake-up run's ready 31.8 to 34.0 us after the output settled; sequencer rows ready_delay 33.05 clocks, ready_drop at most 1.95 clocks and ready_restart met at every corner; reset test 274 checks in 38 states. Run R: vin_late_ready at 20 mA, 31.95 to 33.10 us over the three corners
   * - D9
     - With VIN arriving after the enables, bias good was true from about 1 V of VIN, before the core ran, because its delay node rested at 0 V and its preset only acted while BON was low.
     - unsafe in a listed case
     - The delay capacitor returns to VIN, so the node rides up with VIN and reads not good until the core's current discharges it (design failure note Bias good true before the core ran, with VIN late).
     - run Q: bias_good_order with VIN present and VIN 20 us late, 5.03 to 9.38 us after the tail floor settled, every corner. The same bench with the capacitor at VSS gave 0.23 us with VIN late at slow_cold
   * - D10
     - Ready gated by bias good could not see the output on a slow VIN ramp or through a dip of VIN.
     - unsafe
     - The power-good comparator of D7. Every current that can make it good comes from the running core, and a 3 MOhm resistor pulls its good node low without it, so a collapsed bias or a VIN below its headroom reads not good.
     - run Q: pgood_rise 96.08 to 96.13 % and 95.59 to 96.74 % over five samples, pgood_fall 92.74 to 92.78 % and 92.23 to 93.28 %. Run R: a dip of VIN to 1.5 V for 50 us at 10 mA took the output to 0.699 to 1.036 V, ready fell 1.11 to 1.82 us after power good and rose again 33.1 to 33.8 us after the output settled; on a 1 ms VIN ramp ready came 30.1 to 31.2 us after the output settled (VIN 2.28 V at slow_cold)
   * - D13
     - The VIN-late run of the wake-up bench ended at 440 us, before a ready that waits for the output.
     - blocked the new rows
     - That run ends at 480 us, and every wake-up run ends at least 35 us after its ready, with its final-value window in its last 10 us.
     - run Q: vin_late_peak at 10 mA, ready 33.1 to 33.8 us after the output settled at every corner

D2's cases where the regulator's loop is open or saturated were run at slow_cold, 1 mA over the five mismatch samples in run R: wake-up, VIN arriving 200 us after the enable, VIN sagging from 2.7 to 1.5 V over 300 us and back, and recovery from a 50 us short. No run latched or settled to another state: the peak output was 1.198 to 1.203 V in every case, ready followed the settled output by 33.1 to 34.3 us after wake-up, 33.2 to 33.4 us with VIN late, 26.2 to 28.4 us after the sag and 33.5 to 34.0 us after the short, and the output settled 86.7 to 99.4 us after the enable, 81.2 to 94.3 us after VIN arrived and 41.0 to 48.5 us after the short ended. Through the sag the output fell to 1.107 to 1.113 V, below power good's falling threshold, and was back within 2 % about 217 us before VIN had returned to 2.7 V, so that settling time is negative. The sign-off command would not judge a negative figure against its row's maximum without as_printed, which the configuration has had since, so the row open_sag_recover reads "not measured" in run R's record with its five figures in the record's own table.

8 The model and the sequencer's bench
--------------------------------------

C10 asked that the model carry what makes up most of the undershoot, the static load regulation, through the amplifier's gain against load and VIN and the offset that moves with the adaptive current. The model and the sequencer's self-checking bench around it were built with it. The runs named here are:

- run T: the sign-off run inside .ci/run on a fresh clone of commit 0b04731, started at 02:12 UTC on 2026-12-26 with an empty HOME. The README and the datasheet give its table.
- the model bench's attempts at tt, recorded in the design failure note Model's load step, on the work tree between ac7b165 and 0b04731.
- `make model-records` on the work tree of 916b58e with the card of 0b04731 (doc/model_records.md).

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 33 25

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Row or run, figure
   * - C10
     - Static load regulation makes up 43 to 80 % of the undershoot, so the model's 15 % must carry it to about 1 mV.
     - blocked the model
     - The model's offset is the output level at 0.2, 1, 5 and 20 mA, fitted against the filtered sense current, with the gain, pole and largest current of the amplifier on the same current, the line term from a 0.3 V step of VIN, and the limit's clamp, which loads the amplifier at full load. A first fit on the unfiltered current matched the step but closed a fast inner loop twice and read 26 deg where the transistors have 51.6 (design failure note Model's load step).
     - run T: model_agreement 5.8, 7.6 and 7.1 % at tt, slow_cold and fast_hot; the output change from 0.2 to 20 mA 99 us after the step 4.19, 5.17 and 4.55 mV against 4.23, 4.99 and 4.62 mV on the transistors

The sequencer's self-checking bench runs the RTL through d_cosim against the model with the card of tt, and checked the order, the counts, en dropped and rst_n asserted in each step, ready against the settled output and VIN arriving late, 204 checks with no failure in run T. A first model could not start into 10 mA and stopped the bench at the fall of GATE_EN; the model now bounds its drive and gate and carries the pass device's drain capacitance (design failure note Regulator model stuck at 0.26 V under load). The two new faults, the sense device drawn at 1:100 and the gate clamp released before the amplifier, were caught in run T. The model's margin at 3, 5 and 10 mA in the records is 50.8 to 63.4 deg against 51.6 to 59.2 deg on the transistors (row phase_margin_mid), its supply rejection at 100 kHz is 12 to 14 dB better than theirs, and its loop at 30 mA, where no transistor run has been made, reads 91.0 to 114.4 deg.
