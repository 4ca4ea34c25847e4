# Run time with the drawn blocks extracted

The clean-clone CI run of 3041276 took 5239 s against the 30 minutes that CI aims at. Its spec check of signoff/lirreg.toml alone took 3477 s, and the wake-up at slow_cold into 0.1 mA had not finished after 30 minutes (row wake_light_peak, in signoff/pending). Single wake-up runs took 10 to 17 minutes at tt in `signoff sim signoff/lirreg.toml wakeup --corner tt`.

## Cause

Magic extracts every unit finger of the drawn blocks as its own device, and the blocks were drawn in 1 um and 2 um unit fingers for their ratios. The extracted regulator holds about 520 kit devices (235 in the adaptive mirror, 106 in the amplifier). A wake-up run steps through the sequencer's 1 MHz clock for 440 us, about 24,000 time points, and each point now costs two to three times what it did on the schematic. The KLU solver saved about 8 % on a trim run, so the cost is in the device models, not the matrix.

## Fix

The buffer and the adaptive mirror are written in their schematics as one multi-finger instance a device. For signoff/lirreg.toml their extracted netlists are now merged back the same way: `make layout` extracts each with `signoff extract` on its own analog configuration, and scripts/merge_parallel.tcl writes each set of parallel unit fingers as one device with m equal to the count and the mean junction areas. The sign-off command checks the merged netlist against the schematic. The kit scales threshold and mobility mismatch with the square root of m times the area, so a merged device draws the spread of its fingers together, as the schematic's multi-finger instance does. Width and length mismatch (3 nm) are drawn once for the merged device, as for the schematic's. The error amplifier keeps Magic's netlist finger by finger, because its schematic writes its pair, sinks, cascodes and load one finger per instance for mismatch.

The adaptive mirror fell from 235 devices to 33 and the buffer from 32 to 7. On copies of the run folders of that CI run, a step run at tt took 33 s against 84 s, and a wake-up run at tt 159 s against 400 s, with the same figures to the last printed digit.

With the merge, and with the wake-up runs ending 58 us after ready, the regulate bench taking its light load first (485 us in place of 1.1 ms) and the trim fixture ending at 240 us, the whole `signoff run signoff/lirreg.toml` of run F (commit ad6c74d) took 26 min 3 s on 8 cores, of which the spec check took 1256 s and the planted fault 306 s. The clean-clone `.ci/run` of commit 0053e21, with an empty HOME, took 1510 s and exited 0, with signoff/lirreg.toml ending SIGNOFF OPEN (spec check 1152 s, fault 295 s) and the three analog configurations SIGNOFF PASS.
