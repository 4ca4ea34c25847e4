# lirreg datasheet

## 1 Description

lirreg is a linear regulator macro on IHP SG13G2 for a switchable 1.2 V microcontroller core domain. It runs from 2.7 to 3.6 V on VIN and delivers 1.2 V at 0.1 to 20 mA into an off-chip 1 uF capacitor with 20 mOhm ESR, from -40 to 105 C. The output pole is dominant. A 1:1000 sense device beside the 5 mm sg13_hv PMOS pass device feeds load-tracking bias to the folded-cascode error amplifier and to the PMOS source follower that drives the pass gate, so the amplifier and gate poles rise with the crossover as the load grows. The output is trimmed by a 4-bit code, in steps of 3.2 to 3.9 mV over the three corners (run Q, section 4). A power-good comparator watches the output, and a sequencer on the always-on VDDD supply wakes the bias, the amplifier and the pass gate in order and asserts ready once power good has held.

The error amplifier, the gate buffer and the adaptive mirror are drawn in Magic from the kit's PCells (layout/), and every figure in this datasheet comes from a simulation in which those three blocks are their extracted layouts and every other block is its schematic (transistors, kit models, estimated wire loads between blocks), in the sign-off run named with each table. Figures of the behavioural model (section 7) are marked as the model's wherever they appear.

## 2 Pins

The regulator's pins are listed in the following table.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VIN | supply | 2.7 to 3.6 V | input supply, source of the pass device |
| VSS | supply | 0 V | ground |
| VDDD | supply | 1.08 to 1.32 V | always-on logic supply of the level shifters, trim switches and discharge |
| VREF | input | 0.6 V | reference, from the microcontroller's reference through at most 1 kOhm |
| VOUT | output | 1.2 V | regulated output, 1 uF to VSS off chip |
| BIAS_EN | input | VDDD | bias core on, from the sequencer |
| AMP_EN | input | VDDD | amplifier, buffer and adaptive bias on, from the sequencer |
| GATE_EN | input | VDDD | pass-gate clamp released and discharge off, from the sequencer |
| TRIM[3:0] | input | VDDD | output trim code, static |
| PGOOD | output | VDDD | power good: high while VOUT is above its threshold, low whenever VIN, the bias or the comparator is not yet valid, and at power-down |

The sequencer (rtl/lirreg_sequencer.sv) runs on VDDD in the core's standard cells, and its pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| clk | input | 1 MHz clock |
| rst_n | input | asynchronous reset, active low |
| en | input | regulator enable, synchronised by two flops |
| power_good | input | PGOOD, synchronised by two flops |
| bias_en, amp_en, gate_en | output | enables to the regulator |
| ready | output | high once power_good has held for 32 clocks after gate_en, low within two clocks of its fall |

## 3 Operating conditions

The conditions under which the figures of section 4 hold are given in the following table.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 2.7 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Load current | 0.1 | | 20 | mA |
| Output capacitor | | 1 | | uF |
| Capacitor ESR | | 20 | | mOhm |
| Junction temperature | -40 | | 105 | C |

VIN and en may come in either order, and VIN may ramp slowly or dip. Ready follows the power-good comparator on the output (section 6.6), so it rises only once the output is within 2 % of its final value, and it falls when the output drops below the falling threshold.

Many sg13_hv gates hold the full VIN across their oxide. These devices are rated for a gate-source voltage of 3.3 V at a length of 0.5 um or more (IHP SG13G2 process specification, section 2.5), so at the top of the VIN range they see 0.3 V above their rating while the regulator is on or off, and their lifetime there must be taken from the kit's reliability rules. No node may go further than that: every group is held within 0.3 V beyond the rails it switches between (VIN or VDDD above, VSS below), below a junction's turn-on, so that no transient forward-biases a drain or adds more than 0.3 V to an oxide.

The wake-up and power-down benches record the largest voltage across each pair of terminals of every sg13_hv device, by group, and how far and for how long any node of the group goes beyond its rails. The following table gives the figures of run Q (section 4), read from its wake-up runs at 10 mA with the sequencer acting, as gate-source / gate-drain / drain-source in volts.

