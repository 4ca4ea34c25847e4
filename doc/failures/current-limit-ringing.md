# Current limit ringing in a short

The first current limit compared I_sense/10 with a 3.6 uA reference on a high-impedance node with 2 pF and lifted AO through a PMOS. In the short bench at fast_hot the VIN current swung between 8.6 and 104 mA (45.6 mA average).

## Cause

The limit loop runs from the sense device through the comparison node, AO, the buffer and the pass gate. Its gain was near 3e4 and the AO pole sits near 0.5 MHz, so the 2 pF pole could not dominate. A capacitor large enough to do it would be several nF.

## Fix

The limit no longer uses the sense current. A replica stack (one 1 um pass finger at 6.3 uA, a buffer-follower replica and an NMOS level shift) sets the lowest AO that keeps the pass Vsg at the limit, and an NMOS follower holds AO there. The follower has no loop of its own. The short bench then showed 36.8 mA at slow_cold and 52.9 mA at fast_hot with no ripple. The spread over corners comes from the replica's narrow finger and the buffer replica, and it leaves the fast_hot short above 50 mA.
