# Model's load step: which adaptive current each amplifier figure follows

The model bench (scripts/model_bench.tcl) fits model/lirreg.va from block runs at one corner and compares its 0.2 to 20 mA load step with the transistors' (row model_agreement, at most 15 %). The forward path from VOUT to the pass gate is measured with the loop closed, at 0.2, 1, 5 and 20 mA, and gives a fast gain, two poles and a DC gain at each load. At equilibrium the filtered and unfiltered sense currents are equal, so these runs cannot say which of the two each figure follows. That choice decided the step. Every attempt below was run at tt by `signoff sim signoff/lirreg.toml model --corner tt` (attempts 6 and 7 by the same script on that run's saved transistor logs) on the work tree between ac7b165 and the model's last commit, against the transistors' 11.34 mV.

| Attempt | Model | Undershoot | Error | What the waveform showed |
|---|---|---|---|---|
| 1 | gain, pole and offset on the filtered current, limit as a ceiling on the pass current | 9.87 mV | 12.9 % | output back at 1.19997 V 1 us after the edge, then a second dip: the loop rang. Overshoot 16.5 mV against 7.0 mV |
| 2 | gain, pole and offset on the unfiltered current, a slow offset term from the DC and fast gains | 7.15 mV | 37.0 % | recovered within 1 us, the transistors in about 40 us |
| 3 | as 2, with the limit as an exponential clamp under the drive, fitted from the gain's fall at 20 mA | 7.19 mV | 36.6 % | as 2 |
| 4 | as 3, the largest drive current set by the filtered current, from a slew run at 0.2 mA | 8.41 mV | 25.8 % | as 2, slower |
| 5 | as 4, the pair's gm on the filtered current, the output conductance and the offset on the unfiltered one | 10.95 mV | 3.4 % | the transistors' waveform within about 0.5 mV |
| 6 | as 5, with the offset's slow part from the DC and fast gains and the share filter corrected for the slow loop | 10.76 mV | 5.1 % | step as 5, but the output impedance at 5 mA, slow_cold, 6.3 dB above the transistors' near the crossover |
| 7 | gain, pole, offset and largest current all on the filtered current, only the follower on the unfiltered one | 10.73 mV | 5.4 % | step as 5, output impedance within 1.9 dB above 3 kHz at every load and corner |

## Cause

The transistor step, with the gate and the amplifier output probed, showed what the attempts missed. After the edge the amplifier output fell 0.52 V in 1.1 us, a linear response of a pair still biased at the light load's tail (the tail and sinks follow the filtered share, 39 us at tt). It then stopped 6 mV below its settled level at 20 mA and stayed there for 4 us, held by the current limit's follower clamp (XMLO in lirreg_adaptive), while the pass delivered about 20.3 mA and the output recovered at 0.3 mV/us. The clamp already conducts at full load in regulation, which is also why the forward gain falls from 43 dB at 5 mA to 30 dB at 20 mA. The amplifier's output conductance follows the buffer's unfiltered pull-up, because its load gate MG is set by the replica on that pull-up.

## Fix

Attempts 5 and 6 matched the step but not the loop. Their offset and output conductance followed the unfiltered current, and their fitted gain was the one measured with every inner loop closed, so the model closed a fast inner loop of its own a second time: at 5 mA, slow_cold, its forward gain from VOUT to the gate was 157 against the transistors' 78, and `make model-records` read 26 deg of phase margin against 51.6 deg on the transistors. The model bench now also compares the model's output impedance with the transistors' at the four loads, and prints the largest difference below and above 3 kHz.

In the model every amplifier figure (gain, pole, offset, largest current) follows the filtered current, and only the follower's pole follows the unfiltered one, so the model adds no fast loop to the measured forward path. The limit is the exponential clamp under the drive, fitted at 20 mA, its fold-back read from a transient ramp of a held output (a DC sweep landed on the bias's off state at fast_hot). The share filter's time constant is the doublet's corner times the fast over the DC gain, because the slow loop it closes moves the doublet down (37.1 us at slow_cold, against 37.2 us for v(sf)/v(sense) in the loop bench). The model's operating points come from a transient ramp, because a plain operating point of the model also found a second state at some loads. The drive follows a fitted share of VIN, and the gate's capacitance returns to VIN.

Two runs of the fit at the other corners failed first. At slow_cold a fold-back read by a midpoint put the release at VOUT = 1.5 V, so the floor stood 6 mV high at full load (21.5 %), and it is now read where the gate comes within a tenth of its shift. A 100 us operating-point ramp left the 20 mA point at slow_cold in the limit (VOUT 1.03 V), so the bench keeps the loop bench's 200 us ramp and stops when any point is out of regulation.
