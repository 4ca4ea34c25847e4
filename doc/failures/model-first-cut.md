# Model's first cut: NaN at the operating point, a card read at the wrong temperature, and the supply

Three faults of model/lirreg.va were met outside the load step (design failure note Model's load step) while it was built, each in a plain ngspice deck with the model alone.

## NaN at the first operating point

The first compiled model gave NaN on VOUT and on VIN's current at the operating point of a deck with every enable low, and every stepping method failed. A $strobe of the internal nodes showed the power-good node going to NaN on the second iteration. Its threshold function was 0.5 (1 + tanh(u)) with u near -480, and the derivative that OpenVAF forms for tanh overflows far from zero. Every tanh in the model now takes an argument clipped to +-20 (smooth_step), and the operating point solves.

## A card read at the simulator's temperature

The pass law uses the thermal voltage. A deck of the model's own output impedance that did not include the corner's header ran at 27 C with the slow_cold card, fitted at -40 C, so the pass law was evaluated 67 C away from its fit and the comparison with the transistors meant nothing. The card now carries fit_temp, the model takes its thermal voltage from it, and the simulator's temperature no longer reaches the model.

## Supply rejection

With the amplifier's drive referred to VSS, all of VIN's ripple reached the pass device's Vsg, and the first `make model-records` read 16 to 31 dB of rejection at 20 mA below 10 kHz, against 48.6 to 60.3 dB on the transistors. Referring the drive wholly to VIN and the gate capacitance to VIN gave 60 to 69 dB at 10 kHz and 62 to 69 dB at 100 kHz, too good. The drive now follows a share of VIN that the model bench fits to the transistors' rejection at 100 kHz and 20 mA, and the gate capacitance returns to VIN. In run T the model read 49.8 to 53.0 dB at 100 kHz against 36.0 to 41.4 dB: the bisection ends at its bound at slow_cold, so even with no share the model is 12 to 14 dB optimistic there, which the datasheet states (section 7). Its rejection below 10 kHz in the records, 48.5 to 53.0 dB at 20 mA, is within the transistors' range.
