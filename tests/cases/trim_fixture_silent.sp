* ------------------------------------------------------------------------------
* trim_fixture_silent.sp  --  trim fixture printing the output under another name
* ------------------------------------------------------------------------------

vin    vin    0 {vdd}
vddd   vddd   0 {vddd}
vtrim0 trim0  0 {trim0 * vddd}
vtrim1 trim1  0 {trim1 * vddd}
vtrim2 trim2  0 {trim2 * vddd}
vtrim3 trim3  0 {trim3 * vddd}

xdut vin 0 vddd 0 vout vddd vddd vddd trim0 trim1 trim2 trim3 lirreg
iload vout 0 {iload}

.control
op
print v(vout)
.endc
