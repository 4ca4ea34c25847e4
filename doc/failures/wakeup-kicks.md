# Nodes kicked below VSS at wake-up

The stress record of the wake-up bench (scripts/stress_post.tcl) found four nodes pulled below VSS for a few nanoseconds as the enables rose. Each is held at that moment only by weak devices. The runs were `signoff sim signoff/lirreg.toml wakeup --corner C --at iload=10m` on 8f19736, with the switches and the bias from their schematics and the three drawn blocks from their extraction. The following table gives the lowest voltage of each node in the default run (10 mA, VIN present from the start).

| Node | tt | slow_cold | fast_hot | Time more than 10 mV below VSS, fast_hot |
|---|---|---|---|---|
| bias_y, BIAS_EN shifter output | -0.538 V | -0.501 V | -0.525 V | 1.4 ns |
| amp_y, AMP_EN shifter output | -0.537 V | -0.501 V | -0.525 V | 1.4 ns |
| gate_y, GATE_EN shifter output | -0.534 V | -0.496 V | -0.521 V | 1.5 ns |
| SU, bias start-up | -0.761 V | -0.766 V | -0.696 V | 5.1 ns |

The PMOS gates on each shifter output (XBMP1 and XBOP1, XAMP1 and XAOP1, XGMP1 and the release nand's XRP1) then held VIN plus the kick across the oxide, 4.13 V at fast_hot. No gate on SU saw more than VIN, but the drains on SU were forward biased, the start-up kick device XMSU held 4.32 V from gate to drain (its drain X was still at VIN through XMDX), and XMSP held 4.02 V from source to drain.

## Cause

The currents into each node were probed in a scratch copy of the bias bench at fast_hot, with a 0 V source in series with every device terminal on the node. That bench reproduces both kicks (bias_y -0.485 V, SU -0.695 V).

On the shifter output, the charge that XBMN2 injects as bias_inb falls took bias_y only about 40 mV below VSS. The kick came a little later, when bias_ind turned XBMN1 on and bias_x fell from VIN to 0 V in about 0.5 ns. bias_x reaches bias_y through three long latch devices: the channel of XBMK empties into bias_y as its gate falls, the gate of XBMP1 follows its falling drain, and the channel that forms in XBMP2 draws its holes out of bias_y. XBMN2 was already off, so bias_y fell until XBMN2 conducted in reverse and its drain junctions caught it. The other two shifters are the same circuit.

On SU, the cause was not the coupling of BOFF through XMDS. XMSW switched the source of the 0.5 / 40 um pull-up XMSP from near VSS to VIN as BOFF fell. The 20 um² channel that then formed in XMSP drew up to 85 uA out of SU, and XMDS and XMSN could supply it only once SU was below VSS.

## Fix

- lirreg_switches: XBCY, XACY and XGCY, cap_cmim of 8 x 8 um (about 0.1 pF), from each shifter output to VSS. This is several times the node's own capacitance. It also delays the output's rise, and so the fall of BOFF, by a few tens of ns. Capacitance to VSS on the output side helps the power-up race of doc/failures/shifter-powerup-race.md, where capacitance to VIN would have reopened it.
- lirreg_bias: XMSW now sits between XMSP and SU, so the pull-up's channel stays charged from VIN while the bias is off. With VIN arriving late, the channel then forms on the VIN ramp and pulled the node between the two devices (SUP) 0.34 V below VSS for 0.9 us at fast_hot, so XMSC, a 1 / 1 um PMOS capacitor from SUP to VIN, holds SUP to VIN during the ramp.

The following table gives the same nodes after the fix, from the same command on ac01b3a.

| Node | tt | slow_cold | fast_hot |
|---|---|---|---|
| bias_y | -0.133 V | -0.086 V | -0.181 V |
| amp_y | -0.133 V | -0.087 V | -0.181 V |
| gate_y | -0.133 V | -0.086 V | -0.179 V |
| SU | -0.5 mV | -1.1 mV | -0.2 mV |

The PMOS gates on the shifter outputs now hold at most 3.78 V at fast_hot, and no start-up device holds more than VIN plus 2 mV from gate to drain. With VIN arriving 200 us after the enable (vin_at=220u), no node of any group went more than 0.13 V beyond its rails, against up to 0.25 V on the shifter outputs before.

The rows named `wakeup_stress_*` and `powerdown_stress_*` in signoff/lirreg.toml hold every sg13_hv group within 0.3 V beyond its rails at every corner. Full-swing gates still see VIN, up to 3.6 V, which is the known condition against the 3.3 V rating.

The VIN-ramp case of the power-up race was run again on the switches of 5d942a3 (unchanged since) in a scratch copy of the shifter bench, with VDDD at 0 V, every enable low and BGOOD pulled to VIN through 3 MOhm. VIN ramped from 0 V in 0.2, 2, 20 and 200 us, at slow_cold (2.7 and 3.6 V), tt and fast_hot. Every latch started in the safe state and GATE stayed within 1 mV of VIN. BON peaked at 0.05 to 0.08 V and AON at 0.04 to 0.09 V against 0.07 to 1.18 V and 0.06 to 1.09 V before the fix, and the clamp drive at 0.13 to 0.60 V against 0.14 to 0.78 V.
