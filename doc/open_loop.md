# lirreg with its loop open

Where the amplifier's own loop through the sense device and the filtered shares has a gain above one, the amplifier alone is bistable. That matters only while the regulator's loop is open or saturated, so those cases were run at slow_cold, 1 mA, where that loop is largest, over 5 mismatch samples, outside CI, together with the rows of ready against VIN arriving late, dipping and ramping, at every corner, by `make open-loop` (scripts/open_loop.tcl on openloop/lirreg_open_loop.toml, `signoff sim openloop/lirreg_open_loop.toml wakeup --samples 5 --out build/open_loop -j 8`). This record was written by that run, started at 2026-12-25 22:27 UTC on commit 8ae173c; the sign-off command ended with status non-zero (a row missed or a run failed). The record was written again from that run's folder at 22:56 UTC by `tclsh scripts/open_loop.tcl --rewrite`, after the figures below were found to miss the peak, which the post script prints to its own log. The three drawn blocks are simulated from their extracted layout, every other block from its schematic, and the sequencer's RTL acts through d_cosim.

## 1 Cases

The four cases are given in the following table. Each run also prints the output's peak after the enable, its time to settle within 2 % of its final value after the case's event, and the margin by which ready follows that settling.

| Case | Condition | Event for the settling time |
|---|---|---|
| wake-up | VIN present, enable at 20 us | enable |
| VIN late | enable at 20 us, VIN from 0 at 220 us in 20 us | VIN's arrival |
| VIN sag | running, VIN from 2.7 to 1.5 V in 300 us from 250 us, held 20 us, back in 300 us | VIN back at 2.7 V |
| short | running, 0.1 Ohm on the output from 250 us for 50 us, 1 us edges | release of the short |
| VIN late, every corner, 20 mA | enable at 20 us, VIN from 0 at 220 us in 20 us | VIN's arrival |
| VIN dip, every corner, 10 mA | running, VIN to 1.5 V from 210 us in 2 us, held 50 us, back in 2 us | VIN back |
| VIN ramp, every corner, 10 mA | enable at 20 us, VIN from 0 at 30 us to the corner's VIN in 1 ms | VIN's start |

The sign-off command also runs the locked wake-up rows of the included limits (10 mA, every corner), which this record lists with the others.

## 2 Rows

The rows below are the sign-off command's table from this run, copied without change. A missed row or a run without a value is a result too.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Enable to output within 2% of final, 10 mA, sequencer acting | at most 200 | 119.38 | us | slow_cold | 72.681 | 119.38 | met on the schematic |
| Peak current from VIN during wake-up | at most 40 | 44.223 | mA | fast_hot | 30.96 | 44.223 | missed on the schematic (stretch) |
| Peak output, wake-up at 1 mA | at most 1.26 | 1.2026 | V | slow_cold iload=1m sample 2 | 1.1977 | 1.2026 | met on the schematic |
| Enable to output within 2 %, wake-up at 1 mA | at most 200 | 99.363 | us | slow_cold iload=1m sample 4 | 86.694 | 99.363 | met on the schematic |
| Ready after the output settles, wake-up at 1 mA | at least 0 | 33.13 | us | slow_cold iload=1m sample 1 | 33.13 | 34.304 | met on the schematic |
| Peak output, VIN 200 us after enable, 1 mA | at most 1.26 | 1.2026 | V | slow_cold iload=1m vin_at=220u sample 2 | 1.1977 | 1.2026 | met on the schematic |
| VIN's arrival to output within 2 %, 1 mA | at most 200 | 94.276 | us | slow_cold iload=1m vin_at=220u sample 4 | 81.232 | 94.276 | met on the schematic |
| Ready after the output settles, VIN 200 us after enable, 1 mA | at least 0 | 33.228 | us | slow_cold iload=1m vin_at=220u sample 4 | 33.228 | 33.424 | met on the schematic |
| Peak output, VIN sagging to 1.5 V and back, 1 mA | at most 1.26 | 1.2026 | V | slow_cold dip_at=250u dip_edge=300u dip_hold=20u iload=1m sample 2 | 1.1977 | 1.2026 | met on the schematic |
| End of the sag to output within 2 %, 1 mA | at most 200 |  | us |  |  |  | not measured |
| Ready again after the output settles, after the sag, 1 mA | at least 0 | 26.183 | us | slow_cold dip_at=250u dip_edge=300u dip_hold=20u iload=1m sample 4 | 26.183 | 28.419 | met on the schematic |
| Peak output, recovery from a 50 us short, 1 mA | at most 1.26 | 1.2027 | V | slow_cold iload=1m short_at=250u sample 4 | 1.1982 | 1.2027 | met on the schematic |
| End of the short to output within 2 %, 1 mA | at most 200 | 48.487 | us | slow_cold iload=1m short_at=250u sample 4 | 40.98 | 48.487 | met on the schematic |
| Ready again after the output settles, after the short, 1 mA | at least 0 | 33.524 | us | slow_cold iload=1m short_at=250u sample 2 | 33.524 | 34.016 | met on the schematic |
| Ready after the output settles, VIN arriving 200 us after enable, 20 mA | at least 0 | 31.954 | us | slow_cold iload=20m vin_at=220u | 31.954 | 33.103 | met on the schematic |
| Ready falling after power good, VIN dipping to 1.5 V for 50 us at 10 mA | at most 2.05 | 1.8227 | us | slow_cold dip_at=210u | 1.1075 | 1.8227 | met on the schematic |
| Ready again only after the output settles, after the dip of VIN | at least 0 | 33.121 | us | tt dip_at=210u | 33.121 | 33.757 | met on the schematic |
| Ready after the output settles, VIN ramping from 0 to the corner's VIN over 1 ms after enable, 10 mA | at least 0 | 30.122 | us | fast_hot vin_at=30u vin_rise=1m | 30.122 | 31.199 | met on the schematic |
| Peak output, VIN ramping over 1 ms, 10 mA | at most 1.26 | 1.1992 | V | slow_cold vin_at=30u vin_rise=1m | 1.1985 | 1.1992 | met on the schematic |

