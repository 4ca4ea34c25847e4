* ------------------------------------------------------------------------------
* sequencer.inc  --  wake-up sequencer co-simulated for benches
* ------------------------------------------------------------------------------

.include sg13g2_stdcell.spice

.subckt lirreg_seq CLK RST_N EN POWER_GOOD VDDD VSS BIAS_EN AMP_EN GATE_EN READY

* input pins and wire
Cclk   CLK        VSS 5f
Crst   RST_N      VSS 5f
Cen    EN         VSS 5f
Cgood  POWER_GOOD VSS 5f

* input bridges
* Both thresholds sit at VDDD/2 so that an edge never passes through an
* unknown state, which Icarus would count as a second clock edge.
Ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(EN VSS) %vd(POWER_GOOD VSS)] [clk_d rst_n_d en_d power_good_d] seq_adc
.model seq_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* logic in Icarus
* The d_in and d_out vectors follow the declared port order of the module.
Alogic [clk_d rst_n_d en_d power_good_d] [bias_d amp_d gate_d ready_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/lirreg_sequencer.vvp"] delay=1p

* output bridges
Aout [bias_d amp_d gate_d ready_d] [%vd(bias_q VSS) %vd(amp_q VSS) %vd(gate_q VSS) %vd(ready_q VSS)] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} input_load=1f t_rise=50p t_fall=50p

* output cells
Xbias  BIAS_EN bias_q  VDDD VSS sg13g2_buf_1
Xamp   AMP_EN  amp_q   VDDD VSS sg13g2_buf_1
Xgate  GATE_EN gate_q  VDDD VSS sg13g2_buf_1
Xready READY   ready_q VDDD VSS sg13g2_buf_1

.ends lirreg_seq
