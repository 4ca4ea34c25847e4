* lirreg small load step, 1 mA to 2 mA and back with 1 us edges
* ------------------------------------------------------------------------------
* small_step.sp  --  dip and slow tail of a 1 mA load step
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 en_level={vddd} rise_at=100u fall_at=400u stop_at=700u
.include lirreg_cells.inc
.include fixture.inc
.include static_enables.inc

Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 pgood lirreg
Cpgood   pgood  0      5f

* ---- load: 1 mA, a step to 2 mA and back ---------------------------------------
Vset     iset   0      PWL(0 1m {rise_at} 1m {rise_at+1u} 2m {fall_at} 2m {fall_at+1u} 1m)
Bload    vout   0      I = v(iset) * min(1, max(v(vout), 0) / 0.6)

.option method=gear
.csparam rise_at={rise_at}
.csparam fall_at={fall_at}
.csparam stop_at={stop_at}
.save v(vout)

* The run starts from the operating point at 1 mA, where the output moved
* less than 1 nV over 600 us at slow_cold, so 100 us before the rise covers the
* post script's two 20 us windows. The tail after each edge falls with the
* 37 us of the amplifier's share filter at slow_cold and needs the 300 us to
* reach a level that drifts less than 0.2 % of the dip.
.control
set wr_singlescale
set wr_vecnames
* The dip is about 0.6 mV and its settling band 60 uV, half of reltol=1e-4 at
* 1.2 V. reltol=1e-5 is set here rather than by .option, because run.sp
* carries the configuration's reltol=1e-4 on an earlier .option line, which is
* the one that $reltol reads.
option reltol=1e-5
echo "small_step: reltol $reltol"

* The operating point comes from a 300 us transient ramp, as in the loop
* bench: where Newton, gmin and source stepping all fail, ngspice's own
* fallback is short and left one schematic sample still rising at the step.
optran 0 0 0 100n 300u 50u

* Steps up to 500 ns: at slow_cold the figures came within 0.01 us and 0.1 uV
* of those with 100 ns steps, in half the time.
tran 100n $&stop_at 0 500n
wrdata small_step.dat v(vout)
echo $&rise_at $&fall_at > small_step.edges
.endc
.end