## 3 Figures of each run

Every run's figures are listed in the following table, none where the run printed no value. The run folder names the case by its parameters: vin_at for VIN late, dip_at for the sag, short_at for the short, vin_rise for the ramp; a dip_at of 210u alone is the dip.

| Run | Peak (V) | Settling (us) | Ready margin (us) | Ready after enable (us) | Lowest output in the case (V) | Ready after power good fell (us) |
|---|---|---|---|---|---|---|
| fast_hot | 1.199 | 72.67 | 33.84 | 106.5 | none | none |
| fast_hot_dip_at_210u | 1.211 | 3.192 | 33.31 | 106.5 | 1.036 | 1.107 |
| fast_hot_iload_20m_vin_at_220u | 1.196 | 81.4 | 33.1 | 314.5 | none | none |
| fast_hot_vin_at_30u_vin_rise_1m | 1.198 | 515.4 | 30.12 | 555.5 | none | none |
| slow_cold | 1.199 | 119.3 | 33.16 | 152.5 | none | none |
| slow_cold_dip_at_210u | 1.206 | 27.75 | 33.76 | 152.5 | 0.6992 | 1.823 |
| slow_cold_dip_at_250u_dip_edge_300u_dip_hold_20u_iload_1m_sample_1 | 1.199 | -217.7 | 27.18 | 126.5 | 1.108 | 1.629 |
| slow_cold_dip_at_250u_dip_edge_300u_dip_hold_20u_iload_1m_sample_2 | 1.203 | -216.5 | 26.99 | 120.5 | 1.109 | 1.958 |
| slow_cold_dip_at_250u_dip_edge_300u_dip_hold_20u_iload_1m_sample_3 | 1.198 | -215.9 | 28.42 | 131.5 | 1.109 | 1.862 |
| slow_cold_dip_at_250u_dip_edge_300u_dip_hold_20u_iload_1m_sample_4 | 1.201 | -217.7 | 26.18 | 132.5 | 1.113 | 1.493 |
| slow_cold_dip_at_250u_dip_edge_300u_dip_hold_20u_iload_1m_sample_5 | 1.198 | -217 | 26.46 | 129.5 | 1.107 | 1.892 |
| slow_cold_iload_1m_sample_1 | 1.199 | 93.37 | 33.13 | 126.5 | none | none |
| slow_cold_iload_1m_sample_2 | 1.203 | 86.69 | 33.81 | 120.5 | none | none |
| slow_cold_iload_1m_sample_3 | 1.198 | 97.2 | 34.3 | 131.5 | none | none |
| slow_cold_iload_1m_sample_4 | 1.201 | 99.36 | 33.14 | 132.5 | none | none |
| slow_cold_iload_1m_sample_5 | 1.198 | 95.92 | 33.58 | 129.5 | none | none |
| slow_cold_iload_1m_short_at_250u_sample_1 | 1.199 | 44.92 | 33.58 | 126.5 | 0.001982 | 1.208 |
| slow_cold_iload_1m_short_at_250u_sample_2 | 1.203 | 40.98 | 33.52 | 120.5 | 0.002139 | 1.21 |
| slow_cold_iload_1m_short_at_250u_sample_3 | 1.198 | 47.89 | 33.62 | 131.5 | 0.001891 | 1.213 |
| slow_cold_iload_1m_short_at_250u_sample_4 | 1.203 | 48.49 | 34.02 | 132.5 | 0.001814 | 1.209 |
| slow_cold_iload_1m_short_at_250u_sample_5 | 1.198 | 46.59 | 33.92 | 129.5 | 0.001879 | 1.212 |
| slow_cold_iload_1m_vin_at_220u_sample_1 | 1.198 | 88.15 | 33.36 | 321.5 | none | none |
| slow_cold_iload_1m_vin_at_220u_sample_2 | 1.203 | 81.23 | 33.27 | 314.5 | none | none |
| slow_cold_iload_1m_vin_at_220u_sample_3 | 1.198 | 92.14 | 33.37 | 325.5 | none | none |
| slow_cold_iload_1m_vin_at_220u_sample_4 | 1.201 | 94.28 | 33.23 | 327.5 | none | none |
| slow_cold_iload_1m_vin_at_220u_sample_5 | 1.198 | 91.08 | 33.42 | 324.5 | none | none |
| slow_cold_iload_20m_vin_at_220u | 1.196 | 182.5 | 31.95 | 414.5 | none | none |
| slow_cold_vin_at_30u_vin_rise_1m | 1.199 | 812.3 | 31.2 | 853.5 | none | none |
| tt | 1.199 | 90.87 | 33.64 | 124.5 | none | none |
| tt_dip_at_210u | 1.211 | 12.38 | 33.12 | 124.5 | 0.8275 | 1.281 |
| tt_iload_20m_vin_at_220u | 1.197 | 110.8 | 32.68 | 343.5 | none | none |
| tt_vin_at_30u_vin_rise_1m | 1.199 | 616.5 | 30.98 | 657.5 | none | none |
