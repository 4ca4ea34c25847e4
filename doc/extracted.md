# lirreg schematic and extracted

The error amplifier, the buffer and the adaptive mirror are drawn in Magic and simulated from their extracted netlists. The other blocks are simulated from their schematics in both columns, with wire loads estimated between blocks. This record was written by scripts/extracted_record.tcl from two runs of the rows of signoff/lirreg.toml.

| Side | Run |
|---|---|
| Schematic | signoff sim of every bench with --schematic on commit d163110, started 2026-12-25 09:35 UTC by make extracted |
| Extracted | run J, signoff run signoff/lirreg.toml on commit 90db252, started at 08:46 UTC on 2026-12-25 |

## 1 Rows

Each row's worst figure on both sides is given in the following table, with the corner or sample where it fell and the status that the sign-off command gave it. A row that one run did not reach reads 'not run'.

| Row | Limit | Unit | Schematic worst | Schematic status | Extracted worst | Extracted status |
|---|---|---|---|---|---|---|
| Amplifier output level at 20 mA | at least 0.4 | V | 0.76415 (slow_cold) | met on the schematic | 0.76415 (slow_cold) | met on the schematic |
| Bias generator, enable to current within 5% of final | at most 10 | us | 3.0276 (slow_cold) | met on the schematic | 3.0276 (slow_cold) | met on the schematic |
| Bias good after the tail floor is within 5 % | at least 0 | us | 5.2767 (slow_cold) | met on the schematic | 5.2767 (slow_cold) | met on the schematic |
| Buffer follower Vsg at 20 mA | at most 0.9 | V | 0.87646 (slow_cold) | met on the schematic | 0.87646 (slow_cold) | met on the schematic |
| Current-limit ripple, output near 0 V, 0.5 V and 1 V | at most 2 | mA | 0.08362 (slow_cold rshort=25) | met on the schematic | 0.08779 (slow_cold rshort=25) | met on the schematic |
| DC loop gain at 20 mA | at least 30 | dB | 35.595 (slow_cold iload=20m) | met on the schematic | 35.594 (slow_cold iload=20m) | met on the schematic |
| Enable to output within 2% of final, 10 mA, sequencer acting | at most 200 | us | 119.01 (slow_cold) | met on the schematic | 119.48 (slow_cold) | met on the schematic |
| Folding cascode Vds at 20 mA, smaller of the two | at least 0.2 | V | 0.23834 (slow_cold) | met on the schematic | 0.23843 (slow_cold) | met on the schematic |
| Gain of the slow loop through the filtered shares, 1 - plateau/DC gain | at most 0.8 |  |  | not measured | 1.1683 (slow_cold iload=1m sample 5) | missed on the schematic |
| Level-shifter flip time, VDDD 1.08 V, VIN 2.7 and 3.6 V | at most 1 | us | 0.0078326 (slow_cold vdd=2.7) | met on the schematic | 0.0078326 (slow_cold vdd=2.7) | met on the schematic |
| Loop phase margin at 1 and 5 mA, mismatch | at least 45 | deg |  | not measured | -36.264 (slow_cold iload=1m sample 5) | missed on the schematic |
| Loop phase margin between 1 and 20 mA | at least 45 | deg | 66.236 (slow_cold iload=3m) | met on the schematic | 51.896 (slow_cold iload=3m) | met on the schematic |
| Loop phase margin, Middlebrook break | at least 45 | deg | 69.037 (slow_cold iload=1m) | met on the schematic | 55.459 (slow_cold iload=1m) | met on the schematic |
| Model undershoot against transistors, same corner | at most 15 | % | not run |  |  | not measured |
| Output after trim over load, code chosen at 27 C, 3.3 V, 10 mA | at least 1.185, at most 1.215 | V | 1.1894 (slow_cold sample 11) | met on the schematic | 1.1884 (slow_cold sample 18) | met on the schematic |
| Output at 0.1, 10 and 20 mA, mid trim code | at least 1.164, at most 1.236 | V | 1.1959 (fast_hot) | met on the schematic | 1.1959 (fast_hot) | met on the schematic |
| Output at 0.1, 10 and 20 mA, mid trim code, typical | at least 1.185, at most 1.215 | V | 1.1967 (tt) | met on the schematic | 1.1967 (tt) | met on the schematic |
| Output before trim at 27 C, 3.3 V, 10 mA (spread, no limit) | no limit | V | 1.1941 (tt sample 1) | measured on the schematic (stretch) | 1.1994 (tt sample 1) | measured on the schematic (stretch) |
| Output change from 0.1 to 20 mA, ramped | at most 8 | mV | 5.165 (slow_cold) | met on the schematic | 5.165 (slow_cold) | met on the schematic |
| Output step of each trim code | at least 2, at most 6 | mV | 3.1633 (fast_hot) | met on the schematic | 3.1633 (fast_hot) | met on the schematic |
| Overshoot, load step 20 to 0.2 mA in 1 us | at most 60 | mV | 8.158 (fast_hot) | met on the schematic | 8.196 (fast_hot) | met on the schematic |
| Overshoot, load step 5 to 0.2 mA in 1 us | at most 60 | mV | 3.103 (fast_hot ihigh=5m) | met on the schematic | 3.135 (fast_hot ihigh=5m) | met on the schematic |
| Pass device Vsg at 20 mA | at most 1.15 | V | 1.0584 (slow_cold) | met on the schematic | 1.0584 (slow_cold) | met on the schematic |
| Peak current from VIN during wake-up | at most 40 | mA | 44.245 (fast_hot) | missed on the schematic (stretch) | 44.214 (fast_hot) | missed on the schematic (stretch) |
| Peak output waking into 0.1 mA | at most 1.26 | V | 1.2047 (fast_hot iload=100u) | met on the schematic | 1.2048 (fast_hot iload=100u) | met on the schematic |
| Peak output with VIN arriving 200 us after enable | at most 1.26 | V | 1.1994 (tt vin_at=220u) | met on the schematic | 1.1995 (slow_cold vin_at=220u) | met on the schematic |
| Power-down current from VIN | at most 5 | uA | 0.21523 (fast_hot) | met on the schematic | 0.21475 (fast_hot) | met on the schematic |
| Quiescent current from VIN, no load | at most 60 | uA | 47.034 (tt) | met on the schematic | 47.034 (tt) | met on the schematic |
| Ready after the output settles, waking into 20 mA | at least 0 | us | 95.683 (slow_cold iload=20m) | met on the schematic | 94.683 (slow_cold iload=20m) | met on the schematic |
| Sequencer hold slack, slow and fast | at least 0 | ns | not run |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  | not run |  |  | not measured |
| Sequencer routing violations | at most 0 |  | not run |  |  | not measured |
| Sequencer self-checking bench failures | at most 0 |  | not run |  |  | not measured |
| Sequencer setup slack, slow and fast | at least 0 | ns | not run |  |  | not measured |
| Shutdown order through d_cosim: gate, then amplifier, then bias | at least 1 |  | 1 (tt) | met on the schematic | 1 (tt) | met on the schematic |
| Supply rejection at 10 kHz, 20 mA | at least 40 | dB | 48.731 (slow_cold) | met on the schematic | 48.651 (slow_cold) | met on the schematic |
| Supply rejection at 100 kHz, 20 mA | at least 35 | dB | 36.478 (slow_cold) | met on the schematic (stretch) | 36.154 (slow_cold) | met on the schematic (stretch) |
| Undershoot, load step 0.2 to 20 mA in 1 us | at most 100 | mV | 11.036 (slow_cold) | met on the schematic | 13.256 (fast_hot) | met on the schematic |
| Undershoot, load step 0.2 to 5 mA in 1 us | at most 100 | mV | 4.181 (fast_hot ihigh=5m) | met on the schematic | 5.25 (fast_hot ihigh=5m) | met on the schematic |
| VIN current into 15 and 25 Ohm, mismatch | at most 50 | mA | 42.076 (fast_hot rshort=25 sample 2) | met on the schematic | 42.597 (fast_hot rshort=25 sample 6) | met on the schematic |
| VIN current into a short, 15 and 25 Ohm | at most 50 | mA | 41.483 (fast_hot rshort=25) | met on the schematic | 41.482 (fast_hot rshort=25) | met on the schematic |
