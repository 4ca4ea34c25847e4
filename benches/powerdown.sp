* lirreg power-down current, every enable low, VDDD present
* ------------------------------------------------------------------------------
* powerdown.sp  --  VIN current and gate stress while off
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 en_level=0
.include lirreg_cells.inc
.include fixture.inc
.include static_enables.inc

Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 lirreg

.option method=gear reltol=1e-4
.save v(vout) v(vin) v(xdut.gate) i(vsupply)
.save v(xdut.xcore.xsw.clamp_off) v(xdut.xcore.xsw.release_n) v(xdut.xcore.bgood)
.save v(xdut.xcore.xsw.bias_x) v(xdut.xcore.xsw.bias_y) v(xdut.xcore.xsw.gate_x) v(xdut.xcore.xsw.gate_y)
.save v(xdut.xcore.bon) v(xdut.xcore.boff) v(xdut.xcore.aon) v(xdut.xcore.aoff)
.save v(xdut.xcore.xbias.bgn) v(xdut.xcore.xbias.su)

.control
tran 1u 300u
let iin = -i(vsupply)
meas tran iavg avg iin from=200u to=300u
let ipd_ua = iavg * 1e6
print ipd_ua
.include gate_stress.inc
meas tran vout_off_v max v(vout) from=200u to=300u
.endc
.end
