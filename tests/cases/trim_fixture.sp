* ------------------------------------------------------------------------------
* trim_fixture.sp  --  stand-in trim fixture printing vout_v
* ------------------------------------------------------------------------------

vin    vin    0 {vdd}
vddd   vddd   0 {vddd}
vref   vref   0 0.6
vbias  bias_en 0 {vddd}
vamp   amp_en  0 {vddd}
vgate  gate_en 0 {vddd}
vtrim0 trim0  0 {trim0 * vddd}
vtrim1 trim1  0 {trim1 * vddd}
vtrim2 trim2  0 {trim2 * vddd}
vtrim3 trim3  0 {trim3 * vddd}

xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 lirreg
iload vout 0 {iload}

.control
op
let vout_v = v(vout)
print vout_v
.endc
