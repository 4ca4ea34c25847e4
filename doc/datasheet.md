# lirreg datasheet

## 1 Description

lirreg is a linear regulator macro on IHP SG13G2 for a switchable 1.2 V microcontroller core domain. It runs from 2.7 to 3.6 V on VIN and delivers 1.2 V at 0.1 to 20 mA into an off-chip 1 uF capacitor with 20 mOhm ESR, from -40 to 105 C. The output pole is dominant. A 1:1000 sense device beside the 5 mm sg13_hv PMOS pass device feeds load-tracking bias to the folded-cascode error amplifier and to the PMOS source follower that drives the pass gate, so the amplifier and gate poles rise with the crossover as the load grows. The output is trimmed in steps of 3.3 to 3.9 mV by a 4-bit code. A sequencer on the always-on VDDD supply wakes the bias, the amplifier and the pass gate in order and then asserts ready.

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

The following table is signoff's spec/table.md from the sign-off run inside .ci/run on a fresh clone of commit 04b8a8d, started at 15:02 on 2026-12-24, copied without change. Each row gives its limit, the worst value over the corners it runs at and where that value was found. All figures come from the schematic. It predates the drawn blocks and the repairs of the first cut's review; the figures of the current circuit, with the three drawn blocks extracted, are in the design review (section 5 of doc/design_review.rst, with the runs that made them), and this table is replaced by the next whole CI run's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at 0.1, 10 and 20 mA, mid trim code, typical | at least 1.185, at most 1.215 | 1.1962 | V | tt | 1.1962 | 1.2 | met on the schematic |
| Output at 0.1, 10 and 20 mA, mid trim code | at least 1.164, at most 1.236 | 1.194 | V | slow_cold | 1.194 | 1.2 | met on the schematic |
| Loop phase margin, Middlebrook break | at least 45 | 69.579 | deg | slow_cold iload=1m | 69.579 | 88.012 | met on the schematic |
| Output after trim over load, code chosen at 27 C, 3.3 V, 10 mA | at least 1.185, at most 1.215 | 1.1911 | V | slow_cold sample 5 | 1.1911 | 1.2013 | met on the schematic |
| Output before trim at 27 C, 3.3 V, 10 mA (spread, no limit) | no limit | 1.2009 | V | tt sample 1 | 1.1868 | 1.215 | measured on the schematic (stretch) |
| Undershoot, load step 0.2 to 20 mA in 1 us | at most 100 | 8.899 | mV | fast_hot | 7.055 | 8.899 | met on the schematic |
| Overshoot, load step 20 to 0.2 mA in 1 us | at most 60 | 8.747 | mV | slow_cold | 6.268 | 8.747 | met on the schematic |
| Supply rejection at 10 kHz, 20 mA | at least 40 | 47.014 | dB | slow_cold | 47.014 | 60.558 | met on the schematic |
| Quiescent current from VIN, no load | at most 60 | 46.414 | uA | tt | 46.414 | 46.414 | met on the schematic |
| Power-down current from VIN | at most 5 | 0.21512 | uA | fast_hot | 0.21512 | 0.21512 | met on the schematic |
| Enable to output within 2% of final, 10 mA, sequencer acting | at most 200 | 105.09 | us | slow_cold | 70.081 | 105.09 | met on the schematic |
| Bias generator, enable to current within 5% of final | at most 10 | 3.0587 | us | slow_cold | 1.5092 | 3.0587 | met on the schematic |
| Model undershoot against transistors, same corner | at most 15 |  | % |  |  |  | not measured |
| Sequencer self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer setup slack, slow and fast | at least 0 |  | ns |  |  |  | not measured |
| Sequencer hold slack, slow and fast | at least 0 |  | ns |  |  |  | not measured |
| Sequencer routing violations | at most 0 |  |  |  |  |  | not measured |
| Peak current from VIN during wake-up | at most 40 | 47.231 | mA | fast_hot | 34.543 | 47.231 | missed on the schematic (stretch) |
| Supply rejection at 100 kHz, 20 mA | at least 35 | 33.197 | dB | slow_cold | 33.197 | 41.995 | missed on the schematic (stretch) |
| Peak output waking into 0.1 mA | at most 1.26 | 1.2039 | V | fast_hot iload=100u | 1.2004 | 1.2039 | met on the schematic |
| Ready after the output settles, waking into 20 mA | at least 0 | 128.18 | us | slow_cold iload=20m | 128.18 | 199.99 | met on the schematic |
| Peak output with VIN arriving 200 us after enable | at most 1.26 | 1.1986 | V | fast_hot vin_at=220u | 1.1972 | 1.1986 | met on the schematic |
| VIN current into a shorted output | at most 50 | 37.534 | mA | fast_hot | 28.087 | 37.534 | met on the schematic |
| Current-limit ripple, output near 0 V and near 0.6 V | at most 2 | 0.0104 | mA | slow_cold rshort=0.1 | 0 | 0.0104 | met on the schematic |
| Level-shifter flip time, VDDD 1.08 V, VIN 2.7 and 3.6 V | at most 1 | 0.0078496 | us | slow_cold vdd=2.7 | 0.0015467 | 0.0078496 | met on the schematic |
| Shutdown order through d_cosim: gate, then amplifier, then bias | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |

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

The amplifier output has a floor set by a replica of the pass device (a 1 um finger beside it in lirreg_pass and a follower finger beside the buffer's follower), designed to hold the pass current near 36 mA with the output in regulation. Measured into 0.1, 15 and 25 Ohm, the VIN current was 26.9 to 47.8 mA over the three corners, and 35.0 to 48.4 mA into 15 Ohm over 10 mismatch samples at fast_hot (sign-off run started at 18:59 UTC on 2026-12-24 on the work tree of commit 7513841; the three drawn blocks extracted). Below about 0.6 V at VOUT the replica current drops from 7.2 to 5.2 uA and the limit folds back, so a shorted output draws less than a working one (section 4, VIN current into a shorted output). With a resistive overload near 15 Ohm the output can rest at either side of the fold-back, and waking into such a load finds the lower one.

### 5.4 Power-down

With GATE_EN, AMP_EN and BIAS_EN low the pass gate and the amplifier output are clamped to VIN, every bias current is off and the output is discharged through about 1.1 kOhm by an NMOS gated from VDDD. The level shifters hold the off state with VDDD absent.

## 6 Verification

The table of section 4 comes from the sign-off run inside .ci/run on a fresh clone of commit 04b8a8d, started at 15:02 on 2026-12-24, which ended SIGNOFF OPEN. Since then the error amplifier, buffer and adaptive mirror have been drawn; each passes DRC, LVS and extraction and its own row in its configuration of kind analog (signoff/lirreg_erroramp.toml, lirreg_buffer.toml, lirreg_adaptive.toml), with the project's own LU.b and wide-metal spacing figures as rows. Every item that fails stands in signoff/pending: the Verilog-A model, the sequencer's own bench, reset test and flow, the inrush stretch row with its best figure and its recorded attempt, the crossings record and the schematic-against-extracted record. Only the last line SIGNOFF PASS of `signoff run` signs the macro off.
