* Middlebrook double injection on an ideal two-pole loop, broken in two places
* ------------------------------------------------------------------------------
* middlebrook_toy.sp  --  ideal loop for the injection convention test
* ------------------------------------------------------------------------------
*
* Forward path from the loop input (in) to the return side (ret):
*   divider 5k/5k (beta 0.5, 10k load), gain +1000 into 1k and 159.15p
*   (1 MHz pole, split 158.15p on the amplifier's side of the gate break and
*   1p on the gate's), inverting unity buffer, 2k source resistance, 100n at
*   the return node.
* Loop gain T = 500 / (1 + j f/1MHz) * Zload / (2k + Zload),
* where Zload = 10k || 100n, at either break. The amplifier's own response
* v(gate)/v(fb) is +1000 / (1 + j f/1MHz).

rtop   in    fb    5k
rbot   fb    0     5k
eamp   amp   0     fb 0 1000
rpole  amp   drive 1k
cpole  drive 0     158.1549p
cgate  gate  0     1p
ebuf   out   0     0 gate 1
rsrc   out   ret   2k
cret   ret   0     100n

* divider break
vret   ret   node  dc 0
vinj   node  in    dc 0 ac 0
iinj   0     node  dc 0 ac 0

* gate break
vgret  drive gnode dc 0
vginj  gnode gate  dc 0 ac 0
iginj  0     gnode dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
let tv = -ac1.v(ret) / ac1.v(in)
let ti = -ac2.i(vret) / ac2.i(vinj)
let av = ac1.v(gate) / ac1.v(fb)
let gv = -ac3.v(drive) / ac3.v(gate)
let gi = -ac4.i(vgret) / ac4.i(vginj)
wrdata middlebrook.dat tv ti
wrdata gate.dat gv gi
wrdata amp.dat av
.endc

.end
