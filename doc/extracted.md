# lirreg schematic and extracted

The error amplifier, the buffer and the adaptive mirror are drawn in Magic and simulated from their extracted netlists. The other blocks are simulated from their schematics in both columns, with wire loads estimated between blocks. This record was written by scripts/extracted_record.tcl from two runs of the rows of signoff/lirreg.toml.

| Side | Run |
|---|---|
| Schematic | signoff sim of every bench with --schematic on commit 9f69d57, started 2026-12-25 17:37 UTC by make extracted |
| Extracted | run M, the sign-off run inside .ci/run on a fresh clone of commit 9f69d57, started at 17:08 UTC on 2026-12-25 |

## 1 Rows

Each row's worst figure on both sides is given in the following table, with the corner or sample where it fell and the status that the sign-off command gave it. A row that one run did not reach reads 'not run'.

| Row | Limit | Unit | Schematic worst | Schematic status | Extracted worst | Extracted status |
|---|---|---|---|---|---|---|
| Amplifier output level at 20 mA | at least 0.4 | V | 0.76415 (slow_cold) | met on the schematic | 0.76415 (slow_cold) | met on the schematic |
| Beyond the rails, AMP_EN level shifter, powered down | at most 0.3 | V | 0 (tt) | met on the schematic | 0 (tt) | met on the schematic |
| Beyond the rails, AMP_EN level shifter, waking | at most 0.3 | V | 0.181 (fast_hot) | met on the schematic | 0.18101 (fast_hot) | met on the schematic |
| Beyond the rails, BIAS_EN level shifter, powered down | at most 0.3 | V | 0 (tt) | met on the schematic | 0 (tt) | met on the schematic |
| Beyond the rails, BIAS_EN level shifter, waking | at most 0.3 | V | 0.181 (fast_hot) | met on the schematic | 0.181 (fast_hot) | met on the schematic |
| Beyond the rails, GATE_EN level shifter, powered down | at most 0.3 | V | 0 (tt) | met on the schematic | 0 (tt) | met on the schematic |
| Beyond the rails, GATE_EN level shifter, waking | at most 0.3 | V | 0.1795 (fast_hot) | met on the schematic | 0.17949 (fast_hot) | met on the schematic |
| Beyond the rails, bias good, powered down | at most 0.3 | V | 1e-10 (tt) | met on the schematic | 1e-10 (slow_cold) | met on the schematic |
| Beyond the rails, bias good, waking | at most 0.3 | V | 0.028826 (fast_hot) | met on the schematic | 0.028826 (fast_hot) | met on the schematic |
| Beyond the rails, bias start-up, powered down | at most 0.3 | V | 0 (tt) | met on the schematic | 0 (tt) | met on the schematic |
| Beyond the rails, bias start-up, waking | at most 0.3 | V | 0.028826 (fast_hot) | met on the schematic | 0.028826 (fast_hot) | met on the schematic |
| Beyond the rails, clamp release nand, powered down | at most 0.3 | V | 0 (tt) | met on the schematic | 0 (tt) | met on the schematic |
| Beyond the rails, clamp release nand, waking | at most 0.3 | V | 0.1795 (fast_hot) | met on the schematic | 0.17949 (fast_hot) | met on the schematic |
| Beyond the rails, clamps, their driver and the discharge, powered down | at most 0.3 | V | 0 (tt) | met on the schematic | 0 (tt) | met on the schematic |
| Beyond the rails, clamps, their driver and the discharge, waking | at most 0.3 | V | 0.031714 (slow_cold) | met on the schematic | 0.031578 (slow_cold) | met on the schematic |
| Beyond the rails, enable lines and the gates they drive, powered down | at most 0.3 | V | 1e-10 (tt) | met on the schematic | 1e-10 (slow_cold) | met on the schematic |
| Beyond the rails, enable lines and the gates they drive, waking | at most 0.3 | V | 0.10075 (slow_cold) | met on the schematic | 0.084393 (slow_cold) | met on the schematic |
| Beyond the rails, pass device, powered down | at most 0.3 | V | 0 (tt) | met on the schematic | 0 (tt) | met on the schematic |
| Beyond the rails, pass device, waking | at most 0.3 | V | 0.019426 (fast_hot) | met on the schematic | 0.050467 (slow_cold) | met on the schematic |
| Bias generator, enable to current within 5% of final | at most 10 | us | 2.9743 (slow_cold) | met on the schematic | 2.9743 (slow_cold) | met on the schematic |
| Bias good after the tail floor is within 5 % | at least 0 | us | 5.2725 (slow_cold) | met on the schematic | 5.2725 (slow_cold) | met on the schematic |
| Buffer follower Vsg at 20 mA | at most 0.9 | V | 0.87646 (slow_cold) | met on the schematic | 0.87646 (slow_cold) | met on the schematic |
| Current-limit ripple, output near 0 V, 0.5 V and 1 V | at most 2 | mA | 0.08366 (slow_cold rshort=25) | met on the schematic | 0.0878 (slow_cold rshort=25) | met on the schematic |
| DC loop gain at 20 mA | at least 30 | dB | 35.595 (slow_cold iload=20m) | met on the schematic | 35.594 (slow_cold iload=20m) | met on the schematic |
| Enable to output within 2% of final, 10 mA, sequencer acting | at most 200 | us | 119.03 (slow_cold) | met on the schematic | 119.5 (slow_cold) | met on the schematic |
| Folding cascode Vds at 20 mA, smaller of the two | at least 0.2 | V | 0.23836 (slow_cold) | met on the schematic | 0.23845 (slow_cold) | met on the schematic |
| Gain of the amplifier's own loop through the filtered shares, 1 - plateau/DC gain | at most 0.8 |  |  | not measured | 1.0985 (slow_cold iload=1m sample 3) | missed on the schematic |
| Level-shifter flip time, VDDD 1.08 V, VIN 2.7 and 3.6 V | at most 1 | us | 0.034087 (slow_cold vdd=2.7) | met on the schematic | 0.034087 (slow_cold vdd=2.7) | met on the schematic |
| Loop phase margin at 1, 3 and 5 mA, mismatch | at least 45 | deg |  | not measured | 48.781 (slow_cold iload=3m sample 2) | met on the schematic |
| Loop phase margin between 1 and 20 mA | at least 45 | deg | 66.236 (slow_cold iload=3m) | met on the schematic | 51.905 (slow_cold iload=3m) | met on the schematic |
| Loop phase margin broken at the pass gate, 1, 3 and 5 mA, mismatch | at least 45 | deg |  | not measured | 56.715 (slow_cold iload=3m sample 2) | met on the schematic |
| Loop phase margin, Middlebrook break | at least 45 | deg | 69.048 (slow_cold iload=1m) | met on the schematic | 55.474 (slow_cold iload=1m) | met on the schematic |
| Model undershoot against transistors, same corner | at most 15 | % | not run |  |  | not measured |
| Output after trim over load, code chosen at 27 C, 3.3 V, 10 mA | at least 1.185, at most 1.215 | V | 1.1931 (slow_cold sample 9) | met on the schematic | 1.189 (slow_cold sample 20) | met on the schematic |
| Output at 0.1, 10 and 20 mA, mid trim code | at least 1.164, at most 1.236 | V | 1.1959 (fast_hot) | met on the schematic | 1.1959 (fast_hot) | met on the schematic |
| Output at 0.1, 10 and 20 mA, mid trim code, typical | at least 1.185, at most 1.215 | V | 1.1967 (tt) | met on the schematic | 1.1967 (tt) | met on the schematic |
| Output before trim at 27 C, 3.3 V, 10 mA (spread, no limit) | no limit | V | 1.1914 (tt sample 1) | measured on the schematic (stretch) | 1.1948 (tt sample 1) | measured on the schematic (stretch) |
| Output change from 0.1 to 20 mA, ramped | at most 8 | mV | 5.165 (slow_cold) | met on the schematic | 5.165 (slow_cold) | met on the schematic |
| Output step of each trim code | at least 2, at most 6 | mV | 3.1633 (fast_hot) | met on the schematic | 3.1633 (fast_hot) | met on the schematic |
| Overshoot, load step 20 to 0.2 mA in 1 us | at most 60 | mV | 8.157 (fast_hot) | met on the schematic | 8.196 (fast_hot) | met on the schematic |
| Overshoot, load step 5 to 0.2 mA in 1 us | at most 60 | mV | 3.103 (fast_hot ihigh=5m) | met on the schematic | 3.135 (fast_hot ihigh=5m) | met on the schematic |
| Pass device Vsg at 20 mA | at most 1.15 | V | 1.0584 (slow_cold) | met on the schematic | 1.0584 (slow_cold) | met on the schematic |
| Peak current from VIN during wake-up | at most 40 | mA | 44.245 (fast_hot) | missed on the schematic (stretch) | 44.214 (fast_hot) | missed on the schematic (stretch) |
| Peak output waking into 0.1 mA | at most 1.26 | V | 1.2047 (fast_hot iload=100u) | met on the schematic | 1.2048 (fast_hot iload=100u) | met on the schematic |
| Peak output with VIN arriving 200 us after enable | at most 1.26 | V | 1.1994 (slow_cold vin_at=220u) | met on the schematic | 1.1995 (slow_cold vin_at=220u) | met on the schematic |
| Power-down current from VIN | at most 5 | uA | 0.21525 (fast_hot) | met on the schematic | 0.21477 (fast_hot) | met on the schematic |
| Quiescent current from VIN, no load | at most 60 | uA | 47.037 (tt) | met on the schematic | 47.037 (tt) | met on the schematic |
| Ready after the output settles, waking into 20 mA | at least 0 | us | 95.683 (slow_cold iload=20m) | met on the schematic | 94.683 (slow_cold iload=20m) | met on the schematic |
| Sequencer hold slack, slow and fast | at least 0 | ns | not run |  | 0.147 (tt) | met |
| Sequencer outputs unknown after reset | at most 0 |  | not run |  | 0 (tt) | met |
| Sequencer routing violations | at most 0 |  | not run |  | 0 (tt) | met |
| Sequencer self-checking bench failures | at most 0 |  | not run |  |  | not measured |
| Sequencer setup slack, slow and fast | at least 0 | ns | not run |  | 798.74 (tt) | met |
| Settling within 10 % of the dip or peak, load step 1 to 2 mA and back in 1 us | at most 86.7 | us | 80.952 (slow_cold sample 2) | met on the schematic | 84.569 (slow_cold sample 3) | met on the schematic |
| Shutdown order through d_cosim: gate, then amplifier, then bias | at least 1 |  | 1 (tt) | met on the schematic | 1 (tt) | met on the schematic |
| Supply rejection at 10 kHz, 20 mA | at least 40 | dB | 48.732 (slow_cold) | met on the schematic | 48.652 (slow_cold) | met on the schematic |
| Supply rejection at 100 kHz, 20 mA | at least 35 | dB | 36.478 (slow_cold) | met on the schematic (stretch) | 36.154 (slow_cold) | met on the schematic (stretch) |
| Undershoot, load step 0.2 to 20 mA in 1 us | at most 100 | mV | 11.036 (slow_cold) | met on the schematic | 13.256 (fast_hot) | met on the schematic |
| Undershoot, load step 0.2 to 5 mA in 1 us | at most 100 | mV | 4.181 (fast_hot ihigh=5m) | met on the schematic | 5.25 (fast_hot ihigh=5m) | met on the schematic |
| VIN current into 15 and 25 Ohm, mismatch | at most 50 | mA | 44.028 (fast_hot rshort=15 sample 6) | met on the schematic | 44.116 (fast_hot rshort=15 sample 3) | met on the schematic |
| VIN current into a short, 15 and 25 Ohm | at most 50 | mA | 41.483 (fast_hot rshort=25) | met on the schematic | 41.482 (fast_hot rshort=25) | met on the schematic |
