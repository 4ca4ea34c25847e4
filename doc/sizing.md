# 1 Pass device sizing

The pass device was sized before any other block from two single-device operating points of sg13_hv_pmos at L = 0.5 um, W = 5 mm in 5 um fingers (1000 fingers). Both were run as plain ngspice decks on the kit's models, outside sign-off.

The two operating points are given in the following table.

| Condition | Corner | Figure | Result |
|---|---|---|---|
| 20 mA, VDS = 1.5 V | ss, 2.7 V, -40 C | Vsg | 1.062 V (limit 1.15 V) |
| off, VGS = 0, VDS = 3.6 V | ff, 3.6 V, 105 C | drain leakage | 0.20 uA (budget 4 uA) |

A second run with 1 um fingers (5000 fingers) gave 1.046 V of Vsg but 21.6 uA of leakage at ff, 105 C, so the pass keeps 5 um fingers. L = 0.6 um lowered the leakage only to 0.16 uA.
