# Bias good true before the core ran, with VIN late

With VIN arriving 200 us after the enable (wake-up bench at slow_cold, 10 mA, VIN at 220 us), bias good followed VIN from its first volt. The clamp release was above half of VIN from 223.8 us and bias good from 225.0 us, while the core's NMOS diode node passed 0.3 V only at 227.9 us.

## Cause

The flag's delay node BGN was discharged by the running core and preset high by XMGH while BON was low, so a discharged BGN meant good. With the enables already high when VIN arrived, BON rose with VIN, XMGH never conducted, and BGN started at 0 V.

## Fix

lirreg_bias now charges a node BGC with a copy of the NMOS side's current (XMGN, XMGD, XMGC, 0.5 uA into 1 pF), so BGC rises only on current from the running core, whatever the order of VIN and the enables. XMGR holds it at 0 V while BOFF is high. Two inverters turn its ramp of about 0.5 V/us into the flag's edge.

The first cut kept the old flag's hysteresis, a PMOS from BGN back onto BGC. At its trip point one mismatch sample of the power-good bench at slow_cold stopped with "timestep too small ... trouble with node vin" at 15.27 us, as the old flag's snap had stopped trim runs (doc/failures/bias-good-edge.md). BGC only charges while enabled and holds at VIN once good, so the feedback was removed. All ten samples then finished (`signoff sim signoff/lirreg.toml pgood --corner slow_cold --samples 10`).

The row bias_good_order now runs with VIN present and with VIN arriving 20 us after BIAS_EN. In `signoff sim signoff/lirreg.toml bias --corner C` on the work tree of commit 624f676, bias good came 1.22, 1.62 and 0.76 us after the tail floor settled within 5 % with VIN late, at tt, slow_cold and fast_hot.
