* lirreg adaptive bias tail share at 4 uA of sense current
* ------------------------------------------------------------------------------
* adaptive.sp  --  tail current over sense current, block alone
* ------------------------------------------------------------------------------

* ---- supply and enables ---------------------------------------------------------
Vsupply  vsup   0      {vdd}
Rsupply  vsup   vin    50m
Raon     vin    aon    1k
Raoff    aoff   0      1k

* ---- sense current, 4 uA as from the pass at 4 mA ---------------------------------
Isense   vin    nsrc   4u
Rsrcpar  vin    nsrc   100meg
Rsense   nsrc   nsmeter 1k
Vmsense  nsmeter sense 0

* ---- bias floors: ceiling unit 1 uA, limit level shift 2 uA, stack foot 1 uA -------
Iceil    vin    nceil  1u
Rceilpar vin    nceil  100meg
Rceil    nceil  iceil  1k
Ilg      vin    nlg    2u
Rlgpar   vin    nlg    100meg
Rlg      nlg    ilg    1k
Ilim     nlim   0      1u
Rlimpar  nlim   0      100meg
Rlim     ilim   nlim   1k

* ---- amplifier output and regulator output held ---------------------------------
Vao      nao    0      1.5
Rao      nao    ao     10k
Vvout    nvout  0      1.2
Rvout    nvout  vout   1k

Xadp  vin 0 vout sense itail isink ibuf iceil ilim ilg ao aon aoff  lirreg_adaptive

* ---- next stages: the tail, sink and pull-up diodes --------------------------------
Vmtail   vin    ntail  0
XMtail   itail  itail  ntail  ntail  sg13_hv_pmos w=4u l=1u ng=1
XMsink   isink  isink  0      0      sg13_hv_nmos w=8u l=4u ng=4
XMbuf    ibuf   ibuf   vin    vin    sg13_hv_pmos w=2u l=1u ng=2

.option method=gear reltol=1e-4
.save i(vmtail) i(vmsense)

* The operating point is the filter's settled state, which a transient would
* reach only after some 13 time constants of 4.4 MOhm and 5 pF.
.control
op
let tail_ratio = i(vmtail) / i(vmsense)
print tail_ratio
.endc
.end
