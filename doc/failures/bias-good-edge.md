# Trim runs stopped at the clamp release

In the first whole sign-off run with the drawn blocks extracted (signoff run signoff/lirreg.toml, work tree on commit 7513841), 19 of the 60 trim runs gave no value: ngspice stopped with "Timestep too small ... trouble with node vin" between 16.8 and 21.3 us, 7 to 11 us after the fixture raised the enables. Before bias good was qualified on settled bias (finding C4) every trim run had finished.

## Cause

Qualifying bias good on the settled core (0.5 uA into 1 pF on BGN) made BGN a ramp of about 0.5 V/us, and the single inverter after it took about a microsecond to cross, so BGOOD and the clamp-release nand sat near mid-rail for that long. Every failed run stopped inside that window. Run by hand, one failing deck finished with steps of at most 100 ns, and stopped again at 1 us steps; the nand's inner nodes had no capacitance in the schematic, which has no diffusion areas.

## Fix

- lirreg_bias: bias good has hysteresis. Once BGOOD starts to rise, XMGF pulls BGN down, so the edge is sharp (about 0.1 us in a hand run at tt against about 1 us before); XMGE opens that path while the bias is off, so XMGH still resets BGN at power-down.
- lirreg_switches and lirreg.spice: wire estimates on the release nand's nodes (2 fF each) and on BGOOD between the blocks (10 fF).
- The trim fixture sets gmin to 100 pS. With the two circuit changes, 2 of 20 trim runs at tt still stopped the same way; with gmin at 100 pS all five failing decks kept from two trim runs at tt finished, and the one also run at 100 ns steps gave the same output to 1 uV. A raised gmin with the trapezoidal rule left one of the five failing.
- The trim fixture raises the enables in the sequencer's order and spacing (bias, the amplifier 16 us later, the gate 8 us after that) instead of all three at once. With gmin alone, 3 of 20 trim runs at slow_cold still stopped at the release; with the staggered enables all three of those decks finished. In the product the sequencer always gives that order, so the fixture's earlier wake, with the clamp released by bias good itself, was a case the circuit never meets.

The rows bias_good_order and bias_settle hold bias good against the tail floor at every corner.

The same failure came back in a different bench. In the clean-clone CI run of 3041276, short-circuit mismatch sample 2 at fast_hot and 15 Ohm stopped with "timestep too small" at VIN, 19.6 us into its wake-up, about when bias good releases the clamp, as in the trim runs. The circuit changes above are in that run, but the short bench still raises its three enables together and keeps the default gmin. The row short_current_mismatch stands in signoff/pending.

It came back once more after the fold-back switch was lengthened, which reorders the extracted adaptive mirror's devices and so every mismatch draw. In `signoff run signoff/lirreg.toml` on ee83b04 (run G, 07:07 UTC on 2026-12-25), trim sample 1 at tt stopped with "timestep too small ... trouble with node vin" at 17.8 us, inside the hysteresis snap of bias good (BGN falling from 1.56 to 1.40 V while BGOOD rose). Re-run by hand, the same deck finished with any one of several small changes: the trapezoidal rule, 0.2 or 1 Ohm instead of 50 mOhm in the supply, 10 nF instead of 100 nF on VIN, steps of at most 0.2 or 0.5 us, or the feedback device XMGF longer. A longer XMGF was tried in two whole runs and only moved the failures: at L = 4 um (run H, 51a3274, 07:37 UTC) two operating points at slow_cold were lost, the supply-rejection bench and the planted fault's loop run at 20 mA, and at L = 2 um (run I, 0364452, 08:17 UTC) trim sample 10 at fast_hot stopped at the same snap and loop sample 5 at slow_cold and 5 mA lost its operating point.

XMGF is therefore back at 1 um, as in run G, and the trim fixture limits its steps to 0.2 us, which made the failing deck about 15 % slower (8.8 against 7.7 s). With it the trim bench finished all 20 samples at each of the three corners (`signoff sim signoff/lirreg.toml trim --corner C --samples 20`), trimmed 1.1884 to 1.2062 V over the three. The other benches are unchanged from run G, where every run finished.
