# lirreg datasheet

## 1 Description

lirreg is a linear regulator macro on IHP SG13G2 for a switchable 1.2 V microcontroller core domain. It runs from 2.7 to 3.6 V on VIN and delivers 1.2 V at 0.1 to 20 mA into an off-chip 1 uF capacitor with 20 mOhm ESR, from -40 to 105 C. The output pole is dominant. A 1:1000 sense device beside the 5 mm sg13_hv PMOS pass device feeds load-tracking bias to the folded-cascode error amplifier and to the PMOS source follower that drives the pass gate, so the amplifier and gate poles rise with the crossover as the load grows. The output is trimmed by a 4-bit code, in steps of 3.2 to 3.9 mV over the three corners (run J, section 4). A sequencer on the always-on VDDD supply wakes the bias, the amplifier and the pass gate in order and then asserts ready.

The error amplifier, the gate buffer and the adaptive mirror are drawn in Magic from the kit's PCells (layout/), and every figure in this datasheet comes from a simulation in which those three blocks are their extracted layouts and every other block is its schematic (transistors, kit models, estimated wire loads between blocks), in the sign-off run named with each table. No figure here comes from the model, which is not built yet.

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

The sequencer (rtl/lirreg_sequencer.sv) runs on VDDD in the core's standard cells, and its pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| clk | input | 1 MHz clock |
| rst_n | input | asynchronous reset, active low |
| en | input | regulator enable, synchronised by two flops |
| bias_en, amp_en, gate_en | output | enables to the regulator |
| ready | output | high once the wake-up count has run out |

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

VIN must be present before en is asserted. Ready follows a fixed count and cannot see VIN, so a late VIN would give a ready with the output still low. The output stays bounded in that case (section 5.3), but the core must not be released on ready alone.

Many sg13_hv gates hold the full VIN across their oxide, above the devices' 3.3 V rating at the top of the VIN range, and two groups are lifted above VIN during the wake-up. The wake-up and power-down benches print the largest gate voltage of each group against either rail over the run. The following table gives them from the sign-off run started at 20:43 UTC on 2026-12-24 on the work tree committed as 7c8409e, stopped by hand before its end once its wake-up and power-down runs had finished (wake-up at 10 mA; the error amplifier, buffer and adaptive mirror extracted, the other blocks schematic); power-down is run at fast_hot only. None of these groups is cascoded or re-referenced in this release, so the lifetime at the top of the VIN range must be taken from the kit's reliability rules.

| Group | Devices | slow_cold, 2.7 V | tt, 3.3 V | fast_hot, 3.6 V | Power-down, fast_hot |
|---|---|---|---|---|---|
| pass | pass device and sense device, gate to VIN or to VOUT | 2.72 V | 3.32 V | 3.62 V | 3.60 V |
| clamp | pass-gate and amplifier-output clamps and their driver | 2.70 V | 3.30 V | 3.60 V | 3.60 V |
| release | release nand, bias-good inverter output | 2.71 V | 3.30 V | 3.60 V | 3.60 V |
| shifter | level-shifter latches and their pull-downs | 3.20 V | 3.84 V | 4.13 V | 3.60 V |
| enables | enable inverters in the VIN domain (BON, BOFF, AON, AOFF) | 2.73 V | 3.33 V | 3.62 V | 3.60 V |
| bias good | bias-good sense node and inverter input | 2.70 V | 3.30 V | 3.60 V | 3.60 V |
| start-up | bias start-up kick node and its pull-up | 3.47 V | 4.06 V | 4.30 V | 3.60 V |

The shifter and start-up groups exceed VIN during the wake-up. Both hold capacitors to VIN (the latches' start-up capacitors, the start-up kick's); which coupling lifts them, and for how long, was not analysed in this release.

## 4 Electrical characteristics

