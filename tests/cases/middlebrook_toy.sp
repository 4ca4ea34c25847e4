* Middlebrook double injection on an ideal two-pole loop
* ------------------------------------------------------------------------------
* middlebrook_toy.sp  --  ideal loop for the injection convention test
* ------------------------------------------------------------------------------
*
* Forward path from the loop input (in) to the return side (ret):
*   divider 5k/5k (beta 0.5, 10k load), gain -1000 with a 1 MHz pole,
*   unity buffer, 2k source resistance, 100n at the return node.
* Loop gain T = 500 / (1 + j f/1MHz) * Zload / (2k + Zload),
* where Zload = 10k || 100n.

.param vac=1 iac=0

rtop   in   fb   5k
rbot   fb   0    5k
eamp   amp  0    0 fb 1000
rpole  amp  gate 1k
cpole  gate 0    159.1549p
ebuf   drive 0   gate 0 1
rsrc   drive ret 2k
cret   ret  0    100n

* loop break
vret   ret  node dc 0
vinj   node in   dc 0 ac {vac}
iinj   0    node dc 0 ac {iac}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
alterparam vac=0
alterparam iac=1
reset
ac dec 20 10 100meg
let tv = -ac1.v(ret) / ac1.v(in)
let ti = -ac2.i(vret) / ac2.i(vinj)
let av = ac1.v(gate) / ac1.v(fb)
wrdata middlebrook.dat tv ti
wrdata amp.dat av
.endc

.end
