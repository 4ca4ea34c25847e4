lirreg sequencer co-simulation bench
* ------------------------------------------------------------------------------
* sequencer.sp  --  wake-up, power good and shutdown timing of the sequencer
* ------------------------------------------------------------------------------

* ready_clocks is READY_CLOCKS of rtl/lirreg_sequencer.sv
.param vdd=3.3 vddd=1.2 period=1u ready_clocks=32
.csparam period={period}
.csparam ready_clocks={ready_clocks}

.include sequencer.inc

* ------------------------------------------------------------------------------
* Supply and stimuli
* ------------------------------------------------------------------------------

Vddd  vddd    0 {vddd}

Vclk  clk_src 0 PULSE(0 {vddd} 0.5u 5n 5n 495n {period})
Rclk  clk_src clk 1k

Vrst  rst_src 0 PWL(0 0 1u 0 1.005u {vddd})
Rrst  rst_src rst_n 1k

Ven   en_src  0 PWL(0 0 5u 0 5.005u {vddd} 170u {vddd} 170.005u 0)
Ren   en_src  en 1k

* Power good crosses VDDD/2 50 ns before a clock edge where it rises and 50 ns
* after one where it falls, which gives the shortest delay to ready and the
* longest to its drop. The low from 110.55 to 113.45 us falls in the middle of
* the restarted count.
Vgood good_src 0 PWL(0 0
+                    40.45u 0      40.455u {vddd}
+                    90.55u {vddd} 90.555u 0
+                   100.45u 0     100.455u {vddd}
+                   110.55u {vddd} 110.555u 0
+                   113.45u 0     113.455u {vddd})
Rgood good_src power_good 1k

* ------------------------------------------------------------------------------
* Sequencer and level-shifter input stand-ins
* ------------------------------------------------------------------------------

Xseq clk rst_n en power_good vddd 0 bias_en amp_en gate_en ready lirreg_seq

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

.save v(vddd) v(en) v(power_good) v(bias_en) v(amp_en) v(gate_en) v(ready)
.tran 50n 180u

.control
run

meas tran vddd_level find v(vddd) at=1u
let half = vddd_level/2

* Each event is preset to -1 and the figures that use it are reported as
* failed if it stays there, because ngspice keeps the old value of a measure
* that finds no event.
let en_on      = -1
let bias_on    = -1
let amp_on     = -1
let gate_on    = -1
let ready_on   = -1
let en_off     = -1
let gate_off   = -1
let amp_off    = -1
let bias_off   = -1
let good_on    = -1
let good_off   = -1
let good_back  = -1
let ready_off  = -1
let ready_back = -1

* wake-up
meas tran en_on    when v(en)=$&half      rise=1
meas tran bias_on  when v(bias_en)=$&half rise=1
meas tran amp_on   when v(amp_en)=$&half  rise=1
meas tran gate_on  when v(gate_en)=$&half rise=1
if en_on lt 0 | bias_on lt 0 | amp_on lt 0 | gate_on lt 0
  echo "t_bias_us = failed"
  echo "t_amp_us = failed"
  echo "t_gate_us = failed"
else
  let t_bias_us = (bias_on - en_on)*1e6
  let t_amp_us  = (amp_on - en_on)*1e6
  let t_gate_us = (gate_on - en_on)*1e6
  echo "t_bias_us = $&t_bias_us"
  echo "t_amp_us = $&t_amp_us"
  echo "t_gate_us = $&t_gate_us"
end

* ready after power good rises
meas tran good_on  when v(power_good)=$&half rise=1
meas tran ready_on when v(ready)=$&half      rise=1
if good_on lt 0 | ready_on lt 0 | ready_on lt good_on
  echo "ready_delay_clocks = failed"
else
  let ready_delay_clocks = (ready_on - good_on)/period
  echo "ready_delay_clocks = $&ready_delay_clocks"
end

* ready dropped by power good, with ready high
meas tran good_off  when v(power_good)=$&half fall=1
meas tran ready_off when v(ready)=$&half      fall=1
if good_off lt 0 | ready_off lt 0 | ready_on lt 0 | ready_on gt good_off | ready_off lt good_off
  echo "ready_drop_clocks = failed"
else
  let ready_drop_clocks = (ready_off - good_off)/period
  echo "ready_drop_clocks = $&ready_drop_clocks"
end

* shutdown
meas tran en_off   when v(en)=$&half      fall=1
meas tran gate_off when v(gate_en)=$&half fall=1
meas tran amp_off  when v(amp_en)=$&half  fall=1
meas tran bias_off when v(bias_en)=$&half fall=1
if en_off lt 0 | gate_off lt 0 | amp_off lt 0 | bias_off lt 0
  echo "t_gate_off_us = failed"
  echo "t_amp_off_us = failed"
  echo "t_bias_off_us = failed"
  echo "order_ok = failed"
else
  let t_gate_off_us = (gate_off - en_off)*1e6
  let t_amp_off_us  = (amp_off - en_off)*1e6
  let t_bias_off_us = (bias_off - en_off)*1e6
  let order_ok = (gate_off le amp_off) & (amp_off le bias_off)
  echo "t_gate_off_us = $&t_gate_off_us"
  echo "t_amp_off_us = $&t_amp_off_us"
  echo "t_bias_off_us = $&t_bias_off_us"
  echo "order_ok = $&order_ok"
end

* Restart: power good returns, falls during the count and returns again.
* Ready must rise next a full count after the last return, and gate_en must
* stay high until en falls.
meas tran good_back  when v(power_good)=$&half rise=3
meas tran ready_back when v(ready)=$&half      rise=2
if good_back lt 0 | ready_back lt 0 | gate_off lt 0 | en_off lt 0
  echo "ready_restart_ok = failed"
else
  let restart_clocks = (ready_back - good_back)/period
  let full_count = (restart_clocks ge ready_clocks + 1) & (restart_clocks le ready_clocks + 2)
  let ready_restart_ok = full_count & (gate_off gt en_off)
  echo "ready_restart_clocks = $&restart_clocks"
  echo "ready_restart_ok = $&ready_restart_ok"
end
.endc

.end
