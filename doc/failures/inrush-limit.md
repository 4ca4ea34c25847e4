# Inrush above 40 mA: a lower limit stalls the heavy wake-up

The stretch row inrush (peak VIN current during wake-up, at most 40 mA) was missed in the CI run of 04b8a8d with 47.2 mA at fast_hot (34.5 mA at slow_cold). The output charges at the current limit, so the inrush is the limit at the corner where it is highest.

## Attempt

One attempt was run: the limit replica's sink XMOL in lirreg_bias narrowed from 14.4 um to 12 um, so the replica current fell from 7.2 to 6.0 uA and the whole limit by about a sixth. It was run outside CI on a copy of the work tree with `signoff sim signoff/lirreg.toml wakeup --corner fast_hot --at iload=10m` and the same at slow_cold with iload=20m, schematic blocks and the three drawn blocks extracted.

| Corner | Load | Inrush | Output at the end | Wake-up time |
|---|---|---|---|---|
| fast_hot | 10 mA | 37.0 mA (met) | 1.198 V | 88.4 us |
| slow_cold | 20 mA | 19.3 mA | 0.568 V (stalled) | 230 us (row wakeup missed) |

## Cause

Below about 0.6 V at the output the fold-back drops the limit to about 0.72 of its value. At slow_cold the lowered limit folded back is under the 20 mA load, so the output rests at the fold-back point and never reaches regulation. The spread of the limit from slow_cold to fast_hot (about 1.37 in the CI run of 04b8a8d) leaves no single replica current that both keeps the folded limit above 20 mA at slow_cold and the full limit under 40 mA at fast_hot.

## Result

Not adopted: the replica stays at 7.2 uA, and the inrush row stays in signoff/pending with its figure from the last CI run. A limit that ramps with time during wake-up instead of with the output voltage, or a limit whose spread over corners is narrowed (a reference with a flatter temperature and process dependence), would need its own run of every limit row.
