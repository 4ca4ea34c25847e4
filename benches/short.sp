* lirreg output held low by a short or a heavy resistive load
* ------------------------------------------------------------------------------
* short.sp  --  VIN current with the output held near 0 V
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 en_level={vddd} rshort=0.1
.include lirreg_cells.inc
.include fixture.inc

* Enables rise together at 10 us, so the run starts from the off state. With the
* fold-back, a 15 Ohm load has two stable points (near 0.5 and 0.7 V at tt), and
* an operating point solved with everything on cannot tell them apart; waking
* into the load finds the one a real start-up reaches.
Venable  ens    0      PWL(0 0 10u 0 10.01u {en_level})
Renb     ens    bias_en  1k
Rena     ens    amp_en   1k
Reng     ens    gate_en  1k

Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 lirreg
Rshort   vout   0      {rshort}

.option method=gear reltol=1e-4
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
