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

The following table is signoff's spec/table.md from the whole sign-off run `signoff run signoff/lirreg.toml` on commit ad6c74d, started at 02:33 UTC on 2026-12-25, which ended SIGNOFF OPEN (run F), copied without change. The error amplifier, buffer and adaptive mirror are simulated from their extracted layouts and the other blocks from their schematics; the command labels such a mixed netlist "on the schematic". The same rows with every block as its schematic are set beside these in doc/extracted.md. Rows that fail are listed, with their reasons, in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output at 0.1, 10 and 20 mA, mid trim code, typical | at least 1.185, at most 1.215 | 1.1968 | V | tt | 1.1968 | 1.2011 | met on the schematic |
| Output at 0.1, 10 and 20 mA, mid trim code | at least 1.164, at most 1.236 | 1.196 | V | fast_hot | 1.196 | 1.2012 | met on the schematic |
| Loop phase margin, Middlebrook break | at least 45 | 55.525 | deg | slow_cold iload=1m | 55.525 | 90.067 | met on the schematic |
| Output after trim over load, code chosen at 27 C, 3.3 V, 10 mA | at least 1.185, at most 1.215 | 1.1933 | V | fast_hot sample 12 | 1.1933 | 1.2061 | met on the schematic |
| Output before trim at 27 C, 3.3 V, 10 mA (spread, no limit) | no limit | 1.1994 | V | tt sample 1 | 1.1845 | 1.2074 | measured on the schematic (stretch) |
| Undershoot, load step 0.2 to 20 mA in 1 us | at most 100 | 13.238 | mV | fast_hot | 11.079 | 13.238 | met on the schematic |
| Overshoot, load step 20 to 0.2 mA in 1 us | at most 60 | 8.139 | mV | fast_hot | 6.919 | 8.139 | met on the schematic |
| Supply rejection at 10 kHz, 20 mA | at least 40 | 48.934 | dB | slow_cold | 48.934 | 60.499 | met on the schematic |
| Quiescent current from VIN, no load | at most 60 | 47.089 | uA | tt | 47.089 | 47.089 | met on the schematic |
| Power-down current from VIN | at most 5 | 0.2148 | uA | fast_hot | 0.2148 | 0.2148 | met on the schematic |
| Enable to output within 2% of final, 10 mA, sequencer acting | at most 200 | 117.01 | us | slow_cold | 70.796 | 117.01 | met on the schematic |
| Bias generator, enable to current within 5% of final | at most 10 | 3.0276 | us | slow_cold | 1.4869 | 3.0276 | met on the schematic |
| Model undershoot against transistors, same corner | at most 15 |  | % |  |  |  | not measured |
| Sequencer self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| Sequencer outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer setup slack, slow and fast | at least 0 |  | ns |  |  |  | not measured |
| Sequencer hold slack, slow and fast | at least 0 |  | ns |  |  |  | not measured |
| Sequencer routing violations | at most 0 |  |  |  |  |  | not measured |
| Peak current from VIN during wake-up | at most 40 | 46.427 | mA | fast_hot | 31.529 | 46.427 | missed on the schematic (stretch) |
| Supply rejection at 100 kHz, 20 mA | at least 35 | 35.617 | dB | slow_cold | 35.617 | 41.575 | met on the schematic (stretch) |
| Peak output waking into 0.1 mA | at most 1.26 | 1.2048 | V | fast_hot iload=100u | 1.203 | 1.2048 | met on the schematic |
| Ready after the output settles, waking into 20 mA | at least 0 | 101.68 | us | slow_cold iload=20m | 101.68 | 198.85 | met on the schematic |
| Peak output with VIN arriving 200 us after enable | at most 1.26 | 1.1995 | V | slow_cold vin_at=220u | 1.199 | 1.1995 | met on the schematic |
| VIN current into a short, 15 and 25 Ohm | at most 50 | 47.777 | mA | fast_hot rshort=15 | 26.918 | 47.777 | met on the schematic |
| VIN current into 15 Ohm, mismatch | at most 50 | 50.261 | mA | fast_hot rshort=15 sample 7 | 43.444 | 50.261 | missed on the schematic |
| Current-limit ripple, output near 0 V, 0.5 V and 1 V | at most 2 | 0.33228 | mA | slow_cold rshort=25 | 0 | 0.33228 | met on the schematic |
| Level-shifter flip time, VDDD 1.08 V, VIN 2.7 and 3.6 V | at most 1 | 0.0078326 | us | slow_cold vdd=2.7 | 0.0015467 | 0.0078326 | met on the schematic |
| Shutdown order through d_cosim: gate, then amplifier, then bias | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Pass device Vsg at 20 mA | at most 1.15 | 1.0584 | V | slow_cold | 1.0584 | 1.0584 | met on the schematic |
| Buffer follower Vsg at 20 mA | at most 0.9 | 0.87647 | V | slow_cold | 0.87647 | 0.87647 | met on the schematic |
| Amplifier output level at 20 mA | at least 0.4 | 0.76411 | V | slow_cold | 0.76411 | 0.76411 | met on the schematic |
| Folding cascode Vds at 20 mA, smaller of the two | at least 0.2 | 0.23835 | V | slow_cold | 0.23835 | 0.23835 | met on the schematic |
| Loop phase margin between 1 and 20 mA | at least 45 | 51.966 | deg | slow_cold iload=3m | 51.966 | 59.255 | met on the schematic |
| DC loop gain at 20 mA | at least 30 | 36.363 | dB | slow_cold iload=20m | 36.363 | 44.071 | met on the schematic |
| Loop phase margin at 1 and 5 mA, mismatch | at least 45 | -39.711 | deg | slow_cold iload=1m sample 5 | -39.711 | 57.989 | missed on the schematic |
| Gain of the slow loop through the filtered shares, 1 - plateau/DC gain | at most 0.8 | 1.202 |  | slow_cold iload=1m sample 5 | -0.37041 | 1.202 | missed on the schematic |
| Undershoot, load step 0.2 to 5 mA in 1 us | at most 100 | 5.245 | mV | fast_hot ihigh=5m | 3.861 | 5.245 | met on the schematic |
| Overshoot, load step 5 to 0.2 mA in 1 us | at most 60 | 3.135 | mV | fast_hot ihigh=5m | 2.152 | 3.135 | met on the schematic |
| Output step of each trim code | at least 2, at most 6 | 3.1633 | mV | fast_hot | 3.1633 | 3.9404 | met on the schematic |
| Output change from 0.1 to 20 mA, ramped | at most 8 | 4.958 | mV | fast_hot | 4.394 | 4.958 | met on the schematic |
| Bias good after the tail floor is within 5 % | at least 0 | 5.2767 | us | slow_cold | 5.2767 | 9.0565 | met on the schematic |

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
