# Power-good comparator, first cut

The first cut of lirreg_pgood was run in its own bench (`signoff sim signoff/lirreg.toml pgood --corner C`), which forces the output through the thresholds at 0.625 mV/us.

## Crossbar current

The good node N2 swings only to about 1.5 V (0.5 uA into the 3 M fail-safe resistor), and an ordinary inverter after it kept its PMOS on while good. The comparator drew 3.44 uA from VIN at tt against the 1.5 uA intended. The inverter's PMOS is now an always-on pull-up, which needs no bias and holds GB high (not good) with the core off, and the bias branches were halved to 0.25 uA.

## Delay read as hysteresis

With the mirror and XN5 at 2 / 8 um, the rising threshold read 96.6 % and the falling one 92.6 %, each about 0.5 % outside its design value. Near the trip point a few nA of differential current charged the 40 fF of the first stage's output, so the comparator tripped about 10 us late on the slow ramp. XN5 is now 0.5 / 2 um, which the first stage's gain makes free of offset, and the rise read 96.1 % and the fall 92.8 %.

## Offset

With a 4 / 4 um input pair and a 1 / 4 um mirror, ten mismatch samples at slow_cold put the rising threshold between 94.77 and 97.16 %, too close to the 94 % bound. An 8 / 4 um pair and a 2 / 8 um mirror gave 95.65 to 96.77 %.

## Bench start

With the output forced to 1.0 V from the start and the discharge on, the operating point at slow_cold failed (gmin and source stepping). The forced output now starts at 0 V and ramps to 1.0 V once the bias runs. With GATE_EN raised to turn the discharge off, one sample stopped at the clamp release, where the pass gate and the amplifier output had no driver in this bench, so GATE_EN stays low and the forcing source carries the discharge's 1 mA.

## Operating points lost in the CI run

In the CI run of commit 9578d20 (run N) the transient operating point (optran) failed with NaN node voltages in all five loop runs at tt, in the supply-rejection run at fast_hot and in the planted fault's loop run at tt, 20 mA. Each deck, rerun by hand with one thread, failed the same way, while with ngspice's default threads single changes anywhere flipped the outcome, which is why the first hand runs pointed at several innocent devices. With one thread, the supply-rejection deck at fast_hot passed with the comparator removed, and passed with the comparator in once its always-on pull-up was one 0.3 / 40 um device instead of two in series. The fail-safe resistor was also made 1 um wide (2000 um long, the same 3 MOhm), as every other rhigh in the macro, but that change alone left the supply-rejection run at fast_hot failing under the sign-off command. The single pull-up draws up to about 0.6 uA at fast_hot.

## Nodes without capacitance

The next CI run, of commit c182ce1 (run O), kept every operating point, but two trim runs (tt sample 6 and slow_cold sample 4) stopped with "timestep too small ... trouble with node vin" at the bias-good snap, 7.5 and 8.5 us after BIAS_EN, and the comparator's own bench at tt stopped the same way at its rising trip. The schematic has no diffusion areas, so the comparator's inner nodes had next to no capacitance, and NS, between the two devices of the shift-down stack, jumped as bias good or the comparator switched. Rerun by hand with one thread, each of the three decks failed as in CI and finished with 2 fF of estimated wiring on NS (the trim decks) or on every inner node of the comparator (its bench). The comparator now carries 2 fF on each inner node, as the release nand of the switches does.

## Supply rejection and phase margin

Run O also showed the comparator's cost to the loop. Supply rejection at 100 kHz and 20 mA fell from 36.15 to 32.83 dB at slow_cold, and the phase margin at slow_cold from 55.47 to 54.21 deg at 1 mA and from 51.41 to 49.41 deg at 5 mA. With the comparator's input taken off the tap the rejection returned to 35.92 dB, so VIN reached the tap through the input pair, whose wells were on VIN. The wells now sit on the pair's tail, which gave 35.87 dB. The margin was lost to the comparator's input capacitance on the tap, which unbalances the divider's compensation, so the feed-forward capacitor XCF grew from 13 to 15 um square: 52.0 deg at 5 mA and 55.6 deg at 1 mA at slow_cold, and 35.95 dB at 100 kHz (`signoff sim signoff/lirreg.toml loop|psrr --corner slow_cold` on copies of the work tree).
