# Level-shifter power-up race

With VDDD absent, each lirreg_switches latch must settle in the safe state while VIN ramps up. In a hand run with VIN ramping from 0 to 2.7 V in 2 us at slow_cold, VDDD at 0 V and BGOOD pulled weakly to VIN, the latches first resolved to the enabled state. BON reached 2.1 V and the clamp gate drive reached 2.1 V, so both clamps let go for a while. The keeper returned every latch to the safe state afterwards.

## Cause

The output side of each latch couples to VIN through two PMOS gates (the opposite latch PMOS and the output inverter), so it rose first during the ramp. The keeper is made weak (16 devices of 10 um in series) to save static current, so it is far too slow to decide the race.

## Fix

A 4 um / 2 um sg13_hv_pmos capacitor (about 35 fF) from the inner latch node (the side that the enabled input pulls down) to VIN makes that node follow VIN during the ramp, so every latch starts in the safe state. The keeper still restores the safe state in DC. VIN ramps of 0.2, 2, 20 and 200 us were run at tt, slow_cold (2.7 and 3.6 V) and fast_hot. In every run the latches started safe, and GATE stayed within 36 mV of VIN after the ramp. Until VIN reaches about 1 V, the outputs follow VIN as any CMOS gate does below threshold. BON peaked at 1.18 V and the clamp drive at 0.73 V.
