# Long fold-back switch shorted to its neighbour in the drawn mirror

When the fold-back switch XMFS in lirreg_adaptive went from 0.5 to 2 um long, `make layout` stopped at `signoff extract signoff/lirreg_adaptive.toml lirreg_adaptive` with "the layout does not match the schematic: the ports VOUT and AOFF are shorted".

## Cause

layout/lirreg_adaptive.tcl placed every finger of a row at a fixed pitch of 2.2 um. A single-finger device 2 um long is wider than that pitch, so its gate overlapped the gate of the next device in the row, the disable switch XMXS, whose gate is AOFF.

## Fix

Each finger now advances the row by the pitch or by its own width plus 0.8 um, whichever is more, so the matched rows keep their 2.2 um pitch and only the switch row grows. The block then extracted, and `signoff run signoff/lirreg_adaptive.toml` ended SIGNOFF PASS.
