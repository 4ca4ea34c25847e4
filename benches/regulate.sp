* lirreg regulation, sequencer acting, slow load ramps
* ------------------------------------------------------------------------------
* regulate.sp  --  output at 0.1, 10 and 20 mA after wake-up
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 vin_at=0 vin_rise=20u dip_at=0 vin_dip=1.5 dip_edge=2u dip_hold=50u en_at=20u
.include lirreg_cells.inc
.include sequencer.inc
.include supply_ramp.inc

Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 pgood lirreg

* ---- core load: wake at 0.1 mA, ramp to 10 mA, then to 20 mA -----------------
* The light load comes first because the regulator cannot sink: after a drop to
* 0.1 mA the output would come down only through the load, for most of 1 ms.
Vset     iset   0      PWL(0 0.1m 320u 0.1m 340u 10m 400u 10m 420u 20m)
Bload    vout   0      I = v(iset) * min(1, max(v(vout), 0) / 0.6)

.option method=gear reltol=1e-4
.save v(vout)

.control
tran 1u 485u
meas tran v01 find v(vout) at=318u
meas tran v10 find v(vout) at=398u
meas tran v20 find v(vout) at=480u
echo "vout_v = $&v10"
echo "vout_v = $&v20"
echo "vout_v = $&v01"
let drop = abs(v01 - v20) * 1e3
echo "load_regulation_mv = $&drop"
.endc
.end
