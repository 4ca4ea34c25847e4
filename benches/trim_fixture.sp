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

* Enables rise from 10 us in the sequencer's order and spacing at 1 MHz (bias,
* amplifier 16 clocks later, gate 8 after that), so the run starts from the off
* state. An operating point solved with everything on failed for some mismatch
* seeds, and with all three enables rising together the transient stopped at
* the clamp release on some seeds (doc/failures/bias-good-edge.md).
Venb     enbs   0      PWL(0 0 10u 0 10.01u {vddd})
Vena     enas   0      PWL(0 0 26u 0 26.01u {vddd})
Veng     engs   0      PWL(0 0 34u 0 34.01u {vddd})
Renb     enbs   bias_en  1k
Rena     enas   amp_en   1k
Reng     engs   gate_en  1k
Vtrim0   tdrv0  0      {trim0*vddd}
Vtrim1   tdrv1  0      {trim1*vddd}
Vtrim2   tdrv2  0      {trim2*vddd}
Vtrim3   tdrv3  0      {trim3*vddd}
Rtrim0   tdrv0  trim0  1k
Rtrim1   tdrv1  trim1  1k
Rtrim2   tdrv2  trim2  1k
Rtrim3   tdrv3  trim3  1k

Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 lirreg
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
.control
tran 1u 240u
meas tran vout_v avg v(vout) from=220u to=240u
.endc
