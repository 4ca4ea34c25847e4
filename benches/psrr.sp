* lirreg supply rejection at 20 mA
* ------------------------------------------------------------------------------
* psrr.sp  --  VIN to VOUT rejection at 10 kHz and 100 kHz
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 iload=20m en_level={vddd}
.include lirreg_cells.inc
.include fixture.inc
.include static_enables.inc

Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 pgood lirreg
Cpgood   pgood  0      5f
Rload    vout   0      {1.2/iload}

.option method=gear rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
alter vsupply ac = 1
optran 0 0 0 50n 300u 50u
ac dec 10 100 10meg
let rejection = -db(v(vout) / v(vin))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_100k_db find rejection at=100k
wrdata psrr.dat rejection
.endc
.end
