* lirreg bias generator start-up from BIAS_EN
* ------------------------------------------------------------------------------
* bias.sp  --  enable to tail floor current within 5 %
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 en_level=0 vin_at=0
.include lirreg_cells.inc

* ---- supplies: VIN present, or from 0 at vin_at in 20 us ----------------------
* With VIN late the enable is already high, so nothing resets the bias-good
* node before the core runs.
.param vin_start={vin_at > 0 ? 0 : vdd}
.param tstop={vin_at > 0 ? vin_at + 60u : 60u}
Vsupply  vsup   0      PWL(0 {vin_start} {vin_at+1n} {vin_start} {vin_at+20u} {vdd})
Rsupply  vsup   vin    50m
Csupply  vin    0      100n
Vlogic   vddds  0      {vddd}
Rlogic   vddds  vddd   1
Clogic   vddd   0      100p

* ---- reference through 1 k --------------------------------------------------
Vrefsrc  vrefs  0      0.6
Rref     vrefs  vref   1k

* ---- BIAS_EN rises at 10 us through 1 k, the other enables stay low ----------
Vbias    bens   0      PWL(0 0 10u 0 10.005u {vddd})
Renb     bens   bias_en  1k
Rena     amp_en  0     1k
Reng     gate_en 0     1k

Xbias  vin 0 vref bon boff itail isink ibuf iceil ilim ilg bgood ipg        lirreg_bias
Xsw    vin 0 vddd bias_en amp_en gate_en bgood gate ao vout bon boff aon aoff  lirreg_switches

* ---- next stages: the diodes that take each floor current --------------------
Vmeter   vin    ntail  0
XMtail   itail  itail  ntail  ntail  sg13_hv_pmos w=4u l=1u ng=1
XMsinkc  isink  isink  nsink  0      sg13_hv_nmos w=1u l=1u ng=1
XMsinkd  nsink  nsink  0      0      sg13_hv_nmos w=4u l=2u ng=2
XMbuf    ibuf   ibuf   vin    vin    sg13_hv_pmos w=2u l=1u ng=1
XMceil   iceil  iceil  0      0      sg13_hv_nmos w=1u l=1u ng=1
XMlim    ilim   ilim   vin    vin    sg13_hv_pmos w=4u l=2u ng=1
XMlg     ilg    ilg    0      0      sg13_hv_nmos w=2u l=1u ng=1
XMpg     ipg    ipg    vin    vin    sg13_hv_pmos w=1u l=2u ng=1
Cgate    gate   0      13p
Cao      ao     0      0.2p
Cout     vout   0      1u

.option method=gear reltol=1e-4
.csparam tstop={tstop}
.save i(vmeter) v(bgood) v(vin)

.control
tran 10n $&tstop
let itail = i(vmeter)
let twindow = tstop - 10e-6
meas tran ifinal avg itail from=$&twindow to=$&tstop
let outside = abs(itail - ifinal) gt 0.05 * abs(ifinal)
let tin = vecmax(outside * time)
let settle_us = (tin - 10u) * 1e6
print settle_us
meas tran bgood_at when v(bgood)=1.65 rise=1
let bgood_us = (bgood_at - 10u) * 1e6
print bgood_us
let itail_ua = ifinal * 1e6
print itail_ua
let bgood_margin_us = bgood_us - settle_us
print bgood_margin_us
.endc
.end
