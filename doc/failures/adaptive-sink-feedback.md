# Sink share as positive feedback through the mirror

With more adaptive current in the folding sinks than half the tail's share, the branch currents rise with load. A run without the tail share showed the forward gain from VFB to AO inverted below 10 kHz (71 dB at -164 deg), and with both shares filtered the Middlebrook loop at 1 mA, tt, had T = -3600 at 10 Hz, so the loop latched.

## Cause

The mirror load has L = 0.5 um on purpose, and its reference drain (D1) sat 0.26 V below AO. The mirror ratio was therefore below one, and a common rise in both branch currents pulled AO down, which moved the pass gate the way that raised the sense current again.

## Fix

The mirror devices were widened to 40 um (four fingers), so they run near the pass device's current density and Vsg, and the replica follower was sized to an eighth of the buffer follower and fed from the buffer's own pull-up mirror. D1 now tracks AO over load and the ratio stays at one. T at 10 Hz is positive at every load and corner that was run. The planted fault that removes the tail share brings the latch back and fails the phase-margin row.
