# Two misses at the crossings

`make crossings` on commit 9f77eea (record in doc/crossings.md) ran the shortest bench of each block at four crossings of the ranges. Two cases did not pass.

## Folding cascode Vds at ss, -40 C, 2.7 V, passives bcs

The smaller folding cascode Vds at 20 mA was 0.199 V against the own row's 0.2 V, where the CI corner slow_cold (passives typical) gives 0.238 V.

Cause: the bias core's current is set by an rppd resistor, which is lowest at bcs, so every bias current, the folding sinks' among them, is highest there. The wide-swing cascode bias sets VCN from one sink finger into a long diode, so the sinks' Vds track the current, but at the highest sink current and the lowest VIN the margin is gone.

Fix: not made in this release. The cascode bias diode XMCB (0.5 um by 4.5 um) can be made a little longer to lift VCN by some tens of mV, which needs the drawn amplifier and the headroom and loop rows re-run. The case stands in signoff/pending.

## Loop operating point at ss, -40 C, 3.6 V, 20 mA

The loop bench's transient operating point stopped with "timestep too small", with NaN node voltages, at 20 mA only. The same bench at 0.1 and 1 mA there, the headroom bench at 20 mA there, and the loop bench at slow_cold (2.7 V) in CI all converge.

Cause: not found. A gmin of 100 pS, which let the trim runs through the clamp release, did not help here.

Fix: none yet; the case stands in signoff/pending. A wake-up or step run at that crossing would show whether the circuit regulates there, which an operating point alone cannot.
