* lirreg power-down current, every enable low, VDDD present
* ------------------------------------------------------------------------------
* powerdown.sp  --  VIN current and device stress while off
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 en_level=0
.include lirreg_cells.inc
.include fixture.inc
.include static_enables.inc

Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 pgood lirreg
Cpgood   pgood  0      5f

.option method=gear reltol=1e-4
.save v(vout) v(vin) i(vsupply)

.control
.include stress_record.inc
tran 1u 300u
wrdata stress.dat $stress_nodes
let iin = -i(vsupply)
meas tran iavg avg iin from=200u to=300u
let ipd_ua = iavg * 1e6
print ipd_ua
meas tran vout_off_v max v(vout) from=200u to=300u
.endc
.end
