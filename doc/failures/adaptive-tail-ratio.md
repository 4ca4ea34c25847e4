# Adaptive tail ratio below its finger count

The adaptive block bench (benches/adaptive.sp, row tail_ratio of signoff/lirreg_adaptive.toml, block drawn and extracted) measured the tail share at 1.86 times the sense current at tt, where the finger count of XMAT against the sense diode XMAD (25 to 10 unit fingers) gives 2.5.

## Cause

Each adaptive output is a mirror with a ceiling device stacked on it, whose gate sits on the 1 uA ceiling diode. Below its ceiling the stacked device is wide for its current, so its source, and with it the mirror device's drain, sits only about 75 mV above VSS. The mirror device runs in the linear region and copies less than its finger count, while the sense diode sits at its full Vgs.

## Fix, or the reason for none

None in this release. The loop, step and headroom rows were sized and met with the ratio as it is, so a change to the ratio is a change to the loop's gain and pole against load and would need the whole loop re-run at every corner. The row tail_ratio holds the drawn block between 1.55 and 1.95 at its three corners, so a slip in the finger count or in the ceiling stack moves a figure. A later release can give the stacked devices a bias of their own (a wide-swing stack, as the amplifier's cascodes now have) and re-size the finger counts for the loop.
