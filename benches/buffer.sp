* lirreg_buffer follower source-gate voltage with the pass device at 20 mA
* ------------------------------------------------------------------------------
* buffer.sp  --  follower Vsg at the 20 mA gate level
* ------------------------------------------------------------------------------

.param vdd=3.3

* ---- supply and enable --------------------------------------------------------
Vsupply  vsup   0      {vdd}
Rsupply  vsup   vin    50m
Raon     vin    aon    1k

* ---- bias currents of lirreg at 20 mA -----------------------------------------
Ibuf     ibuf   0      9.3u
Rbuf     ibuf   0      100meg
Ilim     ilim   0      7.2u
Rlim     ilim   0      100meg

* ---- amplifier output and folded node through 10 k ----------------------------
Vao      aos    0      0.8
Rao      aos    ao     10k
Vd1      d1s    0      1.0
Rd1      d1s    d1     10k

Xdut vin 0 ao gate ibuf aon d1 mg la ilim lirreg_buffer

* ---- pass device into 60 Ohm, gate route --------------------------------------
XMP      vout   gate   vin    vin    sg13_hv_pmos w=5000u l=0.5u ng=1000
Rload    vout   0      60
Cgate    gate   0      1p

* ---- limit replica feeding LA -------------------------------------------------
XMR1     la     la     vin    vin    sg13_hv_pmos w=1u    l=0.5u ng=1

* ---- amplifier mirror loads on MG ---------------------------------------------
XML1A    nml    mg     vin    vin    sg13_hv_pmos w=10u   l=0.5u ng=1
XML1B    nml    mg     vin    vin    sg13_hv_pmos w=10u   l=0.5u ng=1
XML1C    nml    mg     vin    vin    sg13_hv_pmos w=10u   l=0.5u ng=1
XML1D    nml    mg     vin    vin    sg13_hv_pmos w=10u   l=0.5u ng=1
XML2A    nml    mg     vin    vin    sg13_hv_pmos w=10u   l=0.5u ng=1
XML2B    nml    mg     vin    vin    sg13_hv_pmos w=10u   l=0.5u ng=1
XML2C    nml    mg     vin    vin    sg13_hv_pmos w=10u   l=0.5u ng=1
XML2D    nml    mg     vin    vin    sg13_hv_pmos w=10u   l=0.5u ng=1
Rml      nml    0      10k

.save v(gate) v(ao) v(vout)

* The AO source is swept and the figure is read where the 60 Ohm load carries
* 20 mA, which stands in for the loop without an ideal amplifier.
.control
dc vao 0 3 1m
let vsg = v(gate) - v(ao)
meas dc follower_vsg_v find vsg when v(vout)=1.2
.endc
.end
