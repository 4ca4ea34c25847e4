* lirreg wake-up with the sequencer acting
* ------------------------------------------------------------------------------
* wakeup.sp  --  enable to ready, VIN late, ramped or dipping, inrush, stress
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 iload=10m en_at=20u
.param vin_at=0 vin_rise=20u dip_at=0 vin_dip=1.5 dip_edge=2u dip_hold=50u short_at=0
.include lirreg_cells.inc
.include sequencer.inc
.include supply_ramp.inc

Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 pgood lirreg

* ---- core load: constant current above 0.6 V, resistive below --------------
Bload    vout   0      I = {iload} * min(1, max(v(vout), 0) / 0.6)

* ---- with short_at set, a 0.1 Ohm short for 50 us, 1 us edges ----------------
* vshort holds the short's conductance in siemens.
.param short_start={short_at > 0 ? short_at : 1}
Vshort   vshort 0      PWL(0 0 {short_start} 0 {short_start+1u} 10 {short_start+51u} 10
+                          {short_start+52u} 0)
Bshort   vout   0      I = v(vout) * v(vshort)

* ---- run length ---------------------------------------------------------------
* Ready follows power good by 33 clocks. A plain wake-up has it by 240 us at
* slow_cold and 20 mA, 173 us at 10 mA and 130 us at 0.1 mA, VIN 200 us late
* by 432 us, and a dip or a short about 65 us after its end. Each run ends
* 35 us or more after that, with the final-value window in its last 10 us. A
* 1 ms VIN ramp ends 70 us after VIN is up. The event is the enable, VIN's
* arrival or the end of the dip or short.
.param dip_end={dip_at + 2*dip_edge + dip_hold}
.param tevent={dip_at > 0 ? dip_end : short_at > 0 ? short_at + 52u : vin_at > 0 ? vin_at : en_at}
.param twake={iload > 15m ? 300u : iload > 2m ? 240u : 200u}
.param tstop={dip_at > 0 ? dip_end + 100u : short_at > 0 ? short_at + 180u : vin_rise > 100u ? vin_at + vin_rise + 70u : vin_at > 0 ? 480u : twake}

* VIN arriving late in 20 us turns the HV switches on within a few ns; steps
* under 100 ns carry the solver through it (at 250 ns it stopped near 235 us).
* The fast dip and the short keep the same steps, with which they were proven.
.param tstep={((vin_at > 0 && vin_rise < 100u) || (dip_at > 0 && dip_edge < 100u) || short_at > 0) ? 100n : 250n}

.option method=gear reltol=1e-4
.csparam dip_at={dip_at}
.csparam tevent={tevent}
.csparam tevent_start={dip_at > 0 ? dip_at : short_at}
.csparam short_at={short_at}
.csparam tstop={tstop}
.csparam tstep={tstep}
.save v(vout) v(vin) v(ready) v(pgood) i(vsupply)

.control
.include stress_record.inc
tran $&tstep $&tstop
let tfinal = tstop - 10e-6
wrdata wake.dat v(vout) v(pgood) v(ready)
wrdata stress.dat $stress_nodes

* inrush, en rises at 20 us
let iin = -i(vsupply) * 1e3
meas tran inrush_ma max iin from=20u to=$&tstop
meas tran ready_at when v(ready)=0.6 rise=1
let ready_us = (ready_at - 20e-6) * 1e6
print ready_us

* Through a dip or a short, power good and ready must fall, and ready must come
* back only with the output settled.
if dip_at > 0 | short_at > 0
  meas tran pgood_fall when v(pgood)=0.6 fall=1
  meas tran ready_fall when v(ready)=0.6 fall=1
  meas tran dip_vout_min_v min v(vout) from=$&tevent_start to=$&tstop
  let dip_ready_drop_us = (ready_fall - pgood_fall) * 1e6
  print dip_ready_drop_us dip_vout_min_v
end
meas tran ready_last when v(ready)=0.6 rise=last

* ready must come after the output has settled within 2 %
meas tran vfinal avg v(vout) from=$&tfinal to=$&tstop
let outside = abs(v(vout) - vfinal) gt 0.02 * vfinal
let settled_at = vecmax(outside * time)
let ready_margin_us = (ready_last - settled_at) * 1e6
let recover_us = (settled_at - tevent) * 1e6
print ready_margin_us recover_us
meas tran ready_vin_v find v(vin) at=$&ready_last
print ready_vin_v
.endc
.end
