# lirreg crossings

The shortest bench of each block was run once at the crossings that the ranges allow, outside CI, by `make crossings` (scripts/crossings.tcl on crossings/lirreg_crossings.toml). This record was written by that run, started at 2026-12-25 02:24 UTC on commit 9f77eea; the sign-off command ended with status non-zero (a row missed or a run failed). Drawn blocks are simulated from their extracted layout where the configuration names one, and every other block from its schematic.

## 1 Crossings

The crossings are given in the following table.

| Corner | Process | VIN | Temperature | Passives | VDDD |
|---|---|---|---|---|---|
| ss_cold_high_vin | ss | 3.6 V | -40 C | wcs | 1.08 V |
| ff_hot_low_vin | ff | 2.7 V | 105 C | bcs | 1.32 V |
| ss_passives_bcs | ss | 2.7 V | -40 C | bcs | 1.08 V |
| ff_passives_wcs | ff | 3.6 V | 105 C | wcs | 1.32 V |

## 2 Rows

The rows below are the sign-off command's table from this run, copied without change. A missed row or a run without a value is a result too.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Loop phase margin, Middlebrook break | at least 45 |  | deg |  |  |  | not measured |
| Bias generator, enable to current within 5% of final | at most 10 | 2.2517 | us | ss_passives_bcs | 2.0242 | 2.2517 | met on the schematic |
| Bias good after the tail floor is within 5 % | at least 0 | 4.1594 | us | ss_passives_bcs | 4.1594 | 7.2273 | met on the schematic |
| Level-shifter flip time | at most 1 | 0.0081922 | us | ff_hot_low_vin | 0.00062364 | 0.0081922 | met on the schematic |
| Output step of each trim code | at least 2, at most 6 | 3.1633 | mV | ff_hot_low_vin | 3.1633 | 3.9404 | met on the schematic |
| Buffer follower Vsg at 20 mA | at most 0.9 | 0.8875 | V | ss_passives_bcs | 0.62309 | 0.8875 | met on the schematic |
| Amplifier output level at 20 mA | at least 0.4 | 0.75291 | V | ss_passives_bcs | 0.75291 | 2.1401 | met on the schematic |
| Folding cascode Vds at 20 mA, smaller of the two | at least 0.2 | 0.19937 | V | ss_passives_bcs | 0.19937 | 1.4222 | missed on the schematic |
| VIN current into a short and into 15 Ohm | at most 50 | 44.016 | mA | ff_hot_low_vin rshort=15 | 29.436 | 44.016 | met on the schematic |

## 3 Figures of each run

Every figure each bench printed is listed in the following table.

| Bench | Where | Figures |
|---|---|---|
| bias | ss_cold_high_vin | ifinal=9.5106e-07, settle_us=2.0741, bgood_at=1.9301e-05, bgood_us=9.3014, itail_ua=0.95106, bgood_margin_us=7.2273 |
| bias | ff_hot_low_vin | ifinal=1.1129e-06, settle_us=2.0746, bgood_at=1.9232e-05, bgood_us=9.2315, itail_ua=1.1129, bgood_margin_us=7.1569 |
| bias | ss_passives_bcs | ifinal=1.1356e-06, settle_us=2.2517, bgood_at=1.6411e-05, bgood_us=6.4111, itail_ua=1.1356, bgood_margin_us=4.1594 |
| bias | ff_passives_wcs | ifinal=9.3216e-07, settle_us=2.0242, bgood_at=1.8974e-05, bgood_us=8.9738, itail_ua=0.93216, bgood_margin_us=6.9496 |
| shifter | ss_cold_high_vin | vin_level=3.6, vddd_level=1.08, flip=1.5467e-09..6.1342e-09, flip_us=0.0015467..0.0061342, held_gate=3.5825, held_ao=3.4937, gate_hold_mv=17.49, ao_hold_mv=106.28, release=6.6533e-09, release_us=0.0066533, clamp=1.0266e-08, clamp_us=0.010266, current=1.7265e-13..3.4655e-07, iq_switches_ua=1.7265e-07..0.34655, held_out=0.0044094, vout_off_mv=4.4094 |
| shifter | ff_hot_low_vin | vin_level=2.7, vddd_level=1.32, flip=6.5899e-10..8.1922e-09, flip_us=0.00065899..0.0081922, held_gate=2.683, held_ao=2.5957, gate_hold_mv=16.961, ao_hold_mv=104.26, release=8.6112e-09, release_us=0.0086111, clamp=9.8976e-09, clamp_us=0.0098976, current=1.7322e-09..5.5003e-08, iq_switches_ua=0.0017322..0.055003, held_out=0.0029812, vout_off_mv=2.9812 |
| shifter | ss_passives_bcs | vin_level=2.7, vddd_level=1.08, flip=1.557e-09..7.8326e-09, flip_us=0.001557..0.0078326, held_gate=2.6812, held_ao=2.5849, gate_hold_mv=18.787, ao_hold_mv=115.12, release=8.2026e-09, release_us=0.0082026, clamp=1.1477e-08, clamp_us=0.011477, current=1.0229e-13..8.9931e-08, iq_switches_ua=1.0229e-07..0.089931, held_out=0.0033008, vout_off_mv=3.3008 |
| shifter | ff_passives_wcs | vin_level=3.6, vddd_level=1.32, flip=6.2364e-10..6.0776e-09, flip_us=0.00062364..0.0060776, held_gate=3.5862, held_ao=3.5163, gate_hold_mv=13.798, ao_hold_mv=83.696, release=6.5337e-09, release_us=0.0065337, clamp=8.0707e-09, clamp_us=0.0080707, current=2.5279e-09..2.115e-07, iq_switches_ua=0.0025279..0.2115, held_out=0.0039778, vout_off_mv=3.9778 |
| trim_steps | ss_cold_high_vin | code_step_mv=3.2992..3.9404, span_mv=53.83, mid_code_v=1.2012 |
| trim_steps | ff_hot_low_vin | code_step_mv=3.1633..3.8943, span_mv=53.218, mid_code_v=1.2006 |
| trim_steps | ss_passives_bcs | code_step_mv=3.2465..3.9112, span_mv=53.69, mid_code_v=1.2007 |
| trim_steps | ff_passives_wcs | code_step_mv=3.2755..3.8772, span_mv=53.51, mid_code_v=1.2011 |
| headroom | ss_cold_high_vin | pass_vsg_v=1.0545, follower_vsg_v=0.87763, ao_v=1.6668, cascode_vds_v=1.1005, reference_cascode_vds_v=1.3156, output_cascode_vds_v=1.1005 |
| headroom | ff_hot_low_vin | pass_vsg_v=0.84036, follower_vsg_v=0.63653, ao_v=1.2221, cascode_vds_v=0.49372, reference_cascode_vds_v=0.74932, output_cascode_vds_v=0.49372 |
| headroom | ss_passives_bcs | pass_vsg_v=1.0586, follower_vsg_v=0.8875, ao_v=0.75291, cascode_vds_v=0.19937, reference_cascode_vds_v=0.40535, output_cascode_vds_v=0.19937 |
| headroom | ff_passives_wcs | pass_vsg_v=0.83577, follower_vsg_v=0.62309, ao_v=2.1401, cascode_vds_v=1.4222, reference_cascode_vds_v=1.6822, output_cascode_vds_v=1.4222 |
