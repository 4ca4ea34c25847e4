# Regulator model stuck at 0.26 V under load, and stopped at GATE_EN's fall

The first decks of the logic bench (scripts/logic_bench.tcl, on ac7b165) ran the sequencer around the Verilog-A model with the default card of model/lirreg_tt.mod and a 10 mA load from the start. After GATE_EN rose at 31.5 us the output climbed to 0.258 V and stayed there to the end of an 800 us run, so power good and ready never rose. Once the load was held off, a second fault appeared: every run that dropped en or GATE_EN with the output charged stopped with "timestep too small ... trouble with node vout" at the clock edge where GATE_EN fell (310.5 us in the run that drops en during the count).

## Cause

The amplifier's drive node has no bound. With the output low it settles at drive_ref minus the gain times the input range, 2 V - 403 x 0.1 V = -38.3 V, and the gate follows it. The pass current is multiplied by tanh(vsd / (0.5 veff + 0.05)), and with veff near 41 V that factor is 0.15, so the current stays near 4 mA (0.15 of the 27 mA limit) until the output is within a few millivolts of regulation. A load above about 3.5 mA at any output below regulation therefore holds the model where it is. Into 0.1 mA the output charges at about 4.3 mA and reaches regulation 260 us after GATE_EN, where the transistor-level regulator takes 73 to 119 us from the enable at 10 mA. With the output above its target the same node runs the other way, and the gate stood at 3.46 V against 3.3 V of VIN.

The model puts no capacitance on VOUT, which meets the output capacitor only through its 0.5 nH. The node is then algebraic, and the solver failed on it as GATE_EN switched the discharge on. A bare 10 pF on VOUT rang with the 0.5 nH at 2.25 GHz with a Q of about 350, and the run crawled through 20,000 time points in 0.2 us.

## Fix

The bench first worked round both, with a load that ready released (0.1 mA before, 10 mA after) and 1 nF through 1 Ohm on VOUT. The model was then changed: the drive and the gate are held between VSS and VIN, the dropout factor is tanh(vsd / 50 mV) with no overdrive term, and the pass device's drain carries 5 pF through 1 Ohm. With the card fitted by the model bench at tt (model/lirreg_tt.mod), the bench loads the output with 10 mA from the start and has no damping network. In `signoff sim signoff/lirreg.toml logic_bench` on the work tree after 57c8d41, all 204 checks passed and ready rose 108.5 us after en in the normal run.
