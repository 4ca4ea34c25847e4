* lirreg load step, 0.2 mA to ihigh and back with 1 us edges
* ------------------------------------------------------------------------------
* step.sp  --  undershoot, overshoot and settling to 1 mV
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 vin_at=0 en_level={vddd} ihigh=20m
.include lirreg_cells.inc
.include fixture.inc
.include static_enables.inc

Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 pgood lirreg
Cpgood   pgood  0      5f

* ---- load steps at 300 us and 400 us ------------------------------------------
Vset     iset   0      PWL(0 0.2m 300u 0.2m 301u {ihigh} 400u {ihigh} 401u 0.2m)
Bload    vout   0      I = v(iset) * min(1, max(v(vout), 0) / 0.6)

.option method=gear reltol=1e-4
.save v(vout)

.control
set wr_singlescale
set wr_vecnames
tran 50n 600u
meas tran vlight find v(vout) at=299u
meas tran vmin min v(vout) from=300u to=400u
meas tran vheavy find v(vout) at=399u
meas tran vmax max v(vout) from=400u to=600u
let undershoot_mv = (vlight - vmin) * 1e3
let overshoot_mv = (vmax - vheavy) * 1e3
print undershoot_mv overshoot_mv
wrdata step.dat v(vout)
.endc
.end
