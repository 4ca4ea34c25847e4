# lirreg model records

The Verilog-A model lirreg_va (model/lirreg.va) was run alone at three corners, each with the card that the model bench fits from block runs of the transistor netlist. In those block runs the error amplifier, buffer and adaptive mirror are their extracted layouts and every other block is its schematic. Every figure below comes from the fitted model, not from the transistors. The fixture is the sign-off's (benches/fixture.inc, trim code 8, 1 uF with 20 mOhm and 0.5 nH), and the enables are held on through 1 k (benches/static_enables.inc).

This record was written by `make model-records` (scripts/model_records.tcl), started at 2026-12-26 01:33 UTC on commit 1592ad6, and the target took 4.1 min. The cards come from `signoff sim signoff/lirreg.toml model -j 3 --out build/model_records/cards` and every record is a plain ngspice deck in build/model_records/CORNER/, one thread per run. Every card was fitted and every run completed.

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
| 0.1 | 74.6 | 29.7 | 74.3 | 37.1 | 73.6 | 19.4 |
| 0.2 | 72.3 | 54.4 | 67.4 | 74.9 | 73.9 | 36.3 |
| 0.5 | 66.3 | 112 | 66.4 | 129 | 68.8 | 86.1 |
| 1 | 56.6 | 195 | 55.2 | 225 | 59.8 | 159 |
| 2 | 45.9 | 318 | 39.3 | 372 | 50.3 | 266 |
| 3 | 41.6 | 408 | 31.3 | 478 | 46.8 | 343 |
| 5 | 39.9 | 536 | 25.9 | 630 | 46.1 | 452 |
| 10 | 50.2 | 691 | 37.3 | 833 | 55.2 | 579 |
| 20 | 86.9 | 281 | 90.4 | 141 | 82.4 | 364 |
| 30 | 95.1 | 38.3 | 117.0 | 7.27 | 91.1 | 91.1 |

![Phase margin against load](model_phase_margin.png)

## 3 Supply rejection

The rejection, -20 log |v(VOUT) / v(VIN)| at the model's pins, is read from an AC sweep of the supply at 20 points per decade from 100 Hz to 10 MHz, with a resistive load. Its values at each decade are given in the following table, in dB. On the transistors at 20 mA, the sign-off reads 48.6 to 60.3 dB at 10 kHz and 35.9 to 41.4 dB at 100 kHz over the three corners (run Q).

| Frequency | tt 20 mA | tt 1 mA | slow_cold 20 mA | slow_cold 1 mA | fast_hot 20 mA | fast_hot 1 mA |
|---|---|---|---|---|---|---|
| 100 Hz | 26.2 | 56.5 | 18.4 | 58.7 | 31.0 | 56.9 |
| 1 kHz | 26.2 | 56.5 | 18.4 | 58.7 | 31.0 | 56.8 |
| 10 kHz | 26.2 | 56.1 | 18.4 | 58.3 | 31.0 | 56.3 |
| 100 kHz | 26.6 | 47.0 | 20.1 | 48.0 | 31.2 | 46.3 |
| 1 MHz | 36.9 | 50.6 | 35.3 | 49.2 | 38.3 | 52.2 |
| 10 MHz | 51.2 | 67.4 | 50.9 | 66.1 | 51.8 | 68.8 |

![Supply rejection](model_supply_rejection.png)

## 4 Load-step train

The load steps through 0.1, 1, 5, 20, 5, 0.2, 20, 0.1 mA, with 1 us edges 100 us apart, drawn as benches/step.sp draws its load. Undershoot is the output at the edge less the lowest output before the next edge, and overshoot is the highest output in that window less the output at the edge. Both are given in the following table. On the transistors, the sign-off's single step (benches/step.sp, 20 mA held 100 us) reads an undershoot of 11.3 to 13.3 mV from 0.2 to 20 mA and an overshoot of 7.0 to 8.2 mV back over the three corners (run Q).

| Edge | Time (us) | Load (mA) | tt under (mV) | tt over (mV) | slow_cold under (mV) | slow_cold over (mV) | fast_hot under (mV) | fast_hot over (mV) |
|---|---|---|---|---|---|---|---|---|
| 1 | 100 | 0.1 to 1 | 1.70 | 0.00 | 1.35 | 0.00 | 2.20 | 0.00 |
| 2 | 200 | 1 to 5 | 2.10 | 0.00 | 1.77 | 0.00 | 2.49 | 0.00 |
| 3 | 300 | 5 to 20 | 4.86 | 0.00 | 6.54 | 0.00 | 4.72 | 0.00 |
| 4 | 400 | 20 to 5 | 0.00 | 4.02 | 0.00 | 4.99 | 0.00 | 4.22 |
| 5 | 500 | 5 to 0.2 | 0.00 | 2.05 | 0.00 | 1.98 | 0.00 | 2.59 |
| 6 | 600 | 0.2 to 20 | 10.46 | 0.00 | 11.08 | 0.00 | 12.36 | 0.00 |
| 7 | 700 | 20 to 0.1 | 0.00 | 5.84 | 0.00 | 6.99 | 0.00 | 6.65 |

![Load-step train](model_step_train.png)