| Group | Devices | slow_cold, 2.7 V | tt, 3.3 V | fast_hot, 3.6 V | Largest excursion beyond the rails |
|---|---|---|---|---|---|
| pass | pass device, sense device, limit replica | 1.35 / 2.75 / 2.75 | 1.35 / 3.35 / 3.35 | 1.26 / 3.64 / 3.64 | 0.049 V below VSS on SENSE for 0.15 us (slow_cold) |
| clamps | pass-gate and amplifier-output clamps, their driver, output discharge | 2.70 / 2.70 / 2.70 | 3.30 / 3.30 / 3.30 | 3.60 / 3.60 / 3.60 | 0.032 V above VDDD on gate_inb for 0.04 ns (slow_cold) |
| release | clamp-release nand | 2.79 / 2.79 / 2.70 | 3.43 / 3.43 / 3.30 | 3.78 / 3.78 / 3.60 | 0.179 V below VSS on gate_y for 2.93 ns (fast_hot) |
| BIAS_EN shifter | latch, keeper ends, start-up capacitor, output inverters | 2.79 / 2.79 / 2.79 | 3.43 / 3.43 / 3.43 | 3.78 / 3.78 / 3.78 | 0.181 V below VSS on bias_y for 2.93 ns (fast_hot) |
| AMP_EN shifter | the same | 2.79 / 2.79 / 2.79 | 3.43 / 3.43 / 3.43 | 3.78 / 3.78 / 3.78 | 0.181 V below VSS on amp_y for 2.93 ns (fast_hot) |
| GATE_EN shifter | latch, keeper ends, start-up capacitor | 2.79 / 2.74 / 2.79 | 3.43 / 3.35 / 3.43 | 3.78 / 3.65 / 3.78 | 0.179 V below VSS on gate_y for 2.93 ns (fast_hot) |
| enables | BON, BOFF, AON, AOFF and the disables they drive | 2.71 / 2.70 / 2.70 | 3.30 / 3.31 / 3.30 | 3.60 / 3.61 / 3.60 | 0.061 V below VSS on the amplifier's cascode bias for 0.12 us (fast_hot) |
| bias good | bias-good sense, hysteresis and inverter | 2.70 / 2.72 / 2.71 | 3.30 / 3.33 / 3.31 | 3.60 / 3.63 / 3.61 | 0.029 V above VIN on the core diode for 1.65 ns (fast_hot) |
| start-up | bias start-up switch, pull-up and kick device | 2.70 / 2.70 / 2.72 | 3.30 / 3.30 / 3.33 | 3.60 / 3.60 / 3.63 | 0.029 V above VIN on the core diode for 1.65 ns (fast_hot) |
| power good | comparator, tap switches, shift-down stack, its bias sink | 2.76 / 2.76 / 2.70 | 3.36 / 3.36 / 3.30 | 3.75 / 3.75 / 3.61 | 0.155 V below VSS on the lower power-good tap for 0.64 us (fast_hot) |

The largest excursions are the level-shifter outputs, pulled below VSS for about 3 ns as the latch's other side falls. A 0.1 pF capacitor to VSS on each output holds them to 0.18 V (0.5 V before it was added). The lower power-good tap goes 0.155 V below VSS for 0.64 us at fast_hot as the amplifier is enabled, with the output still discharged. Powered down, at every corner of run Q, no node goes more than 1.5 mV beyond its rails, and the full-swing devices hold VIN across their terminals.

## 4 Electrical characteristics

