# Trim step and the 7 to 8 carry

The review of the first cut (finding C9) read the trim step at 3.45 to 3.5 mV a code where the datasheet stated 4.5 mV, and a step of 6.0 mV at the carry from code 7 to code 8, so a trim aimed at mid-code could leave 3 mV.

## Cause

The four segments were drawn 8:4:2:1 in length, but each closed switch adds its own on-resistance to the segment it shorts. At a carry one switch opens and three close, so the switch resistance traded there does not follow the binary weights, and the largest carry gained the most.

## Fix

The upper three segments are shortened from the binary lengths (XR3 8.39 um, XR2 4.18 um, XR1 2 um wide and 4.47 um long, against the 1-LSB XR0 4 um by 4.7 um) so that the resistance traded at each carry, switches included, matches the code weight. The trim_steps bench (benches/trim_steps.sp) prints the step of every code from the divider's ratio with the amplifier's input device as its load; the own row trim_step holds every step between 2 and 6 mV at every corner, and the datasheet states the measured range. The trim routine aims at 1.2 V (finding C11) now that the step is even.
