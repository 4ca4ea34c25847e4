* lirreg wake-up with the sequencer acting
* ------------------------------------------------------------------------------
* wakeup.sp  --  enable to output settled, inrush and device stress
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 iload=10m vin_at=0 en_at=20u
.include lirreg_cells.inc
.include sequencer.inc
.include supply_ramp.inc

Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 lirreg

* ---- core load: constant current above 0.6 V, resistive below --------------
Bload    vout   0      I = {iload} * min(1, max(v(vout), 0) / 0.6)

.option method=gear reltol=1e-4
* VIN arriving late turns the HV switches on within a few ns; steps under
* 100 ns carry the solver through it (at 250 ns it stops near 235 us)
.csparam vin_late={vin_at}
.save v(vout) v(vin) v(ready) i(vsupply)

* Ready comes from the sequencer's count near 302 us, and the run ends 58 us
* later with the final-value window after ready. With VIN late the output only
* starts near 240 us, so that run is 440 us long.
.control
.include stress_record.inc
if vin_late > 0
  tran 100n 440u
  let tend = 440e-6
else
  tran 250n 360u
  let tend = 360e-6
end
let tfinal = tend - 10e-6
wrdata wake.dat v(vout)
wrdata stress.dat $stress_nodes

* inrush, en rises at 20 us
let iin = -i(vsupply) * 1e3
meas tran inrush_ma max iin from=20u to=$&tend
meas tran ready_at when v(ready)=0.6 rise=1
let ready_us = (ready_at - 20e-6) * 1e6
print ready_us

* ready must come after the output has settled within 2 %
meas tran vfinal avg v(vout) from=$&tfinal to=$&tend
let outside = abs(v(vout) - vfinal) gt 0.02 * vfinal
let settled_at = vecmax(outside * time)
let ready_margin_us = (ready_at - settled_at) * 1e6
print ready_margin_us
.endc
.end