The following table is signoff's spec/table.md from the sign-off run inside .ci/run on a fresh clone of commit 0b04731, started at 02:12 UTC on 2026-12-26 with an empty HOME (run T), copied without change. That run ended SIGNOFF OPEN, with every failing row in signoff/pending. Each row gives its limit, the worst value over the corners it runs at and where that value was found. The error amplifier, buffer and adaptive mirror are simulated from their extracted layouts and every other block from its schematic, which the command's status column calls "on the schematic". Every figure of run Q (commit 134194c), which other sections of this datasheet name, is the same in run T, whose circuit is the same; run T adds the model's and the logic bench's rows. doc/extracted.md sets the rows of run M (commit 9f69d57, before the power-good comparator) beside the same rows with every block as its schematic, and was not rerun.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at 0.1, 10 and 20 mA, mid trim code, typical | at least 1.185, at most 1.215 | 1.1966 | V | tt | 1.1966 | 1.2011 | met on the schematic |
| Output at 0.1, 10 and 20 mA, mid trim code | at least 1.164, at most 1.236 | 1.1959 | V | slow_cold | 1.1959 | 1.2011 | met on the schematic |
| Loop phase margin, Middlebrook break | at least 45 | 55.565 | deg | slow_cold iload=1m | 55.565 | 90.411 | met on the schematic |
| Output after trim over load, code chosen at 27 C, 3.3 V, 10 mA | at least 1.185, at most 1.215 | 1.1898 | V | slow_cold sample 20 | 1.1898 | 1.2058 | met on the schematic |
| Output before trim at 27 C, 3.3 V, 10 mA (spread, no limit) | no limit | 1.1958 | V | tt sample 1 | 1.183 | 1.2171 | measured on the schematic (stretch) |
| Undershoot, load step 0.2 to 20 mA in 1 us | at most 100 | 13.266 | mV | fast_hot | 11.335 | 13.266 | met on the schematic |
| Overshoot, load step 20 to 0.2 mA in 1 us | at most 60 | 8.198 | mV | fast_hot | 7.032 | 8.198 | met on the schematic |
| Supply rejection at 10 kHz, 20 mA | at least 40 | 48.599 | dB | slow_cold | 48.599 | 60.272 | met on the schematic |
| Quiescent current from VIN, no load | at most 60 | 47.606 | uA | tt | 47.606 | 47.606 | met on the schematic |
| Power-down current from VIN | at most 5 | 0.21488 | uA | fast_hot | 0.21488 | 0.21488 | met on the schematic |
| Enable to output within 2% of final, 10 mA, sequencer acting | at most 200 | 119.38 | us | slow_cold | 72.681 | 119.38 | met on the schematic |
| Bias generator, enable to current within 5% of final | at most 10 | 2.9486 | us | slow_cold | 1.4481 | 2.9486 | met on the schematic |
| Model undershoot against transistors, same corner | at most 15 | 7.5677 | % | slow_cold | 5.8133 | 7.5677 | met on the schematic |
| Sequencer self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer setup slack, slow and fast | at least 0 | 799 | ns | tt | 799 | 799 | met |
| Sequencer hold slack, slow and fast | at least 0 | 0.124 | ns | tt | 0.124 | 0.124 | met |
| Sequencer routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Peak current from VIN during wake-up | at most 40 | 44.223 | mA | fast_hot | 30.96 | 44.223 | missed on the schematic (stretch) |
| Supply rejection at 100 kHz, 20 mA | at least 35 | 35.947 | dB | slow_cold | 35.947 | 41.415 | met on the schematic (stretch) |
| Peak output waking into 0.1 mA | at most 1.26 | 1.205 | V | fast_hot iload=100u | 1.2027 | 1.205 | met on the schematic |
| Ready after the output settles, waking into 20 mA | at least 0 | 31.755 | us | slow_cold iload=20m | 31.755 | 33.196 | met on the schematic |
| Peak output with VIN arriving 200 us after enable | at most 1.26 | 1.1995 | V | tt vin_at=220u | 1.1993 | 1.1995 | met on the schematic |
| Pass to sense current at 5 mA, the model bench's pass-device run | at least 900, at most 1100 | 981.32 |  | tt | 981.32 | 981.32 | met on the schematic |
| Power-good rising threshold | at least 94, at most 98 | 96.128 | % | slow_cold | 96.079 | 96.128 | met on the schematic |
| Power-good rising threshold, mismatch | at least 94, at most 98 | 96.735 | % | slow_cold sample 1 | 95.594 | 96.735 | met on the schematic |
| Power-good falling threshold | at least 91, at most 95 | 92.74 | % | fast_hot | 92.74 | 92.779 | met on the schematic |
| Power-good falling threshold, mismatch | at least 91, at most 95 | 92.228 | % | slow_cold sample 2 | 92.228 | 93.279 | met on the schematic |
| Power-good comparator current from VIN, output good | at most 2 | 1.8457 | uA | fast_hot | 1.3626 | 1.8457 | met on the schematic |
| Power good low after BIAS_EN falls | at most 1 | 0.0569 | us | slow_cold | 0.0484 | 0.0569 | met on the schematic |
| VIN current into a short, 15 and 25 Ohm | at most 50 | 41.488 | mA | fast_hot rshort=25 | 26.919 | 41.488 | met on the schematic |
| VIN current into 15 and 25 Ohm, mismatch | at most 50 | 43.192 | mA | fast_hot rshort=25 sample 8 | 36.232 | 43.192 | met on the schematic |
| Current-limit ripple, output near 0 V, 0.5 V and 1 V | at most 2 | 0.08776 | mA | slow_cold rshort=25 | 0 | 0.08776 | met on the schematic |
| Level-shifter flip time, VDDD 1.08 V, VIN 2.7 and 3.6 V | at most 1 | 0.034087 | us | slow_cold vdd=2.7 | 0.0029721 | 0.034087 | met on the schematic |
| Shutdown order through d_cosim: gate, then amplifier, then bias | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Power good rising to ready, 32 clocks held after the synchroniser | at least 33, at most 34 | 33.05 | clocks | fast_hot | 33.05 | 33.052 | met on the schematic |
| Power good falling to ready falling, ready high | at most 2 | 1.9519 | clocks | slow_cold | 1.9511 | 1.9519 | met on the schematic |
| Ready a full count after power good returns during the count, gate held | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Pass device Vsg at 20 mA | at most 1.15 | 1.0584 | V | slow_cold | 1.0584 | 1.0584 | met on the schematic |
| Buffer follower Vsg at 20 mA | at most 0.9 | 0.87645 | V | slow_cold | 0.87645 | 0.87645 | met on the schematic |
| Amplifier output level at 20 mA | at least 0.4 | 0.76418 | V | slow_cold | 0.76418 | 0.76418 | met on the schematic |
| Folding cascode Vds at 20 mA, smaller of the two | at least 0.2 | 0.23848 | V | slow_cold | 0.23848 | 0.23848 | met on the schematic |
| Loop phase margin between 1 and 20 mA | at least 45 | 51.623 | deg | slow_cold iload=5m | 51.623 | 59.157 | met on the schematic |
| DC loop gain at 20 mA | at least 30 | 35.584 | dB | slow_cold iload=20m | 35.584 | 43.714 | met on the schematic |
| Loop phase margin at 1, 3 and 5 mA, mismatch | at least 45 | 50.997 | deg | slow_cold iload=3m sample 4 | 50.997 | 56.98 | met on the schematic |
| Loop phase margin broken at the pass gate, 1, 3 and 5 mA, mismatch | at least 45 | 58.461 | deg | slow_cold iload=5m sample 5 | 58.461 | 64.407 | met on the schematic |
| Gain of the amplifier's own loop through the filtered shares, 1 - plateau/DC gain | at most 0.8 | 1.0434 |  | slow_cold iload=1m sample 3 | -0.47007 | 1.0434 | missed on the schematic |
| Settling within 10 % of the dip or peak, load step 1 to 2 mA and back in 1 us | at most 86.7 | 82.53 | us | slow_cold sample 3 | 55.917 | 82.53 | met on the schematic |
| Undershoot, load step 0.2 to 5 mA in 1 us | at most 100 | 5.252 | mV | fast_hot ihigh=5m | 3.858 | 5.252 | met on the schematic |
| Overshoot, load step 5 to 0.2 mA in 1 us | at most 60 | 3.135 | mV | fast_hot ihigh=5m | 2.15 | 3.135 | met on the schematic |
| Output step of each trim code | at least 2, at most 6 | 3.1645 | mV | fast_hot | 3.1645 | 3.9394 | met on the schematic |
| Output change from 0.1 to 20 mA, ramped | at most 8 | 5.166 | mV | slow_cold | 4.494 | 5.166 | met on the schematic |
| Bias good after the tail floor is within 5 %, VIN present and VIN arriving 20 us after enable | at least 0 | 5.0308 | us | tt vin_at=30u | 5.0308 | 9.3757 | met on the schematic |
| Beyond the rails, pass device, waking | at most 0.3 | 0.049034 | V | slow_cold | 0.038737 | 0.049034 | met on the schematic |
| Beyond the rails, clamps, their driver and the discharge, waking | at most 0.3 | 0.031568 | V | slow_cold | 0.025725 | 0.031568 | met on the schematic |
| Beyond the rails, clamp release nand, waking | at most 0.3 | 0.17949 | V | fast_hot | 0.085961 | 0.17949 | met on the schematic |
| Beyond the rails, BIAS_EN level shifter, waking | at most 0.3 | 0.181 | V | fast_hot | 0.086497 | 0.181 | met on the schematic |
| Beyond the rails, AMP_EN level shifter, waking | at most 0.3 | 0.18101 | V | fast_hot | 0.086501 | 0.18101 | met on the schematic |
| Beyond the rails, GATE_EN level shifter, waking | at most 0.3 | 0.17949 | V | fast_hot | 0.085961 | 0.17949 | met on the schematic |
| Beyond the rails, enable lines and the gates they drive, waking | at most 0.3 | 0.060719 | V | fast_hot | 0.052197 | 0.060719 | met on the schematic |
| Beyond the rails, bias good, waking | at most 0.3 | 0.028824 | V | fast_hot | 0.021319 | 0.028824 | met on the schematic |
| Beyond the rails, bias start-up, waking | at most 0.3 | 0.028824 | V | fast_hot | 0.021319 | 0.028824 | met on the schematic |
| Beyond the rails, power-good comparator, waking | at most 0.3 | 0.1546 | V | fast_hot | 0.062026 | 0.1546 | met on the schematic |
| Beyond the rails, pass device, powered down | at most 0.3 | 3e-10 | V | slow_cold | 0 | 3e-10 | met on the schematic |
| Beyond the rails, clamps, their driver and the discharge, powered down | at most 0.3 | 2.36e-08 | V | slow_cold | 0 | 2.36e-08 | met on the schematic |
| Beyond the rails, clamp release nand, powered down | at most 0.3 | 5.816e-11 | V | slow_cold | 0 | 5.816e-11 | met on the schematic |
| Beyond the rails, BIAS_EN level shifter, powered down | at most 0.3 | 0 | V | tt | 0 | 0 | met on the schematic |
| Beyond the rails, AMP_EN level shifter, powered down | at most 0.3 | 0 | V | tt | 0 | 0 | met on the schematic |
| Beyond the rails, GATE_EN level shifter, powered down | at most 0.3 | 0 | V | tt | 0 | 0 | met on the schematic |
| Beyond the rails, enable lines and the gates they drive, powered down | at most 0.3 | 0.00145 | V | slow_cold | 0 | 0.00145 | met on the schematic |
| Beyond the rails, bias good, powered down | at most 0.3 | 0.00145 | V | slow_cold | 0 | 0.00145 | met on the schematic |
| Beyond the rails, bias start-up, powered down | at most 0.3 | 0 | V | tt | 0 | 0 | met on the schematic |
| Beyond the rails, power-good comparator, powered down | at most 0.3 | 6.383e-11 | V | slow_cold | 0 | 6.383e-11 | met on the schematic |

