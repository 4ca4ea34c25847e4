# Untrimmed spread from the amplifier's mirror load

The first trim run at tt with 20 mismatch samples (`signoff sim signoff/lirreg.toml trim --corner tt`) gave an untrimmed output from 1.165 to 1.230 V with a sigma of 16 mV, against about 4.5 mV in the budget. The trim codes reached both ends of the range, and the trimmed output only just held the window at tt (1.1863 to 1.2133 V).

## Cause

The spread was traced by re-running the untrimmed operating point of the same 20 seeds with the mismatch of one group of devices switched off (mm_ok=0) at a time. The output sigma went from 13.5 mV with every device drawn to 7.0 mV with the mirror load XML1/XML2 fixed, to 12.0 mV with the folding sinks fixed and to 3.8 mV with the whole amplifier fixed. The input pair made no visible difference. Quadrupling the area of the folding sinks did not change the spread.

The kit draws the length mismatch of an sg13_hv device once per instance, as an absolute 3 nm that is not scaled by area. At L = 0.5 um, which the mirror load keeps on purpose so that its output resistance sets the gain, this is a 0.6% length error on a short-channel device. It does not shrink with width, so a 4-finger instance carried the whole error, and the load's transconductance, about four times the input pair's at 10 mA, carried it to the input. Because that ratio changes with the adaptive current, the offset also moves with load, which a trim at 10 mA cannot remove.

## Fix

Three changes, each run on the same 20 seeds with the untrimmed operating point at tt:

- Each side of the mirror load is four single-finger instances of w = 10 um, L = 0.5 um, so that the length error of each finger is drawn apart and averages as it does in a drawn device. Sigma went to 10.6 mV.
- The input pair went from 20 to 80 um (L = 1 um, 8 fingers), which raises its transconductance against the load's.
- The folding sinks went to L = 4 um (32 um wide, 16 fingers), so that their length error is a small share of the length.

With all three the sigma was 6.45 mV. In the whole sign-off run at 07:33 (schematic, 20 samples a corner) the untrimmed output ranged from 1.1849 to 1.2156 V and the trimmed output from 1.191 to 1.202 V, inside the window at every corner.
