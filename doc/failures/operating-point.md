# Operating point of the whole regulator

AC benches (loop, supply rejection) failed to find an operating point at 10 and 20 mA. Gmin and source stepping failed, and the transient fallback stopped with "timestep too small". One run converged to a state with the output at -3 V.

## Cause

The regulator holds several regenerative structures (bias start-up, level-shifter latches, the current limit). Source stepping ramps an ideal current-source load with everything else, and the stepping passes through states where the load pulls the output below ground.

## Fix

The AC benches load the output with a resistor of 1.2 V over the load current, and they take the operating point from ngspice's transient fallback directly, with Gear integration, a 50 us supply ramp, 50 ns steps and 300 us of settling (optran 0 0 0 50n 300u 50u). reset clears that setting, so the loop bench sets it again before its second injection.
