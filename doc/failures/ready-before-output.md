# Ready before the output settled

Ready rose 256 clocks after GATE_EN, a count that cannot see the output. With VIN arriving 200 us after the enable it rose 24.7 us before the output was within 2 % of its final value at slow_cold, 10 mA, and 92.1 us before it at 20 mA. On a slow VIN ramp or through a dip of VIN it would have been high with the output far from 1.2 V, and gating the count by bias good would not help, because bias good is true from about 1 V of VIN and stays true through a dip.

## Fix

- lirreg_pgood compares a divider tap with VREF. It rises at 96 % of the output's target and falls at 93 %, because the tap moves up the divider once the output is good. Its output PGOOD, on VDDD, needs both the comparator and bias good, and every current that can make it good comes from the running core, so a collapsed bias or a VIN below the comparator's own headroom reads not good.
- The sequencer takes PGOOD as power_good through two flops. Ready rises once power_good has held for 32 clocks after GATE_EN, and the count restarts whenever power_good falls. Ready falls by the second clock edge after power_good falls, because the ready flop itself is the second stage of the synchroniser on that path. GATE_EN stays high, so the regulator keeps running.

The wake-up bench's VIN-late run now ends at 480 us, past ready and its final window. With the comparator in, a wake-up at slow_cold, 20 mA with VIN 200 us late gave ready 32.5 us after the output settled, a 1 ms VIN ramp at slow_cold gave ready at VIN = 2.277 V, 31.2 us after the output settled, and a dip of VIN to 1.5 V for 50 us at 10 mA took the output to 0.829 V at tt and 1.037 V at fast_hot, with ready falling 1.20 and 1.94 us after power good and rising again 33.2 and 33.3 us after the output settled (`signoff sim signoff/lirreg.toml wakeup --corner C --at ...` on the work tree before commit 624f676).
