# lirreg model records

The Verilog-A model lirreg_va (model/lirreg.va) was run alone at three corners, each with the card that the model bench fits from block runs of the transistor netlist. In those block runs the error amplifier, buffer and adaptive mirror are their extracted layouts and every other block is its schematic. Every figure below comes from the fitted model, not from the transistors. The fixture is the sign-off's (benches/fixture.inc, trim code 8, 1 uF with 20 mOhm and 0.5 nH), and the enables are held on through 1 k (benches/static_enables.inc).

This record was written by `make model-records` (scripts/model_records.tcl), started at 2026-12-26 01:10 UTC on commit 16cdbd9, and the target took 3.3 min. The cards come from `signoff sim signoff/lirreg.toml model -j 3 --out build/model_records/cards` and every record is a plain ngspice deck in build/model_records/CORNER/, one thread per run. 14 runs failed, and the target exited with a non-zero status after writing this record. Each failure is listed in section 5.

## 1 Corners and cards

The corners and the state of their cards are given in the following table.

| Corner | VIN (V) | VDDD (V) | Temperature (C) | Card |
|---|---|---|---|---|
| tt | 3.3 | 1.2 | 27.0 | fitted |
| slow_cold | 2.7 | 1.08 | -40.0 | fitted |
| fast_hot | 3.6 | 1.32 | 105.0 | fitted |

A run is accepted only where the output at its operating point lies between 1.08 and 1.32 V.

## 2 Loop phase margin

The loop is broken between the model's VOUT pin and the output network (capacitor and resistive load), with a series voltage source and a shunt current source placed as benches/loop.sp places them at the divider. The model senses its output on the pin it drives, so seen from the break it is a one-port. Tv Ti is then exactly one (within 1e-8 in this run), and the double-injection combination (Tv Ti - 1) / (Tv + Ti + 2) is zero. The margin is therefore read from Tv, the voltage injection alone. Tv is the model's loop gain into the output network, and it also carries the pin's own divider resistance and drain capacitance, which are small beside the loop. Open-loop right-half-plane poles are counted from the phase of the pin admittance at 0.1 Hz, as scripts/loop_post.tcl counts them from the amplifier, and measure::loop_margin reads the margin with that count. No run had an open-loop right-half-plane pole.

The phase margin and crossover at each load are given in the following table. On the transistors, the loop bench reads 51.6 to 90.4 deg between 0.1 and 20 mA over the three corners (run Q in README.md).

| Load (mA) | tt PM (deg) | tt fc (kHz) | slow_cold PM (deg) | slow_cold fc (kHz) | fast_hot PM (deg) | fast_hot fc (kHz) |
|---|---|---|---|---|---|---|
| 0.1 | 81.5 | 31.5 | 79.8 | 40.2 | failed | failed |
| 0.2 | 74.8 | 56.8 | 72.2 | 71 | failed | failed |
| 0.5 | 66.9 | 112 | 66.7 | 130 | failed | failed |
| 1 | 56.8 | 195 | 55.3 | 225 | failed | failed |
| 2 | 46.1 | 319 | 39.4 | 372 | failed | failed |
| 3 | 41.7 | 408 | 31.5 | 478 | failed | failed |
| 5 | 40.1 | 535 | 26.3 | 630 | failed | failed |
| 10 | 50.3 | 690 | 40.3 | 816 | failed | failed |
| 20 | 86.9 | 280 | 90.9 | 115 | failed | failed |
| 30 | 97.4 | 30.4 | failed | failed | failed | failed |

![Phase margin against load](model_phase_margin.png)

## 3 Supply rejection

The rejection, -20 log |v(VOUT) / v(VIN)| at the model's pins, is read from an AC sweep of the supply at 20 points per decade from 100 Hz to 10 MHz, with a resistive load. Its values at each decade are given in the following table, in dB. On the transistors at 20 mA, the sign-off reads 48.6 to 60.3 dB at 10 kHz and 35.9 to 41.4 dB at 100 kHz over the three corners (run Q).

