# Regulator model held off at fast_hot by its fold-back

The first run of `make model-records` (scripts/model_records.tcl on a4abc1d) fitted the model card at fast_hot without an error, but every run of the model at that corner found its output below 0.2 mV. That held at every load from 0.1 to 30 mA, in the loop, supply-rejection and step-train decks alike. The model bench's own load step at fast_hot shows the same, with 0.18 mV of model undershoot against 13.3 mV on the transistors. At tt and slow_cold the same decks regulated at 1.2 V.

## Cause

The card's fold-back comes from the model bench's DC sweep of the transistor netlist with the output forced from 0 to 1.1 V (limit.dat). At fast_hot the first point of that sweep, VOUT = 0 V, found the pass gate at 3.600 V, which is VIN, and a current of -2 uA. At tt and slow_cold the same point gave 19.7 and 26.9 mA. The fit turned that gate step into fold_shift = 0.985 V with fold_vout = 0.1 V. In the model the clamp floor at VOUT = 0 is then clamp_floor + fold_shift = 2.763 + 0.985 = 3.748 V, which is above VIN (3.6 V). The clamp holds the drive and the gate at VIN, the pass device carries no current, and the output stays at 0 V. Every operating point, whether from the 1 ms supply ramp or from a plain `op`, lands in that state.

The transistor netlist is not held off there. The sign-off's short-circuit row gives 41.5 mA from VIN into 25 Ohm at fast_hot (run Q), so the 0 V point of the DC sweep looks like a second DC solution of the transistor netlist and not its fold-back.

## Fix

The model bench now takes the limit and the fold-back from a transient ramp of the held output from 1.1 V down to 50 mV, after the operating point has come from a 200 us ramp of the supplies, so the bias is running throughout, and it stops with an error if any point of that ramp finds the regulator off (design failure note Model's load step). The fast_hot card then gives a fold_shift of about 0.02 V, and the output regulates at every load. Copies of the old fast_hot card with a smaller fold_shift, run in the 5 mA loop deck with everything else unchanged, had shown the cause, as the following table gives.

| fold_shift (V) | Output at the operating point (V) | Phase margin (deg) |
|---|---|---|
| 0.985 (fitted from the DC sweep) | 0.000015 | none |
| 0.7 | 0.0022 | none |
| 0.5 | 1.1993 | 46.3 |
| 0.3 | 1.1993 | 46.3 |
