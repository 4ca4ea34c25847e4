# Ready before the output settled

Ready rose 256 clocks after GATE_EN, a count that cannot see the output. With VIN arriving 200 us after the enable it rose 24.7 us before the output was within 2 % of its final value at slow_cold, 10 mA, and 92.1 us before it at 20 mA. On a slow VIN ramp or through a dip of VIN it would have been high with the output far from 1.2 V, and gating the count by bias good would not help, because bias good is true from about 1 V of VIN and stays true through a dip.

## Fix

- lirreg_pgood compares a divider tap with VREF. It rises at 96 % of the output's target and falls at 93 %, because the tap moves up the divider once the output is good. Its output PGOOD, on VDDD, needs both the comparator and bias good, and every current that can make it good comes from the running core, so a collapsed bias or a VIN below the comparator's own headroom reads not good.
- The sequencer takes PGOOD as power_good through two flops. Ready rises once power_good has held for 32 clocks after GATE_EN, and the count restarts whenever power_good falls. Ready falls by the second clock edge after power_good falls, because the ready flop itself is the second stage of the synchroniser on that path. GATE_EN stays high, so the regulator keeps running.

The wake-up bench's VIN-late run now ends at 480 us, past ready and its final window. In the CI run of 134194c (run Q) every wake-up run, at 0.1, 10 and 20 mA and with VIN 200 us late at 10 mA, gave ready 31.8 to 34.0 us after the output settled within 2 %. The longer cases (VIN late at 20 mA, a dip of VIN to 1.5 V for 50 us at 10 mA, and a 1 ms VIN ramp) run at every corner in `make open-loop`, whose record is doc/open_loop.md.
