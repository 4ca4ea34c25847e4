* lirreg_erroramp gain from VFB to AO, loop closed at DC only
* ------------------------------------------------------------------------------
* erroramp.sp  --  error amplifier low-frequency gain at 10 mA
* ------------------------------------------------------------------------------

.param vdd=3.3

* ---- supply, reference and enables -------------------------------------------
Vsupply  vsup   0      {vdd}
Rsupply  vsup   vin    50m
Vrefsrc  vrefs  0      0.6
Rref     vrefs  vref   1k
Raon     vin    aon    1k
Raoff    aoff   0      1k

* ---- bias currents of lirreg at 10 mA (tt) ------------------------------------
* ISINK is the 19.5 uA that lirreg's adaptive mirror gives at 10 mA. Much less
* would leave the sinks carrying no more than the pair, and the cascodes starve.
Itail    itail  0      13u
Rtail    itail  0      100meg
Isink    vin    isink  19.5u
Rsink    vin    isink  100meg
Ibuf     ibuf   0      7.6u
Rbuf     ibuf   0      100meg

Xdut vin 0 vfb vref ao d1 mg itail isink aon aoff lirreg_erroramp

* ---- buffer: pull-up diode, mirror-gate replica and follower ----------------
XMBD     ibuf   ibuf   vin    vin    sg13_hv_pmos w=2u  l=1u   ng=2
XMRB     mg     ibuf   vin    vin    sg13_hv_pmos w=1u  l=1u   ng=1
XMRF     0      d1     mg     mg     sg13_hv_pmos w=5u  l=0.5u ng=1
XMBU     gate   ibuf   vin    vin    sg13_hv_pmos w=8u  l=1u   ng=8
XMBF     0      ao     gate   gate   sg13_hv_pmos w=40u l=0.5u ng=8

* ---- pass device into 120 Ohm, divider back to VFB ----------------------------
* The 1 GOhm and 1 uF close the loop below about 0.1 Hz only, so VFB takes the
* AC source and the loop just holds the operating point.
XMP      vout   gate   vin    vin    sg13_hv_pmos w=5000u l=0.5u ng=1000
Rload    vout   0      120
Rtop     vout   vdiv   240k
Rbot     vdiv   0      240k
Rfb      vdiv   vfb    1g
Cfb      vfb    vac    1u
Vac      vac    0      dc 0 ac 1

.option method=gear
.control
op
let ao_v = v(ao)
print ao_v
ac dec 10 1 10meg
let gain = db(v(ao) / v(vfb))
meas ac gain_db find gain at=300
.endc
.end