The following table is signoff's spec/table.md from the whole sign-off run `signoff run signoff/lirreg.toml` on commit 90db252, started at 08:46 UTC on 2026-12-25 (run J), copied without change. Its one failure outside signoff/pending was the pending row of the short-circuit mismatch, which that run met and which has since been removed, so it stands for SIGNOFF OPEN. Each row gives its limit, the worst value over the corners it runs at and where that value was found. The error amplifier, buffer and adaptive mirror are simulated from their extracted layouts and every other block from its schematic, which the command's status column calls "on the schematic". doc/extracted.md sets each row beside the same row with every block as its schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at 0.1, 10 and 20 mA, mid trim code, typical | at least 1.185, at most 1.215 | 1.1967 | V | tt | 1.1967 | 1.2011 | met on the schematic |
| Output at 0.1, 10 and 20 mA, mid trim code | at least 1.164, at most 1.236 | 1.1959 | V | fast_hot | 1.1959 | 1.2012 | met on the schematic |
| Loop phase margin, Middlebrook break | at least 45 | 55.459 | deg | slow_cold iload=1m | 55.459 | 90.315 | met on the schematic |
| Output after trim over load, code chosen at 27 C, 3.3 V, 10 mA | at least 1.185, at most 1.215 | 1.1884 | V | slow_cold sample 18 | 1.1884 | 1.2062 | met on the schematic |
| Output before trim at 27 C, 3.3 V, 10 mA (spread, no limit) | no limit | 1.1994 | V | tt sample 1 | 1.1851 | 1.2076 | measured on the schematic (stretch) |
| Undershoot, load step 0.2 to 20 mA in 1 us | at most 100 | 13.256 | mV | fast_hot | 11.339 | 13.256 | met on the schematic |
| Overshoot, load step 20 to 0.2 mA in 1 us | at most 60 | 8.196 | mV | fast_hot | 7.032 | 8.196 | met on the schematic |
| Supply rejection at 10 kHz, 20 mA | at least 40 | 48.651 | dB | slow_cold | 48.651 | 60.495 | met on the schematic |
| Quiescent current from VIN, no load | at most 60 | 47.034 | uA | tt | 47.034 | 47.034 | met on the schematic |
| Power-down current from VIN | at most 5 | 0.21475 | uA | fast_hot | 0.21475 | 0.21475 | met on the schematic |
| Enable to output within 2% of final, 10 mA, sequencer acting | at most 200 | 119.48 | us | slow_cold | 72.662 | 119.48 | met on the schematic |
| Bias generator, enable to current within 5% of final | at most 10 | 3.0276 | us | slow_cold | 1.4869 | 3.0276 | met on the schematic |
| Model undershoot against transistors, same corner | at most 15 |  | % |  |  |  | not measured |
| Sequencer self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer setup slack, slow and fast | at least 0 |  | ns |  |  |  | not measured |
| Sequencer hold slack, slow and fast | at least 0 |  | ns |  |  |  | not measured |
| Sequencer routing violations | at most 0 |  |  |  |  |  | not measured |
| Peak current from VIN during wake-up | at most 40 | 44.214 | mA | fast_hot | 30.942 | 44.214 | missed on the schematic (stretch) |
| Supply rejection at 100 kHz, 20 mA | at least 35 | 36.154 | dB | slow_cold | 36.154 | 41.691 | met on the schematic (stretch) |
| Peak output waking into 0.1 mA | at most 1.26 | 1.2048 | V | fast_hot iload=100u | 1.2029 | 1.2048 | met on the schematic |
| Ready after the output settles, waking into 20 mA | at least 0 | 94.683 | us | slow_cold iload=20m | 94.683 | 195.21 | met on the schematic |
| Peak output with VIN arriving 200 us after enable | at most 1.26 | 1.1995 | V | slow_cold vin_at=220u | 1.199 | 1.1995 | met on the schematic |
| VIN current into a short, 15 and 25 Ohm | at most 50 | 41.482 | mA | fast_hot rshort=25 | 26.918 | 41.482 | met on the schematic |
| VIN current into 15 and 25 Ohm, mismatch | at most 50 | 42.597 | mA | fast_hot rshort=25 sample 6 | 35.92 | 42.597 | met on the schematic |
| Current-limit ripple, output near 0 V, 0.5 V and 1 V | at most 2 | 0.08779 | mA | slow_cold rshort=25 | 0 | 0.08779 | met on the schematic |
| Level-shifter flip time, VDDD 1.08 V, VIN 2.7 and 3.6 V | at most 1 | 0.0078326 | us | slow_cold vdd=2.7 | 0.0015467 | 0.0078326 | met on the schematic |
| Shutdown order through d_cosim: gate, then amplifier, then bias | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Pass device Vsg at 20 mA | at most 1.15 | 1.0584 | V | slow_cold | 1.0584 | 1.0584 | met on the schematic |
| Buffer follower Vsg at 20 mA | at most 0.9 | 0.87646 | V | slow_cold | 0.87646 | 0.87646 | met on the schematic |
| Amplifier output level at 20 mA | at least 0.4 | 0.76415 | V | slow_cold | 0.76415 | 0.76415 | met on the schematic |
| Folding cascode Vds at 20 mA, smaller of the two | at least 0.2 | 0.23843 | V | slow_cold | 0.23843 | 0.23843 | met on the schematic |
| Loop phase margin between 1 and 20 mA | at least 45 | 51.896 | deg | slow_cold iload=3m | 51.896 | 59.224 | met on the schematic |
| DC loop gain at 20 mA | at least 30 | 35.594 | dB | slow_cold iload=20m | 35.594 | 43.722 | met on the schematic |
| Loop phase margin at 1 and 5 mA, mismatch | at least 45 | -36.264 | deg | slow_cold iload=1m sample 5 | -36.264 | 60.306 | missed on the schematic |
| Gain of the slow loop through the filtered shares, 1 - plateau/DC gain | at most 0.8 | 1.1683 |  | slow_cold iload=1m sample 5 | -0.64745 | 1.1683 | missed on the schematic |
| Undershoot, load step 0.2 to 5 mA in 1 us | at most 100 | 5.25 | mV | fast_hot ihigh=5m | 3.865 | 5.25 | met on the schematic |
| Overshoot, load step 5 to 0.2 mA in 1 us | at most 60 | 3.135 | mV | fast_hot ihigh=5m | 2.152 | 3.135 | met on the schematic |
| Output step of each trim code | at least 2, at most 6 | 3.1633 | mV | fast_hot | 3.1633 | 3.9404 | met on the schematic |
| Output change from 0.1 to 20 mA, ramped | at most 8 | 5.165 | mV | slow_cold | 4.494 | 5.165 | met on the schematic |
| Bias good after the tail floor is within 5 % | at least 0 | 5.2767 | us | slow_cold | 5.2767 | 9.0565 | met on the schematic |

