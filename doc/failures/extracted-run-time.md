# Run time with the drawn blocks extracted

The clean-clone CI run of 3041276 took 5239 s against the 30 minutes that issue 6 allows. Its spec check of signoff/lirreg.toml alone took 3477 s, and the wake-up at slow_cold into 0.1 mA had not finished after 30 minutes (row wake_light_peak, in signoff/pending). Single wake-up runs took 10 to 17 minutes at tt in `signoff sim signoff/lirreg.toml wakeup --corner tt`.

## Cause

Magic extracts every unit finger of the drawn blocks as its own device, and the blocks were drawn in 1 um and 2 um unit fingers for their ratios. The extracted regulator holds about 520 kit devices (235 in the adaptive mirror, 106 in the amplifier). A wake-up run steps through the sequencer's 1 MHz clock for 440 us, about 24,000 time points, and each point now costs two to three times what it did on the schematic. The KLU solver saved about 8 % on a trim run, so the cost is in the device models, not the matrix.

## Fix

Not made yet. Candidates are fewer and wider unit fingers in the adaptive mirror, where the ratios allow it, and a wake-up bench that shares its runs between rows. Neither may ease a row or cut a locked sample count.
