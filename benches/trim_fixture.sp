* lirreg trim fixture, included by the trim routine
* ------------------------------------------------------------------------------
* trim_fixture.sp  --  regulator with trim pins from trim0 to trim3
* ------------------------------------------------------------------------------

.param trim0=0 trim1=0 trim2=0 trim3=1 iload=10m

Vsupply  vsup   0      {vdd}
Rsupply  vsup   vin    50m
Csupply  vin    0      100n
Vlogic   vddds  0      {vddd}
Rlogic   vddds  vddd   1
Clogic   vddd   0      100p
Vrefsrc  vrefs  0      0.6
Rref     vrefs  vref   1k

* The run wakes from the off state: an operating point solved with everything
* on failed for some mismatch seeds.
.param en_level={vddd}
.include staggered_enables.inc

Vtrim0   tdrv0  0      {trim0*vddd}
Vtrim1   tdrv1  0      {trim1*vddd}
Vtrim2   tdrv2  0      {trim2*vddd}
Vtrim3   tdrv3  0      {trim3*vddd}
Rtrim0   tdrv0  trim0  1k
Rtrim1   tdrv1  trim1  1k
Rtrim2   tdrv2  trim2  1k
Rtrim3   tdrv3  trim3  1k

Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 pgood lirreg
Cpgood   pgood  0      5f
Rload    vout   0      {1.2/iload}
Cout     vout   nesr   1u
Resr     nesr   0      20m

* With the enables low many nodes are held only by off channels, and at some
* mismatch seeds the operating point diverged; 1 TOhm to ground at every node
* lets each seed converge, as in the loop bench. gmin of 100 pS let five runs
* that had stopped at the clamp release finish, with the output the same to
* 1 uV as a run at 100 ns steps (doc/failures/bias-good-edge.md).
.option method=gear reltol=1e-4 rshunt=1e12 gmin=1e-10
* At slow_cold and 20 mA the output still moves by about 30 uV between 220 and
* 300 us, under 1 % of a trim step, and by 0.3 mV at 180 us.
.save v(vout)
* Steps of at most 0.2 us keep the solver ahead of the bias-good snap, where a
* few mismatch seeds stopped with steps grown to 1 us; the run takes about 15 %
* longer (doc/failures/bias-good-edge.md).
.control
tran 1u 240u 0 0.2u
meas tran vout_v avg v(vout) from=220u to=240u
.endc
