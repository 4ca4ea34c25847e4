# Adaptive tail share loading the feedback node

The first cut fed the mirrored sense current straight into the amplifier tail. The Middlebrook loop at 1 mA, tt, showed the divider transfer VFB/VSNS falling from -6 dB at 10 kHz to -11 dB at 100 kHz with 40 deg of lag, although the divider alone (run on its own) is flat to 10 MHz. The phase margin at 1 mA was 7 deg.

## Cause

The tail current followed the loop signal at the pass gate. The pair's common source then swung several hundred times as far as VFB, so the input device's Cgs was multiplied into several pF at VFB, a pole near 40 kHz against the 120 k source resistance of the divider.

## Fix

The amplifier's share of the sense current (tail and sinks) now passes a 4 M / 5 pF low-pass near 8 kHz in lirreg_adaptive. It sets the amplifier's operating point at each load and stays out of the loop at the crossover. The buffer pull-up share stays unfiltered, because it only degenerates the gate node. After the fix the phase margin at 1 mA, tt, was 80 deg.
