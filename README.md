# lirreg

lirreg is a hard-macro linear regulator on IHP SG13G2 for a microcontroller's switchable 1.2 V core domain. It takes 2.7 to 3.6 V on VIN and delivers a trimmed 1.2 V at 0.1 to 20 mA into an off-chip 1 uF capacitor, from -40 to 105 C. A sg13_hv PMOS pass device is driven through a PMOS source follower by a folded-cascode error amplifier. A 1:1000 sense device tracks the load, and its mirrored current raises the amplifier tail, the folding sinks and the follower pull-up with load, so both non-dominant poles stay above the crossover at every load (load-tracking adaptive bias). A 4-bit trim, a power-good comparator on the output, a wake-up sequencer in SystemVerilog whose ready follows it, and level-shifted power-down switches complete the macro.

```
 VIN ---+-------------+--------------+---------------+------------------+
        |             |              |               |                  |
     +--+---+   +-----+-----+   +----+----+   +------+------+           |
VREF>| bias |-->| erroramp  |-->| buffer  |-->| pass  1000  |--+------- VOUT --+-- 1 uF, 20 mOhm
     |      |   | PMOS pair |   | PMOS SF |   | sense    1  |  |               |
     +--+---+   +-^--^---^--+   +----^----+   +------+------+  |             load
        |         |  |   | tail,     | pull-up       | I_sense |
        |         |  |   +-- sinks --+-- adaptive <------------+
        |         |  +------- AO floor (current limit)         |
        |         +----------- VFB <--- divider, TRIM[3:0] <---+
        | bias good              +----- taps
        |                        v
        +-------------> pgood comparator, VREF --> PGOOD (VDDD)
   switches: level shifters VDDD to VIN, pass-gate and AO clamps, enables, output discharge
        ^                                            |
   sequencer (VDDD, 1 MHz): BIAS_EN, AMP_EN, GATE_EN, READY <-- power_good
```

The macro's ports are listed in the following table, in the order of the subcircuit lirreg (spice/lirreg.spice).

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 2.7 to 3.6 V | input supply |
| VSS | ground | 0 V | ground and substrate |
| VDDD | supply | 1.08 to 1.32 V | always-on logic supply of the level shifters, trim switches, discharge and PGOOD |
| VREF | input | 0.6 V | reference |
| VOUT | output | 1.2 V | regulated output, to the off-chip capacitor |
| BIAS_EN, AMP_EN, GATE_EN | input | VDDD | enables from the sequencer |
| TRIM0 to TRIM3 | input | VDDD | trim code, static, TRIM3 the most significant |
| PGOOD | output | VDDD | high while VOUT is above its threshold (96 % of the target rising, 93 % falling), and low whenever VIN, the bias or the comparator is not yet valid |

The sequencer lirreg_sequencer (rtl/lirreg_sequencer.sv) has inputs clk (1 MHz), rst_n, en and power_good (PGOOD, through two flops), and outputs bias_en, amp_en, gate_en and ready. Ready rises once power_good has held for 32 clocks after gate_en, restarts its count whenever power_good falls, and falls by the second clock edge after power_good does.

## Results

The following table is signoff's spec/table.md from the sign-off run inside .ci/run on a fresh clone of commit 0b04731, started at 02:12 UTC on 2026-12-26 with an empty HOME (run T), copied without change. That run ended SIGNOFF OPEN: every row that failed is in signoff/pending, with its reason. The error amplifier, buffer and adaptive mirror are simulated from their extracted layouts and the other blocks from their schematics; the command labels such a mixed netlist "on the schematic". doc/extracted.md sets the rows of an earlier run (run M, commit 9f69d57, before the power-good comparator) beside the same rows with every block as its schematic; it was not rerun for this table. The model's undershoot is compared with the transistors' by the model bench at each corner (doc/datasheet.md, section 7), and the model's long sweeps are recorded outside CI by `make model-records` in doc/model_records.md. The rows of ready against VIN arriving late, dipping and ramping, and the cases that open the regulator's loop over mismatch, take 4 to 15 min a run and are recorded outside CI by `make open-loop` in doc/open_loop.md.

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

## Tools

The project needs ngspice 45 with the IHP SG13G2 PDK under PDK_ROOT, Magic (the drawn blocks are built by `make layout`), OpenVAF 23.5 (the Verilog-A model is compiled by `make build`), Icarus Verilog, Tcl 8.6 with tcllib, OpenROAD and Yosys with the stock OpenROAD flow under FLOW_HOME, Python 3 with pytest, matplotlib and KLayout's Python module (the project's own rule script), and the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository. Only the last line of `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that every item that fails is listed in signoff/pending.

## Set-up

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole regulator waking at typical with the sequencer acting, and prints VOUT and the wake time and writes a PNG of the wake-up (build/demo/wakeup_tt.png). The second passes the tests of the project's own measurement code.

```
python3 -m pip install matplotlib pytest klayout && make demo
make test
```

The sequencer is placed and routed by the stock OpenROAD flow on sg13g2_stdcell, at its slow and fast Liberty corners with 5 % derates and a 1 MHz clock. `tclsh scripts/logic_flow.tcl DIR` runs it in DIR on two cores and prints the worst setup and hold slack over both corners and the detailed-route violations. In run T the flow gave 799 ns of setup slack, 0.124 ns of hold slack and no route violations.

CI runs `bash .ci/run`, which installs what it uses, builds the sequencer, the Verilog-A model and the three drawn blocks (`make build`), runs `make test`, runs `signoff run` whole on each configuration in signoff/ and prints signoff/pending. Run T took 29 min 3 s on 8 cores: the regulator's spec check 24.9 min, its three planted faults 3.3 min, the three drawn blocks about 15 s, and the build and tests the rest. Outside CI, `make open-loop` runs the cases that open the loop (doc/open_loop.md), `make model-records` runs the model's long sweeps (doc/model_records.md), `make model-card` writes the model's card at tt for the logic bench, and `make curves` draws the datasheet's curves from a sign-off run's folder.

## Layout of the repository

The following table lists where each part lives.

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit per block, and lirreg.spice, which wires them |
| layout/ | one Magic script per drawn block (error amplifier, buffer, adaptive mirror), run by `make layout` into build/layout/ |
| crossings/ | configuration of `make crossings`, outside CI |
| openloop/ | configuration of `make open-loop`, outside CI: the cases that open the regulator's loop, over mismatch, and ready against VIN arriving late, dipping and ramping |
| model/ | lirreg.va, the regulator's Verilog-A model, and lirreg_tt.mod, its card at tt written by `make model-card` |
| rtl/ | lirreg_sequencer.sv |
| flow/ | settings and constraints of the sequencer's stock OpenROAD flow |
| benches/ | ngspice benches run by the sign-off, and the sequencer's reset test in Icarus |
| scripts/ | measurement post-scripts (Tcl), model bench and its fits, logic bench, trim routine (Python), sequencer build, reset test and flow, plots |
| tests/ | tests of the measurement code, trim routine, reset test and flow readers, planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet and its curves, design review, model records, sizing runs and design failures |
