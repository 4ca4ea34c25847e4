* lirreg quiescent current, no load
* ------------------------------------------------------------------------------
* iq.sp  --  idle current from VIN, enables static
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 en_level={vddd}
.include lirreg_cells.inc
.include fixture.inc
.include static_enables.inc

Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 pgood lirreg
Cpgood   pgood  0      5f

.option method=gear reltol=1e-4
.save v(vout) i(vsupply)

.control
tran 1u 400u
let iin = -i(vsupply)
meas tran iavg avg iin from=300u to=400u
let iq_ua = iavg * 1e6
print iq_ua
.endc
.end
