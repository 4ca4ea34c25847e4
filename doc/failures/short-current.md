# Short-circuit current above 50 mA

In the sign-off run at 07:33 (schematic) the VIN current into a shorted output (row short_current, at most 50 mA) was 56.8 mA at tt, 43.3 mA at slow_cold and 62.4 mA at fast_hot, against a limit set near 36 mA.

## Cause

The limit is a floor under the amplifier output, set by a replica stack whose top device is one pass finger run as a diode. The replica therefore sits at VDS = Vsg, about 1 V, while a shorted pass device sees all of VIN. At L = 0.5 um, channel-length modulation over that difference in VDS raised the pass current by 40 to 70% over the replica's scaled current, most at fast_hot with 3.6 V.

## Fix

Fold-back in lirreg_adaptive: 2 of the 7.2 uA in the replica flow through a cascode switch XMFS whose gate is on VOUT. Below about 0.6 V at the output the share drops, the replica runs at 5.2 uA and the limit falls to about 0.72 of its value; from about 0.8 V on the limit is whole, so a 20 mA wake-up still charges the output. The sink in lirreg_bias went from 9.2 to 7.2 uA so that the total is unchanged.

With the fold-back, `signoff sim signoff/lirreg.toml short --corner C` gave 32.5 mA at tt, 28.1 mA at slow_cold and 37.5 mA at fast_hot into 0.1 ohm, with a ripple of at most 10 uA. A ramp of the output from 0 to 1 V at tt (scratch deck) showed the limit at 31.6 mA up to 0.5 V, 40.4 mA at 0.7 V and 43.4 mA at 0.8 V. The slope reaches 66 mS, so a 15 ohm load has two stable points at tt; the short bench now wakes into the load from the off state instead of solving an operating point with everything enabled, which ngspice could not do, and finds the lower one (31.7 mA). Waking into 20 mA at slow_cold, ready still came 128 us after the output settled.

## Above 50 mA over mismatch

With the buffer and adaptive mirror simulated merged (run F, commit ad6c74d, and the clean-clone CI runs after it), the row short_current_mismatch gave 43.4 to 50.3 mA into 15 Ohm over 10 samples at fast_hot, with sample 7 0.26 mA over the 50 mA row. Nominal runs at every corner and load stay within 26.9 to 47.8 mA.

Cause as first read: the limit is the replica's scaled current, and the replica stack (a 1 um pass finger, a follower finger and the stack in the adaptive mirror) is small, so its mismatch would spread the limit by about plus or minus 7 % at fast_hot, where the nominal limit into 15 Ohm is highest.

First attempt, a replica of twice the size at the same current density (XMR1 and XMR2 at two fingers, 14.4 uA from the bias and 4 uA through the fold-back), in `signoff sim signoff/lirreg.toml short --corner fast_hot --at rshort=15 --samples 10 --schematic` on a work tree of 423be48: 55.2 mA nominal and 49.5 to 56.7 mA over the samples, a spread (sigma 2.15 mA) no smaller than before (2.27 mA). The replica's own mismatch is not what spreads the current.

Cause: at 15 Ohm the output sits near 0.7 V, inside the fold-back, where the limit rose with VOUT about as steeply as the 15 Ohm load line (66 mS against 67 mS, see above). Where the two slopes nearly meet, a small shift of the fold-back switch's threshold moves the operating point a long way along the load line.

Fix: the fold-back switch XMFS is 2 um long instead of 0.5 um, so the share comes back over a wider range of VOUT and the limit's slope stays well under the load line's. The drawn adaptive mirror places it in its row with room for its length (layout/lirreg_adaptive.tcl), and `signoff run signoff/lirreg_adaptive.toml` passes. Into 15 Ohm at fast_hot the current is 39.4 mA nominal and 35.9 to 40.2 mA over the 10 samples, extracted, and into 25 Ohm, now the highest load, 41.5 mA and 39.7 to 42.6 mA; the mismatch row runs at both loads. The fold-back releases later in a wake-up: into 20 mA at slow_cold the output came within 2 % after 186.9 us (179.8 us before) and ready followed 95.7 us after it; into 10 mA 119.0 us (117.0 us before). These are single-corner runs on the schematic of the same work tree; the whole sign-off run on the commit is in the design review.
