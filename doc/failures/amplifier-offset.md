# Untrimmed spread from the amplifier's mirror load

The first trim run at tt with 20 mismatch samples (`signoff sim signoff/lirreg.toml trim --corner tt`) gave an untrimmed output from 1.165 to 1.230 V with a sigma of 16 mV, against about 4.5 mV in the budget. The trim codes reached both ends of the range, and the trimmed output only just held the window at tt (1.1863 to 1.2133 V).

## Cause

The spread was traced by re-running the untrimmed operating point of the same 20 seeds with the mismatch of one group of devices switched off (mm_ok=0) at a time. The output sigma went from 13.5 mV with every device drawn to 7.0 mV with the mirror load XML1/XML2 fixed, to 12.0 mV with the folding sinks fixed and to 3.8 mV with the whole amplifier fixed. The input pair made no visible difference. Quadrupling the area of the folding sinks did not change the spread.

The kit draws the length mismatch of an sg13_hv device once per instance, as an absolute 3 nm that is not scaled by area. At L = 0.5 um, which the mirror load keeps on purpose so that its output resistance sets the gain, this is a 0.6% length error on a short-channel device. It does not shrink with width, so a 4-finger instance carried the whole error, and the load's transconductance, about four times the input pair's at 10 mA, carried it to the input. Because that ratio changes with the adaptive current, the offset also moves with load, which a trim at 10 mA cannot remove.

## Fix

Each side of the mirror load is now four single-finger instances of the same size, so that the length error of each finger is drawn apart and averages as it does in a drawn device. The same 20 seeds then gave 10.6 mV of sigma. A longer mirror load would lower it further but raises the amplifier's gain and lowers f_a, so it waits for the loop to be re-sized. The remaining spread and its effect on the trimmed output are listed in the pending list where a corner misses the window.
