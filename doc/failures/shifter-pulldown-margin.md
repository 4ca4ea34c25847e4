# Level-shifter pull-down margin

The first cut of the lirreg_switches level shifters used 2 um / 0.45 um pull-downs against 0.5 um / 2 um latch PMOS devices. The shifter bench passed at every corner, with flips of a few ns. With VDDD lowered at ss, -40 C and VIN = 3.6 V, however, the shifters no longer flipped at VDDD = 0.9 V, only 0.18 V below the lowest supply.

## Cause

At -40 C on the slow corner, the sg13_hv_nmos input device has about 0.2 V of overdrive from 1.08 V, and its current falls steeply below that (29 uA/um at 1.08 V, 9 uA/um at 0.9 V). At VIN = 3.6 V the latch PMOS carried about 30 uA, so the pull-down won by only 2 to 1 at the lowest VDDD.

## Fix

The pull-downs were widened to 4 um (two fingers) and the latch PMOS devices were made 0.3 um / 4 um, as was the safe-state holder. The ratio at VDDD = 1.08 V is now about 11 to 1 (120 uA against 10 uA). The shifters flip with VDDD down to 0.80 V at ss, -40 C, VIN = 3.6 V, and stop at 0.75 V. At the nominal supplies the slowest flip is still under 8 ns.