## 5 Typical characteristics

The curves in this section are drawn by `make curves` (scripts/plot_curves.py) from the run folders of run T, the sign-off inside CI, with the error amplifier, buffer and adaptive mirror simulated from their extracted layouts and every other block from its schematic. Curves of the model are in doc/model_records.md (section 7).

Phase margin against load at the three corners, from the loop bench's Middlebrook break at the divider (rows phase_margin and phase_margin_mid, nominal runs):

![Phase margin against load](curve_phase_margin.png)

Output during a 0.2 to 20 mA load step and back, with 1 us edges, at the three corners (step bench):

![Load step](curve_load_step.png)

Supply rejection from VIN to VOUT at 20 mA against frequency, at the three corners (supply-rejection bench):

![Supply rejection](curve_supply_rejection.png)

Wake-up into 10 mA at tt with the sequencer acting: VOUT, PGOOD and ready (wake-up bench):

![Wake-up](curve_wakeup.png)

Output before trim (20 mismatch samples at 27 C, 3.3 V, 10 mA) and after trim (the same samples at each corner's temperature and supply, at 0.1, 10 and 20 mA), with the window of 1.185 to 1.215 V:

![Trim spread](curve_trim.png)

The three drawn blocks, each as built by `make layout` from its Magic script (section 8):

![Error amplifier layout](lirreg_erroramp_layout.png) ![Buffer layout](lirreg_buffer_layout.png) ![Adaptive mirror layout](lirreg_adaptive_layout.png)

## 6 Operation

### 6.1 Wake-up

The sequencer synchronises en with two flops and then steps through the enables on the rising edge of CLK, as the following table shows. The times follow from the counts in the RTL at 1 MHz, counted from the clock edge that samples en.

| Step | Output | Clocks after the previous step | Time after en |
|---|---|---|---|
| bias on | bias_en | 2 (synchroniser) | about 2.5 us |
| amplifier on | amp_en | 16 | about 18.5 us |
| gate released | gate_en | 8 | about 26.5 us |
| ready | ready | 32 of power_good held, after its two flops | set by the output, section 6.6 |

The pass-gate clamp is released only once the bias reports good in the VIN domain, which only the running core's current can raise, whatever the order of VIN and en. The output then rises at the current limit less the load. en low or rst_n low drops ready and gate_en at once, and amp_en and bias_en follow.

### 6.2 Trim

A higher TRIM code gives a higher output, and code 8 is the middle of the range. The trim_steps bench (the divider with its switches, loaded by the amplifier's input device) gave steps of 3.29 to 3.90 mV a code at tt, every code monotonic, and 53.8 mV over the whole range (`signoff sim signoff/lirreg.toml trim_steps --corner tt` on the work tree of commit 7c8409e); the row trim_step holds every step between 2 and 6 mV at every corner. The code is chosen once at 27 C, 3.3 V and 10 mA from the untrimmed output (scripts/trim.py), aimed at 1.2 V, and then held over temperature, supply and load.

### 6.3 Current limit and short circuit

The amplifier output has a floor set by a replica of the pass device (a 1 um finger beside it in lirreg_pass and a follower finger beside the buffer's follower), designed to hold the pass current near 36 mA with the output in regulation. While VOUT is low the replica current drops from 7.2 to 5.2 uA and the limit folds back, so a shorted output draws less than a working one. The fold-back switch is 2 um long, so the share returns gradually as VOUT rises. Measured into 0.1, 15 and 25 Ohm, the VIN current was 26.9 to 41.5 mA over the three corners, highest at fast_hot into 25 Ohm, and 36.0 to 44.1 mA into 15 and 25 Ohm over 10 mismatch samples at fast_hot (run M, section 4).

The clamp that sets the floor is an NMOS follower, whose current grows exponentially as the amplifier output comes down to it, so it already conducts a little in regulation at 20 mA. There it loads the amplifier output, and the gain from VOUT to the pass gate falls from about 43 dB at 5 mA to 30 dB at 20 mA at tt (model bench, run T). After a 0.2 to 20 mA step at tt the clamp held the amplifier output 6 mV below its settled level for about 4 us, the pass device delivered about 20.3 mA while the filtered shares caught up, and the output recovered at about 0.3 mV/us (`signoff sim signoff/lirreg.toml model --corner tt`, its transistor step rerun with the gate and the amplifier output saved, outside CI; design failure note Model's load step). The undershoot of that step is 11.3 mV at tt, against the specification's 100 mV.

### 6.4 Power-down

With GATE_EN, AMP_EN and BIAS_EN low the pass gate and the amplifier output are clamped to VIN, every bias current is off and the output is discharged through about 1.1 kOhm by an NMOS gated from VDDD. The level shifters hold the off state with VDDD absent.

### 6.5 Stability

The loop is broken at the divider's top by a Middlebrook double injection, and its phase margin is read there at every corner and load. The amplifier's own positive loop, through the sense device and the low-passed tail and sink shares, stays closed at that break, so the break sees the regulator's gain divided by one less that inner loop's gain. Where the inner loop's DC gain exceeds one, the loop seen from the divider has one right-half-plane pole, starts near 180 deg and is read by Nyquist: the count of open-loop right-half-plane poles is taken from the amplifier's own response with the divider broken, 1 + T must turn around the origin counter-clockwise as often, and the margin is 180 deg plus the phase at the last unity-gain crossing, tracked from the first point's branch. A read whose count leaves a closed-loop right-half-plane pole fails with its reason rather than giving a figure.

The loop is also broken at the pass gate, where every loop through the gate is open and no open-loop right-half-plane pole exists. That margin is a second figure with its own row at the mismatch loads. It reads 3 to 10 deg above the divider's, because it also opens the fast local loop through the buffer's share, so the divider's figure is the one specified.

The inner loop's gain is printed as the slow adaptive loop gain (row adaptive_loop_bound, at most 0.8). It is the amplifier's own loop with the regulator's loop open. Above one the amplifier alone is bistable, which matters only where the regulator's loop is open or saturated (VIN arriving late or ramping through dropout, recovery from the current limit). With the loop closed its effect is a slow monotonic tail after a load change, with the share filter's time constant of about 37 us at slow_cold, held by the row small_step_settle (a 1 to 2 mA step with 1 us edges at reltol 1e-5).

In run Q the phase margin at the divider was 51.0 to 57.0 deg over five mismatch samples at 1, 3 and 5 mA at slow_cold, and 58.5 to 64.4 deg at the pass gate. The inner loop read above one on three of the fifteen samples (at most 1.04), and the small step settled within 10 % of its dip in at most 82.5 us against 86.7 us. The power-good comparator's input on the divider's tap costs the loop about 2 deg at 5 mA unless the feed-forward capacitor allows for it, which it does (15 um square).

### 6.6 Power good and ready

The power-good comparator (lirreg_pgood) compares a tap of the divider with VREF. While the output is low, its input is the tap 4.2 % of the lower half above the feedback node, and once the output is good it moves to a tap 7.5 % above it, so the comparator trips at 96 % of the output's target rising and at 93 % falling, at every trim code. All its bias is 0.25 uA from the running core, and its good node is pulled up only by a copy of that current against a 3 MOhm resistor, so it reads not good while the core is off or still starting and whenever VIN is below its own headroom. PGOOD, shifted down to VDDD, also needs bias good and is low at power-down. The comparator's figures in run Q are given in the following table, in percent of the output's target.

| Figure | Nominal, three corners | Five mismatch samples, slow_cold | Row |
|---|---|---|---|
| rising threshold | 96.08 to 96.13 % | 95.59 to 96.74 % | 94 to 98 % |
| falling threshold | 92.74 to 92.78 % | 92.23 to 93.28 % | 91 to 95 % |
| current from VIN while good | 1.36 to 1.85 uA | | at most 2 uA |
| PGOOD low after BIAS_EN falls | 0.05 to 0.06 us | | at most 1 us |

The sequencer counts once gate_en is high. Ready rises when power_good has held for 32 clocks after its two flops (33.05 clocks from power_good's rise in the sequencer bench at every corner), the count restarts whenever power_good falls, and ready drops by the second clock edge after power_good falls (at most 1.95 clocks) while gate_en stays high. With the regulator, comparator and sequencer together in run Q, ready came 106 to 153 us after en at 10 mA and 31.8 to 34.0 us after the output settled within 2 % of its final value, in every wake-up run (0.1, 10 and 20 mA, and VIN arriving 200 us after en at 10 mA).

The longer cases run outside CI in `make open-loop` (run R, commit 8ae173c, doc/open_loop.md), with the regulator, comparator and sequencer together, are given in the following table. In each, ready fell within two clocks of power good where the output left its window and rose again only after the output had settled within 2 %.

| Case | slow_cold | tt | fast_hot |
|---|---|---|---|
| VIN 200 us after en, 20 mA: ready after the output settled | 31.95 us | 32.68 us | 33.10 us |
| VIN to 1.5 V for 50 us at 10 mA: lowest output | 0.699 V | 0.828 V | 1.036 V |
| the same: ready after power good fell | 1.82 us | 1.28 us | 1.11 us |
| the same: ready again after the output settled | 33.76 us | 33.12 us | 33.31 us |
| VIN from 0 over 1 ms with en high, 10 mA: ready after the output settled | 31.20 us | 30.98 us | 30.12 us |

On the 1 ms ramp at slow_cold, ready came with VIN at 2.28 V. Over five mismatch samples at slow_cold and 1 mA, where the amplifier's own loop is largest, wake-up, VIN arriving late, a sag of VIN to 1.5 V and back over 620 us, and recovery from a 50 us short all settled without a peak above 1.203 V, and ready followed the output by 26.2 to 34.3 us in every run.

## 7 Behavioural model

model/lirreg.va is a continuous Verilog-A model of the whole regulator, with the pins of spice/lirreg.spice, compiled by OpenVAF in `make build` and loaded by ngspice as an OSDI device (instance letter N, module lirreg_va). It holds no event, timer or delay. It is written block by block as the circuit is: the divider with its trim code, the pass device (a square law with a subthreshold slope, a channel-length term and a 50 mV dropout knee) with its 1:1000 sense device and its gate capacitance to VIN, the share filter on the sense current, the error amplifier, the follower onto the gate with its pull-up, the limit's clamp with its fold-back, the enables, bias good, the clamps, the output discharge, the supply current and the power-good comparator with its hysteresis. A card holds one corner, its own temperature included.

The amplifier's gain, output pole, static offset and largest output current follow x, the logarithm of the filtered sense current, because the tail and the folding sinks are fed through the share filter. After a load step the amplifier therefore keeps its old bias for the filter's time, as the transistors do. Only the follower's pole follows the unfiltered current. The limit's follower clamp is exponential under the amplifier's drive, so it already loads the drive in regulation at full load, which is where the gain falls from about 43 to 30 dB (section 6.3). The drive follows a fitted share of VIN.

The model bench (`model`, scripts/model_bench.tcl and scripts/model_fit.tcl) fits the card at each corner from runs of the blocks, on the same netlists as the rest of the sign-off. The parameters and their sources are given in the following table.

| Parameters | Source |
|---|---|
| divider ratio, step a code, resistance | the divider alone at codes 0 and 15 |
| pass threshold, current factor, slope, channel-length term, sense ratio, gate capacitance | the pass device alone, swept in Vsg at VOUT 1.2 and 0.9 V, and its gate admittance at 100 kHz |
| gain, amplifier pole, gate pole, share filter | the forward path from VOUT to the pass gate at 0.2, 1, 5 and 20 mA, with the loop closed and a current injected at VOUT |
| static offset (cubic in x) | the output at the same four loads |
| line term, share of VIN in the drive | the output at 5 mA with VIN moved by 0.3 V, and the supply rejection at 100 kHz and 20 mA |
| largest drive current | the gate's slew at 0.2 mA after a 40 mV step of a held output, and the clamp's current at VOUT 1.1 V |
| clamp and fold-back | the gain's fall at 20 mA, and a ramp of a held output from 1.1 V to 50 mV |
| quiescent current and its share | the VIN current at the four loads |
| bias and bias-good delays, clamp and discharge resistances, pull-up floor and ratio, power-good thresholds | design values from the schematics, not fitted |

The bench then runs the same 0.2 to 20 mA load step with 1 us edges on the transistors and on the model, and compares the model's output impedance with the transistors' at the four loads. The agreement in run T is given in the following table.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| undershoot, transistors | 11.34 mV | 11.67 mV | 13.27 mV |
| undershoot, model | 10.68 mV | 12.55 mV | 12.33 mV |
| difference (row model_agreement, at most 15 %) | 5.8 % | 7.6 % | 7.1 % |
| overshoot, transistors and model | 7.03 and 7.76 mV | 7.16 and 8.34 mV | 8.20 and 8.61 mV |
| output change from 0.2 to 20 mA, 99 us after the step, transistors and model | 4.23 and 4.19 mV | 4.99 and 5.17 mV | 4.62 and 4.55 mV |
| output impedance, largest difference from 3 kHz to 10 MHz over the four loads | 1.0 dB | 1.2 dB | 1.1 dB |
| the same below 3 kHz | 2.2 dB | 3.9 dB | 1.6 dB |
| supply rejection at 100 kHz, 20 mA, transistors and model | 37.5 and 49.8 dB | 36.0 and 49.9 dB | 41.4 and 53.0 dB |

The model's supply rejection at 100 kHz is 12 to 14 dB better than the transistors', even with none of VIN in the drive at slow_cold, so the model's rejection curve is optimistic above about 30 kHz.

The pass-device run of the bench also stands alone as `model_blocks`, which prints the sense ratio for the row model_sense_ratio (900 to 1100 at tt, 981 in run T). A sense device drawn at 1:100 (tests/faults/sense_one_to_hundred.patch, planted in CI) reads 98.1 there. Run whole on a copy with that fault at tt, outside CI and with an earlier fit of the model, the model bench read the same 98.1, and the transistors' output change from 0.2 to 20 mA in its load step rose from 4.2 to 13.5 mV.

`make model-card` writes the card at tt into model/lirreg_tt.mod, which the sequencer's self-checking bench uses. `make model-records` fits the three corners and runs on the model alone what is too long for CI: the loop margin from 0.1 to 30 mA, supply rejection from 100 Hz to 10 MHz and a train of load steps (doc/model_records.md, run on the work tree of 916b58e with the card of this release). There the model's margin at 3, 5 and 10 mA is 50.8 to 63.4 deg over the three corners, against 51.6 to 59.2 deg on the transistors (row phase_margin_mid, section 4), and at 30 mA, beyond the transistor bench's range, 91.0 to 114.4 deg.

## 8 Verification

The table of section 4 comes from run T, the sign-off inside CI (.ci/run on a fresh clone of commit 0b04731 with an empty HOME, started at 02:12 UTC on 2026-12-26, 29 min 3 s on 8 cores), which ended SIGNOFF OPEN, with every failing row in signoff/pending. The error amplifier, buffer and adaptive mirror are drawn; each passes DRC, LVS and extraction and its own rows in its configuration of kind analog (signoff/lirreg_erroramp.toml, lirreg_buffer.toml, lirreg_adaptive.toml), with the project's own LU.b and wide-metal spacing figures as rows, and each ended SIGNOFF PASS in run T. Four planted faults are caught in CI: the adaptive shares left out of the amplifier (row loop_gain_heavy), the sense device drawn at 1:100 (row model_sense_ratio, a parameter of the model), the gate clamp released before the amplifier is enabled (row logic_bench), and the buffer's follower well drawn on VIN in its layout instead of on its source (tests/faults/buffer_well_vin.patch, caught by LVS).

The sequencer is checked three ways. Its self-checking bench (`logic_bench`, scripts/logic_bench.tcl) runs the RTL in Icarus through ngspice's d_cosim against the Verilog-A model at tt with 10 mA of load, in ten runs: a normal wake-up, VIN arriving 200 us after en, en dropped and rst_n asserted in the middle of each of four steps. It checks the order bias, amplifier, gate clamp, ready, the clock counts between them, the shutdown order, that ready rises only with VOUT within 2 % of its final value, and the restart after a reset, 204 checks in all with no failure in run T. The reset test in Icarus reached 38 states with no unknown output after reset, and the routed sequencer had 799 ns of setup slack (slow corner), 0.124 ns of hold slack (fast corner) and no route violations.

These were not run in CI, and their records are outside it: the cases that open the regulator's loop over mismatch and ready against VIN arriving late, dipping and ramping (`make open-loop`, doc/open_loop.md, run R on 8ae173c), the model's long sweeps (`make model-records`, doc/model_records.md), the shortest bench of each block at the crossings of the ranges (`make crossings`, doc/crossings.md, on an older commit) and the rows with every block as its schematic (`make extracted`, doc/extracted.md, run M on 9f69d57, before the power-good comparator). No noise analysis was run. Every item that fails stands in signoff/pending: the gain of the amplifier's own inner loop on the samples with the most mismatch after three recorded attempts, the inrush stretch row, and two cases at the crossings. Only the last line SIGNOFF PASS of `signoff run` signs the macro off.
