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

RESULTS_TABLE

## Tools

The project needs ngspice 45 with the IHP SG13G2 PDK under PDK_ROOT, Icarus Verilog, Tcl 8.6, Python 3 with pytest and matplotlib, and the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository. Only the last line of `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that every item that fails is listed in signoff/pending.

## Set-up

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole regulator waking at typical with the sequencer acting, and prints VOUT and the wake time and writes a PNG of the wake-up (build/demo/wakeup_tt.png). The second passes the tests of the project's own measurement code.

```
python3 -m pip install matplotlib pytest && make demo
make test
```

CI runs `bash .ci/run`, which installs what it uses, builds the sequencer, runs `make test`, runs `signoff run` whole on each configuration in signoff/ and prints signoff/pending.

## Layout of the repository

The following table lists where each part lives.

| Folder | Content |
|---|---|
| spice/ | one hand-written subcircuit per block, and lirreg.spice, which wires them |
| rtl/ | lirreg_sequencer.sv |
| benches/ | ngspice benches run by the sign-off |
| scripts/ | measurement post-scripts (Tcl), trim routine (Python), sequencer build, plot |
| tests/ | tests of the measurement code and trim routine, planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, sizing runs and design failures |
