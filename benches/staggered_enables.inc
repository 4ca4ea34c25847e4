* ------------------------------------------------------------------------------
* staggered_enables.inc  --  enables rising in the sequencer's order through 1 k
* ------------------------------------------------------------------------------

* Bias at 10 us, amplifier 16 clocks of 1 MHz later, gate 8 after that, so a
* run starts from the off state. With all three rising together some mismatch
* seeds stopped at the clamp release (doc/failures/bias-good-edge.md).
Venb     enbs   0      PWL(0 0 10u 0 10.01u {en_level})
Vena     enas   0      PWL(0 0 26u 0 26.01u {en_level})
Veng     engs   0      PWL(0 0 34u 0 34.01u {en_level})
Renb     enbs   bias_en  1k
Rena     enas   amp_en   1k
Reng     engs   gate_en  1k
