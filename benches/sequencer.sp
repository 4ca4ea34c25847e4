lirreg sequencer co-simulation bench
* ------------------------------------------------------------------------------
* sequencer.sp  --  wake-up and shutdown timing of the sequencer
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2

.include sequencer.inc

* ------------------------------------------------------------------------------
* Supply and stimuli
* ------------------------------------------------------------------------------

Vddd  vddd    0 {vddd}

Vclk  clk_src 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
Rclk  clk_src clk 1k

Vrst  rst_src 0 PWL(0 0 1u 0 1.005u {vddd})
Rrst  rst_src rst_n 1k

Ven   en_src  0 PWL(0 0 5u 0 5.005u {vddd} 300u {vddd} 300.005u 0)
Ren   en_src  en 1k

* ------------------------------------------------------------------------------
* Sequencer and level-shifter input stand-ins
* ------------------------------------------------------------------------------

Xseq clk rst_n en vddd 0 bias_en amp_en gate_en ready lirreg_seq

Xload_bias  bias_n  bias_en  vddd 0 sg13g2_inv_1
Xload_amp   amp_n   amp_en   vddd 0 sg13g2_inv_1
Xload_gate  gate_n  gate_en  vddd 0 sg13g2_inv_1
Xload_ready ready_n ready    vddd 0 sg13g2_inv_1
Cbias  bias_en  0 5f
Camp   amp_en   0 5f
Cgate  gate_en  0 5f
Cready ready    0 5f

* ------------------------------------------------------------------------------
* Analysis and figures
* ------------------------------------------------------------------------------

.save v(en) v(bias_en) v(amp_en) v(gate_en) v(ready)
.tran 50n 310u

.meas tran en_on      when v(en)={vddd/2}      rise=1
.meas tran bias_on    when v(bias_en)={vddd/2} rise=1
.meas tran amp_on     when v(amp_en)={vddd/2}  rise=1
.meas tran gate_on    when v(gate_en)={vddd/2} rise=1
.meas tran ready_on   when v(ready)={vddd/2}   rise=1
.meas tran t_bias_us  param='(bias_on - en_on)*1e6'
.meas tran t_amp_us   param='(amp_on - en_on)*1e6'
.meas tran t_gate_us  param='(gate_on - en_on)*1e6'
.meas tran t_ready_us param='(ready_on - en_on)*1e6'

.meas tran en_off        when v(en)={vddd/2}      fall=1
.meas tran gate_off      when v(gate_en)={vddd/2} fall=1
.meas tran amp_off       when v(amp_en)={vddd/2}  fall=1
.meas tran bias_off      when v(bias_en)={vddd/2} fall=1
.meas tran t_gate_off_us param='(gate_off - en_off)*1e6'
.meas tran t_amp_off_us  param='(amp_off - en_off)*1e6'
.meas tran t_bias_off_us param='(bias_off - en_off)*1e6'
.meas tran order_ok      param='(gate_off <= amp_off) && (amp_off <= bias_off) ? 1 : 0'

.end