## 5 Operation

### 5.1 Wake-up

The sequencer synchronises en with two flops and then steps through the enables on the rising edge of CLK, as the following table shows. The times follow from the counts in the RTL at 1 MHz, counted from the clock edge that samples en.

| Step | Output | Clocks after the previous step | Time after en |
|---|---|---|---|
| bias on | bias_en | 2 (synchroniser) | about 2.5 us |
| amplifier on | amp_en | 16 | about 18.5 us |
| gate released | gate_en | 8 | about 26.5 us |
| ready | ready | 256 | about 282.5 us |

The pass-gate clamp is released only once the bias reports good in the VIN domain. The output then rises at the current limit less the load. en low or rst_n low drops ready and gate_en at once, and amp_en and bias_en follow.

### 5.2 Trim

A higher TRIM code gives a higher output, and code 8 is the middle of the range. The trim_steps bench (the divider with its switches, loaded by the amplifier's input device) gave steps of 3.29 to 3.90 mV a code at tt, every code monotonic, and 53.8 mV over the whole range (`signoff sim signoff/lirreg.toml trim_steps --corner tt` on the work tree of commit 7c8409e); the row trim_step holds every step between 2 and 6 mV at every corner. The code is chosen once at 27 C, 3.3 V and 10 mA from the untrimmed output (scripts/trim.py), aimed at 1.2 V, and then held over temperature, supply and load.

### 5.3 Current limit and short circuit

The amplifier output has a floor set by a replica of the pass device (a 1 um finger beside it in lirreg_pass and a follower finger beside the buffer's follower), designed to hold the pass current near 36 mA with the output in regulation. While VOUT is low the replica current drops from 7.2 to 5.2 uA and the limit folds back, so a shorted output draws less than a working one. The fold-back switch is 2 um long, so the share returns gradually as VOUT rises. Measured into 0.1, 15 and 25 Ohm, the VIN current was 26.9 to 41.5 mA over the three corners, highest at fast_hot into 25 Ohm, and 35.9 to 42.6 mA into 15 and 25 Ohm over 10 mismatch samples at fast_hot (run J, section 4).

### 5.4 Power-down

With GATE_EN, AMP_EN and BIAS_EN low the pass gate and the amplifier output are clamped to VIN, every bias current is off and the output is discharged through about 1.1 kOhm by an NMOS gated from VDDD. The level shifters hold the off state with VDDD absent.

## 6 Verification

The table of section 4 comes from run J. The error amplifier, buffer and adaptive mirror are drawn; each passes DRC, LVS and extraction and its own row in its configuration of kind analog (signoff/lirreg_erroramp.toml, lirreg_buffer.toml, lirreg_adaptive.toml), with the project's own LU.b and wide-metal spacing figures as rows. The shortest bench of each block was run at the crossings of the ranges outside CI (doc/crossings.md). The sequencer's reset test and its flow were added after run J, so the rows logic_reset, logic_setup_slack, logic_hold_slack and logic_routing read "not measured" in that table. Run alone with `signoff sim signoff/lirreg.toml logic_reset` and `logic_flow` on the branch that brought them, the reset test found no unknown output after reset in any of 17 states, and the routed sequencer had 798.7 ns of setup slack (slow corner), 0.147 ns of hold slack (fast corner) and no route violations. Every item that fails stands in signoff/pending: the Verilog-A model, the sequencer's self-checking bench, the phase margin and slow-loop gain of one mismatch sample at slow_cold and 1 mA after three recorded attempts, the inrush stretch row, and two cases at the crossings. Only the last line SIGNOFF PASS of `signoff run` signs the macro off.
