# Trim runs without an operating point after the fold-back

After the fold-back went in, the whole sign-off run at 10:55 (schematic) lost 6 of its 60 trim runs (tt samples 3, 14 and 15, slow_cold samples 8, 15 and 20). ngspice could not find an operating point and every node came out as NaN.

## Cause

With the enables low, ICEIL is pulled to VSS and VOUT is at 0 V, so both the fold-back mirror XMFM and its switch XMFS are off. Their shared node NF then touched nothing but two off channels and their junctions. ngspice's transient operating point ramps every source from zero, VDDD and the enables with them, so even a fixture with the enables held high passes through this state.

## Fix

XMXF pulls NF to VSS from AOFF, like the block's other disable devices. That alone was not enough. In the whole run at 14:33 the trim fixture, now waking from the off state, still lost 2 of 60 runs. With the enables held high (the earlier fixture) 4 of 60 failed (`signoff sim signoff/lirreg.toml trim`). The fixture keeps the wake from the off state and adds rshunt = 1 TOhm at every node, as the loop bench already does. With it all 60 runs converged, and the trimmed output ranged from 1.1911 to 1.2013 V (`signoff sim signoff/lirreg.toml trim`, schematic, 20 samples a corner).
