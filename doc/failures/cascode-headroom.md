# Folding cascodes in triode at 2.7 V and 20 mA

The review of the first cut (finding C1) read the slow_cold operating point at VIN 2.7 V and 20 mA: the folding cascodes' gate sat at 2.40 V from a stacked diode, so the output cascode had 40 mV of Vds and the reference-side one 58 mV. The amplifier gain fell to 30.6 dB there and the load regulation to 5.6 mV from 0.2 to 20 mA.

## Cause

A stacked-diode cascode bias puts the cascode gate one Vgs plus one Vdsat of the sink above VSS, and the sink's Vds then follows the cascode's Vgs, which grows in the cold and with the adaptive current. Nothing held the sinks' drains a fixed margin above their Vdsat, so at the top of the load range they and the cascodes above them left saturation.

## Fix

lirreg_erroramp has a wide-swing bias of its own: a long, narrow diode (XMCB, 0.5 um / 4.5 um) carries the current of one sink finger, copied through XMQN, XMQP and XMQO, and sets the cascode gate VCN. It runs at about nine times the cascodes' current density (W/L 0.11 against 16, current 1/16 of a sink), so VCN is the cascodes' Vgs plus roughly one overdrive, which leaves the sinks' drains about one Vdsat above saturation over load and temperature. The cascodes are 16 um at L = 1 um. The headroom bench (benches/headroom.sp) prints the specification's budget at slow_cold, VIN 2.7 V and 20 mA, and its four figures are own rows (headroom_*); doc/extracted.md gives their values on the schematic and with the amplifier extracted.

