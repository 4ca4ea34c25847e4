# lirreg

lirreg is a hard-macro linear regulator on IHP SG13G2 for a microcontroller's switchable 1.2 V core domain. It takes 2.7 to 3.6 V on VIN and delivers a trimmed 1.2 V at 0.1 to 20 mA into an off-chip 1 uF capacitor, from -40 to 105 C. A sg13_hv PMOS pass device is driven through a PMOS source follower by a folded-cascode error amplifier. A 1:1000 sense device tracks the load, and its mirrored current raises the amplifier tail, the folding sinks and the follower pull-up with load, so both non-dominant poles stay above the crossover at every load (load-tracking adaptive bias). A 4-bit trim, a wake-up sequencer in SystemVerilog and level-shifted power-down switches complete the macro.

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
        | bias good
   switches: level shifters VDDD to VIN, pass-gate and AO clamps, enables, output discharge
        ^
   sequencer (VDDD, 1 MHz): BIAS_EN, AMP_EN, GATE_EN, READY
```

## Results

The following table is signoff's spec/table.md from the sign-off run inside .ci/run on a fresh clone of commit 04b8a8d, started at 15:02 on 2026-12-24, copied without change. Every figure in it comes from the schematic, before the error amplifier, buffer and adaptive mirror were drawn. Figures with those blocks extracted are in doc/design_review.rst, section 5, each with its run.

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

## Tools

The project needs ngspice 45 with the IHP SG13G2 PDK under PDK_ROOT, Magic (the drawn blocks are built by `make layout`), Icarus Verilog, Tcl 8.6, Python 3 with pytest, matplotlib and KLayout's Python module (the project's own rule script), and the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository. Only the last line of `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that every item that fails is listed in signoff/pending.

## Set-up

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole regulator waking at typical with the sequencer acting, and prints VOUT and the wake time and writes a PNG of the wake-up (build/demo/wakeup_tt.png). The second passes the tests of the project's own measurement code.

```
python3 -m pip install matplotlib pytest klayout && make demo
make test
```

CI runs `bash .ci/run`, which installs what it uses, builds the sequencer and the three drawn blocks (`make build`), runs `make test`, runs `signoff run` whole on each configuration in signoff/ and prints signoff/pending.

## Layout of the repository

The following table lists where each part lives.

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit per block, and lirreg.spice, which wires them |
| layout/ | one Magic script per drawn block (error amplifier, buffer, adaptive mirror), run by `make layout` into build/layout/ |
| crossings/ | configuration of `make crossings`, outside CI |
| rtl/ | lirreg_sequencer.sv |
| benches/ | ngspice benches run by the sign-off |
| scripts/ | measurement post-scripts (Tcl), trim routine (Python), sequencer build, plot |
| tests/ | tests of the measurement code and trim routine, planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, sizing runs and design failures |
