* lirreg regulation, sequencer acting, slow load ramps
* ------------------------------------------------------------------------------
* regulate.sp  --  output at 10, 20 and 0.1 mA after wake-up
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 vin_at=0 en_at=20u
.include lirreg_cells.inc
.include sequencer.inc
.include supply_ramp.inc

Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 lirreg

* ---- core load: wake at 10 mA, ramp to 20 mA, then to 0.1 mA -----------------
* The ramps are slow because the regulator cannot sink: after a fast drop to
* 0.1 mA the output would come down only through the load.
Vset     iset   0      PWL(0 10m 320u 10m 420u 20m 520u 20m 820u 0.1m)
Bload    vout   0      I = v(iset) * min(1, max(v(vout), 0) / 0.6)

.option method=gear reltol=1e-4
.save v(vout)

.control
tran 1u 1.1m
meas tran v10 find v(vout) at=315u
meas tran v20 find v(vout) at=515u
meas tran v01 find v(vout) at=1.09m
echo "vout_v = $&v10"
echo "vout_v = $&v20"
echo "vout_v = $&v01"
let drop = abs(v01 - v20) * 1e3
echo "load_regulation_mv = $&drop"
.endc
.end
