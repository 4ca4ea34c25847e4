lirreg design review
====================

1 Scope
-------

The plan of the regulator was reviewed before any design work by hand calculation against the requirement, and a second set of cases was raised later from the plan alone. No case in either set was simulated when it was raised. Each case that held for the plan is kept here with its severity, the fix in the circuit or the logic, and the run or row that now covers it. Every figure below comes from the schematic, in the sign-off run the sign-off run inside .ci/run on a fresh clone of commit 04b8a8d, started at 15:02 on 2026-12-24, unless the row says otherwise.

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
     - largest gate stress in wakeup and powerdown, at most 3.622 V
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

Between 20 and 40 mA the ceilings freeze the amplifier and gate poles while the crossover still rises. No loop run at 30 mA has been made yet. Ready follows a count and cannot see VIN, so the datasheet requires VIN before enable.
