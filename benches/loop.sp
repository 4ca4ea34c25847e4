* lirreg loop gain, Middlebrook double injection at the divider input
* ------------------------------------------------------------------------------
* loop.sp  --  phase margin at one load current
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 iload=1m vac=1 iac=0
.include lirreg_cells.inc
.include fixture.inc

* ---- enables held on through 1 k ---------------------------------------------
Renb     vddd   bias_en  1k
Rena     vddd   amp_en   1k
Reng     vddd   gate_en  1k

Xdut vin 0 vddd vref vout vsns bias_en amp_en gate_en trim0 trim1 trim2 trim3 lirreg_core

* ---- load, resistive for a clean operating point ------------------------------
Rload    vout   0      {1.2/iload}

* ---- loop break: return side VOUT, input side the divider top -----------------
Vret     vout   node   dc 0
Vinj     node   vsns   dc 0 ac {vac}
Iinj     0      node   dc 0 ac {iac}

.option method=trap reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
* Gmin and source stepping stall on this circuit, so both operating points
* come from the transient ramp straight away, by the trapezoidal rule: with
* Gear the ramp lost the operating point of one slow_cold mismatch sample at
* 5 mA (doc/failures/loop-operating-point.md). reset clears the setting.
optran 0 0 0 100n 300u 50u
ac dec 20 10 100meg
alterparam vac=0
alterparam iac=1
reset
optran 0 0 0 100n 300u 50u
ac dec 20 10 100meg
let tv = -ac1.v(vout) / ac1.v(vsns)
let ti = -ac2.i(vret) / ac2.i(vinj)
let av = ac1.v(xdut.gate) / ac1.v(xdut.vfb)
let buffer = ac1.v(xdut.gate) / ac1.v(xdut.ao)
let divider = ac1.v(xdut.vfb) / ac1.v(vsns)
wrdata middlebrook.dat tv ti
wrdata amp.dat av
let bufdb = db(buffer)
let bufref = bufdb[0] - 3
meas ac fg_hz when bufdb=bufref fall=1
let divdb = db(divider)
let divdev = abs(divdb - divdb[0])
meas ac divider_dev_db max divdev from=10 to=10meg
.endc
.end
