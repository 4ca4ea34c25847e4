* lirreg bias generator start-up from BIAS_EN
* ------------------------------------------------------------------------------
* bias.sp  --  enable to tail floor current within 5 %
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 en_level=0
.include lirreg_cells.inc
.include fixture.inc

* ---- BIAS_EN rises at 10 us through 1 k, the other enables stay low ----------
Vbias    bens   0      PWL(0 0 10u 0 10.005u {vddd})
Renb     bens   bias_en  1k
Rena     amp_en  0     1k
Reng     gate_en 0     1k

Xbias  vin 0 vref bon boff itail isink ibuf iceil ilim ilg bgood            lirreg_bias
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
Cgate    gate   0      13p
Cao      ao     0      0.2p

.option method=gear reltol=1e-4
.save i(vmeter) v(bgood)

.control
tran 10n 60u
let itail = i(vmeter)
meas tran ifinal avg itail from=50u to=60u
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
