# Bias good true before the core ran, with VIN late

With VIN arriving 200 us after the enable (wake-up bench at slow_cold, 10 mA, VIN at 220 us), bias good followed VIN from its first volt. The clamp release was above half of VIN from 223.8 us and bias good from 225.0 us, while the core's NMOS diode node passed 0.3 V only at 227.9 us.

## Cause

The flag's delay node BGN is discharged by the running core and preset high by XMGH while BON is low, so a discharged BGN means good. Its 1 pF delay capacitor returned to VSS. With the enables already high when VIN arrived, BON rose with VIN, XMGH never conducted, and the capacitor held BGN at 0 V.

## Fix

The delay capacitor XCBG now returns to VIN. BGN rides up with VIN on any ramp, so it reads not good until the core's current discharges it, at every order of VIN and the enables. Its dynamics are otherwise unchanged, because VIN is as quiet an AC ground as VSS, and the flag's inverter, whose source is at VIN, sees the same voltage through a dip of VIN.

A first attempt replaced the flag by a node that only a copy of the core's current charged, reset by BOFF. It met the bias-good rows, but in the CI run of commit 9578d20 (run N) one trim run at slow_cold stopped with "timestep too small ... trouble with node vin" at its trip point, 4.7 us after BIAS_EN, as the old flag's snap once had (doc/failures/bias-good-edge.md), and its diodes, idle while off, needed pull-ups before the operating point with the enables low held at slow_cold. The present flag has passed every trim run since runs K and M, so it was kept with the one capacitor moved.

The row bias_good_order now runs with VIN present and with VIN arriving 20 us after BIAS_EN. In `signoff sim signoff/lirreg.toml bias --corner C` on the work tree with the capacitor at VIN, bias good came 5.0 to 9.4 us after the tail floor settled within 5 % over the three corners and both orders. With the capacitor back at VSS, the same bench at slow_cold with VIN late gave 0.23 us, so this bench, which holds only the bias block and the switches, shows the flag closer to the edge but not yet early. The wake-up with VIN late (make open-loop) holds ready against the output.
