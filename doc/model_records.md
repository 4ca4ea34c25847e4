# lirreg model records

The Verilog-A model lirreg_va (model/lirreg.va) was run alone at three corners, each with the card that the model bench fits from block runs of the transistor netlist. In those block runs the error amplifier, buffer and adaptive mirror are their extracted layouts and every other block is its schematic. Every figure below comes from the fitted model, not from the transistors. The fixture is the sign-off's (benches/fixture.inc, trim code 8, 1 uF with 20 mOhm and 0.5 nH), and the enables are held on through 1 k (benches/static_enables.inc).

This record was written by `make model-records` (scripts/model_records.tcl), started at 2026-12-26 02:02 UTC on the work tree on commit 916b58e, with uncommitted changes, and the target took 4.4 min. The cards come from `signoff sim signoff/lirreg.toml model -j 3 --out build/model_records/cards` and every record is a plain ngspice deck in build/model_records/CORNER/, one thread per run. Every card was fitted and every run completed.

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
| 0.1 | 74.4 | 30.5 | 73.8 | 38.3 | 75.4 | 21.7 |
| 0.2 | 71.6 | 56.2 | 69.7 | 70.2 | 73.6 | 40.4 |
| 0.5 | 64.0 | 117 | 61.2 | 143 | 68.0 | 88.6 |
| 1 | 58.3 | 190 | 55.0 | 225 | 62.9 | 150 |
| 2 | 54.7 | 290 | 51.4 | 336 | 59.1 | 237 |
| 3 | 53.9 | 364 | 50.8 | 416 | 58.0 | 302 |
| 5 | 54.7 | 470 | 52.0 | 533 | 58.2 | 396 |
| 10 | 62.2 | 599 | 62.6 | 658 | 63.4 | 519 |
| 20 | 87.1 | 274 | 90.4 | 138 | 82.6 | 361 |
| 30 | 94.8 | 40.7 | 114.4 | 8.16 | 91.0 | 96 |

![Phase margin against load](model_phase_margin.png)

## 3 Supply rejection

The rejection, -20 log |v(VOUT) / v(VIN)| at the model's pins, is read from an AC sweep of the supply at 20 points per decade from 100 Hz to 10 MHz, with a resistive load. Its values at each decade are given in the following table, in dB. On the transistors at 20 mA, the sign-off reads 48.6 to 60.3 dB at 10 kHz and 35.9 to 41.4 dB at 100 kHz over the three corners (run Q).

| Frequency | tt 20 mA | tt 1 mA | slow_cold 20 mA | slow_cold 1 mA | fast_hot 20 mA | fast_hot 1 mA |
|---|---|---|---|---|---|---|
| 100 Hz | 49.6 | 58.7 | 48.5 | 58.7 | 53.0 | 64.9 |
| 1 kHz | 49.6 | 58.7 | 48.5 | 58.7 | 53.0 | 64.9 |
| 10 kHz | 49.6 | 58.3 | 48.5 | 58.3 | 53.0 | 64.4 |
| 100 kHz | 49.8 | 50.0 | 50.0 | 48.8 | 53.0 | 54.8 |
| 1 MHz | 52.8 | 53.9 | 57.5 | 50.4 | 54.4 | 60.9 |
| 10 MHz | 60.8 | 79.4 | 59.3 | 75.9 | 68.0 | 86.9 |

![Supply rejection](model_supply_rejection.png)

## 4 Load-step train

The load steps through 0.1, 1, 5, 20, 5, 0.2, 20, 0.1 mA, with 1 us edges 100 us apart, drawn as benches/step.sp draws its load. Undershoot is the output at the edge less the lowest output before the next edge, and overshoot is the highest output in that window less the output at the edge. Both are given in the following table. On the transistors, the sign-off's single step (benches/step.sp, 20 mA held 100 us) reads an undershoot of 11.3 to 13.3 mV from 0.2 to 20 mA and an overshoot of 7.0 to 8.2 mV back over the three corners (run Q).

| Edge | Time (us) | Load (mA) | tt under (mV) | tt over (mV) | slow_cold under (mV) | slow_cold over (mV) | fast_hot under (mV) | fast_hot over (mV) |
|---|---|---|---|---|---|---|---|---|
| 1 | 100 | 0.1 to 1 | 1.65 | 0.00 | 1.39 | 0.00 | 2.11 | 0.00 |
| 2 | 200 | 1 to 5 | 2.17 | 0.00 | 1.89 | 0.00 | 2.59 | 0.00 |
| 3 | 300 | 5 to 20 | 5.17 | 0.00 | 7.37 | 0.00 | 4.84 | 0.00 |
| 4 | 400 | 20 to 5 | 0.00 | 4.75 | 0.00 | 5.89 | 0.00 | 4.94 |
| 5 | 500 | 5 to 0.2 | 0.00 | 2.63 | 0.00 | 2.21 | 0.00 | 3.22 |
| 6 | 600 | 0.2 to 20 | 10.39 | 0.00 | 11.90 | 0.00 | 12.32 | 0.00 |
| 7 | 700 | 20 to 0.1 | 0.00 | 8.06 | 0.00 | 8.58 | 0.00 | 8.94 |

![Load-step train](model_step_train.png)

