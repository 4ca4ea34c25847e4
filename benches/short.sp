* lirreg output held low by a short or a heavy resistive load
* ------------------------------------------------------------------------------
* short.sp  --  VIN current with the output held near 0 V
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 en_level={vddd} rshort=0.1
.include lirreg_cells.inc
.include fixture.inc

* The run wakes from the off state. With the fold-back, a 15 Ohm load has two
* stable points (near 0.5 and 0.7 V at tt), and an operating point solved with
* everything on cannot tell them apart; waking into the load finds the one a
* real start-up reaches.
.include staggered_enables.inc

Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 pgood lirreg
Cpgood   pgood  0      5f
Rshort   vout   0      {rshort}

* 1 TOhm at every node and gmin of 100 pS, as in the trim fixture, for the
* nodes held only by off channels before the enables rise.
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-10
.save v(vout) i(vsupply)

.control
tran 100n 300u
let iin = -i(vsupply) * 1e3
meas tran ishort_ma avg iin from=250u to=300u
meas tran ishort_max max iin from=250u to=300u
meas tran ishort_min min iin from=250u to=300u
let ishort_pp_ma = ishort_max - ishort_min
print ishort_pp_ma
.endc
.end
