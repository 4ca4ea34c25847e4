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
alter vsupply ac = 1
optran 0 0 0 50n 300u 50u
ac dec 10 100 10meg

* A ramp that ends in NaN node voltages, as one did at fast_hot in the CI run
* of 9578d20, is run once more with 25 ns steps; a second loss leaves the
* figures missing.
strcmp found $curplot ac1
if $found = 0
  echo sweep on the first ramp
else
  optran 0 0 0 25n 300u 50u
  ac dec 10 100 10meg
end
let rejection = -db(v(vout) / v(vin))
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_100k_db find rejection at=100k
.endc
.end
