# 8.5 MHz oscillation from a start-up circuit that never turned off

The regulate bench at tt (`signoff sim signoff/lirreg.toml regulate --corner tt`) ran past its time-out in the sign-off run at 07:33, and the wake-up bench at tt was slow. A 120 us run of the regulate deck showed a steady oscillation from about 80 us on, at 10 mA: the pass gate swung 60 mV peak to peak and the amplifier output 120 mV, with a period of 118 ns (8.45 MHz). VOUT stayed within 0.1 mV, held by the 1 uF, so no output row saw it; the small time steps it forced made the runs slow.

## Cause

A hand deck with all enables static showed no oscillation, but only because the run took 100 ns steps, which damp an 8.5 MHz swing numerically; the sequencer's clock edges in the sequenced run forced short steps. With the step held to 2 ns, the static deck, started from its operating point and kicked with a 10 uA, 20 ns pulse into the gate, grew into the same 61 mV oscillation within 3 us.

The nodes were then held at their operating-point voltages one group at a time (a scratch deck, not the product). With every share of the adaptive block and the bias floors held, the amplifier went quiet, but the bias block still oscillated: its start-up node SU swung 217 mV around 0.80 V. The start-up pull-down XMSN (2/4 um) carried no more than the weak pull-up XMSP, so SU sat in the threshold region of the kick device XMSU. XMSU then stayed partly on, added current to the core diode, and closed a fast loop SU, X, ND, SU through the high-impedance SU node, which rang the whole bias tree (ICEIL, the tail and sink shares and the buffer pull-up) and, through the tail, the amplifier.

## Fix

XMSN is now 4/1 um, about 8 uA once the core runs, so SU sits near 0 V and XMSU is off. With that change the kicked deck rings down within 1 us at tt (0.1, 10 and 20 mA), at slow_cold and fast_hot, and at ss, -40 C with VIN at 3.6 V and ff, 105 C with VIN at 2.7 V; SU stays below 20 mV in all of them. The output at tt, 10 mA moved by 0.1 mV, the current the kick device had been adding to the core.

Smaller measures were tried on the same kicked deck before the cause was found and are not in the design: a 2 pF bypass on ICEIL, extra compensated capacitance on the divider and a filtered buffer share each lowered the swing but left it running.
