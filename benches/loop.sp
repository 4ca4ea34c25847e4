* lirreg loop gain, Middlebrook double injection at the divider and at the pass gate
* ------------------------------------------------------------------------------
* loop.sp  --  phase margin at one load current
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 iload=1m
.include lirreg_cells.inc
.include fixture.inc

* ---- enables held on through 1 k ---------------------------------------------
Renb     vddd   bias_en  1k
Rena     vddd   amp_en   1k
Reng     vddd   gate_en  1k

Xdut vin 0 vddd vref vout vsns drive gate bias_en amp_en gate_en trim0 trim1 trim2 trim3 pgood lirreg_core
Cpgood   pgood  0      5f

* ---- load, resistive for a clean operating point ------------------------------
Rload    vout   0      {1.2/iload}

* ---- divider break: return side VOUT, input side the divider top --------------
Vret     vout   node   dc 0
Vinj     node   vsns   dc 0 ac 0
Iinj     0      node   dc 0 ac 0

* ---- gate break: return side the follower, input side the pass gate -----------
Vgret    drive  gnode  dc 0
Vginj    gnode  gate   dc 0 ac 0
Iginj    0      gnode  dc 0 ac 0

.option method=trap reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
* Gmin and source stepping stall on this circuit, so every operating point
* comes from the transient ramp, by the trapezoidal rule: with Gear the ramp
* lost the operating point of one slow_cold mismatch sample at 5 mA
* (doc/failures/loop-operating-point.md). Steps of at most 50 ns: at 100 ns
* the ramp ended in NaN node voltages at slow_cold, 0.1 mA once power good was
* in. The 200 us ramp moves the margin at slow_cold, 1 mA by 0.02 deg from a
* 300 us one.
optran 0 0 0 50n 200u 50u

* The sweep starts at 0.1 Hz so that the amplifier's own response is on an
* axis at its first point even where its inner loop is within a few
* thousandths of one (open-loop pole near 10 Hz).
alter vinj acmag=1
ac dec 20 0.1 100meg
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 0.1 100meg
alter iinj acmag=0
alter vginj acmag=1
ac dec 20 0.1 100meg
alter vginj acmag=0
alter iginj acmag=1
ac dec 20 0.1 100meg

let tv = -ac1.v(vout) / ac1.v(vsns)
let ti = -ac2.i(vret) / ac2.i(vinj)
let av = ac1.v(gate) / ac1.v(xdut.vfb)
let buffer = ac1.v(gate) / ac1.v(xdut.ao)
let divider = ac1.v(xdut.vfb) / ac1.v(vsns)
let gv = -ac3.v(drive) / ac3.v(gate)
let gi = -ac4.i(vgret) / ac4.i(vginj)
wrdata middlebrook.dat tv ti
wrdata gate.dat gv gi
wrdata amp.dat av
let bufdb = db(buffer)
let bufref = bufdb[0] - 3
meas ac fg_hz when bufdb=bufref fall=1
let divdb = db(divider)
let divdev = abs(divdb - divdb[0])
meas ac divider_dev_db max divdev from=10 to=10meg
.endc
.end