| Frequency | tt 20 mA | tt 1 mA | slow_cold 20 mA | slow_cold 1 mA | fast_hot 20 mA | fast_hot 1 mA |
|---|---|---|---|---|---|---|
| 100 Hz | 24.1 | 38.3 | 15.9 | 38.8 | failed | failed |
| 1 kHz | 24.1 | 38.3 | 15.9 | 38.8 | failed | failed |
| 10 kHz | 24.1 | 38.2 | 15.9 | 38.7 | failed | failed |
| 100 kHz | 24.5 | 37.6 | 18.2 | 38.1 | failed | failed |
| 1 MHz | 35.0 | 51.0 | 34.6 | 49.5 | failed | failed |
| 10 MHz | 51.5 | 67.5 | 50.9 | 66.2 | failed | failed |

![Supply rejection](model_supply_rejection.png)

## 4 Load-step train

The load steps through 0.1, 1, 5, 20, 5, 0.2, 20, 0.1 mA, with 1 us edges 100 us apart, drawn as benches/step.sp draws its load. Undershoot is the output at the edge less the lowest output before the next edge, and overshoot is the highest output in that window less the output at the edge. Both are given in the following table. On the transistors, the sign-off's single step (benches/step.sp, 20 mA held 100 us) reads an undershoot of 11.3 to 13.3 mV from 0.2 to 20 mA and an overshoot of 7.0 to 8.2 mV back over the three corners (run Q).

| Edge | Time (us) | Load (mA) | tt under (mV) | tt over (mV) | slow_cold under (mV) | slow_cold over (mV) | fast_hot under (mV) | fast_hot over (mV) |
|---|---|---|---|---|---|---|---|---|
| 1 | 100 | 0.1 to 1 | 1.63 | 0.00 | 1.34 | 0.00 | failed | failed |
| 2 | 200 | 1 to 5 | 2.12 | 0.00 | 1.80 | 0.00 | failed | failed |
| 3 | 300 | 5 to 20 | 5.03 | 0.00 | 8.28 | 0.00 | failed | failed |
| 4 | 400 | 20 to 5 | 0.00 | 4.09 | 0.00 | 6.07 | failed | failed |
| 5 | 500 | 5 to 0.2 | 0.00 | 2.05 | 0.00 | 2.03 | failed | failed |
| 6 | 600 | 0.2 to 20 | 9.70 | 0.00 | 12.26 | 0.00 | failed | failed |
| 7 | 700 | 20 to 0.1 | 0.00 | 6.02 | 0.00 | 7.97 | failed | failed |

![Load-step train](model_step_train.png)

## 5 Failed runs

The runs that failed are listed in the following table, each with its reason.

| Corner | Run | Reason |
|---|---|---|
| slow_cold | loop_30m | \|T\| is below 1 throughout (-2.2 dB at 0.1 Hz), so the loop has no crossover |
| fast_hot | loop_0.1m | the output is 0.000101 V at the operating point, outside 1.08 to 1.32 V |
| fast_hot | loop_0.2m | the output is 9.534e-05 V at the operating point, outside 1.08 to 1.32 V |
| fast_hot | loop_0.5m | the output is 8.044e-05 V at the operating point, outside 1.08 to 1.32 V |
| fast_hot | loop_1m | the output is 6.164e-05 V at the operating point, outside 1.08 to 1.32 V |
| fast_hot | loop_2m | the output is 3.861e-05 V at the operating point, outside 1.08 to 1.32 V |
| fast_hot | loop_3m | the output is 2.639e-05 V at the operating point, outside 1.08 to 1.32 V |
| fast_hot | loop_5m | the output is 1.528e-05 V at the operating point, outside 1.08 to 1.32 V |
| fast_hot | loop_10m | the output is 7.416e-06 V at the operating point, outside 1.08 to 1.32 V |
| fast_hot | loop_20m | the output is 3.704e-06 V at the operating point, outside 1.08 to 1.32 V |
| fast_hot | loop_30m | the output is 2.47e-06 V at the operating point, outside 1.08 to 1.32 V |
| fast_hot | psrr_20m | the output is 3.704e-06 V at the operating point, outside 1.08 to 1.32 V |
| fast_hot | psrr_1m | the output is 6.169e-05 V at the operating point, outside 1.08 to 1.32 V |
| fast_hot | train | the output is 9.996e-05 V at the first edge, outside 1.08 to 1.32 V |
