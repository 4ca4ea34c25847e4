* lirreg power-good comparator thresholds
* ------------------------------------------------------------------------------
* pgood.sp  --  rising and falling thresholds, supply current, disable
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 code=8
.include lirreg_cells.inc

* ---- supplies ---------------------------------------------------------------
Vsupply  vsup   0      {vdd}
Rsupply  vsup   vin    50m
Csupply  vin    0      100n
Vlogic   vddds  0      {vddd}
Rlogic   vddds  vddd   1
Clogic   vddd   0      100p

* ammeter on the comparator's own VIN pin
Vpg      vin    vin_pg 0

* ---- reference and trim code through 1 k --------------------------------------
Vrefsrc  vrefs  0      0.6
Rref     vrefs  vref   1k
Vtrim3   trim3s 0      {vddd * floor(code / 8)}
Vtrim2   trim2s 0      {vddd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim1   trim1s 0      {vddd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim0   trim0s 0      {vddd * (code - 2 * floor(code / 2))}
Rtrim3   trim3s trim3  1k
Rtrim2   trim2s trim2  1k
Rtrim1   trim1s trim1  1k
Rtrim0   trim0s trim0  1k

* ---- BIAS_EN through 1 k, 5 ns edges, off again at 950 us ---------------------
* GATE_EN stays low, so the clamps hold the pass gate and the amplifier output,
* which have no drivers here, and the discharge takes about 1 mA from the
* forcing source.
Venb     enbs   0      PWL(0 0 10u 0 10.005u {vddd} 950u {vddd} 950.005u 0)
Renb     enbs   bias_en  1k
Rena     amp_en  0     1k
Reng     gate_en 0     1k

* ---- output forced through 1 Ohm: 1.0 V, up to 1.25 V and back, then 1.2 V ---
* 0.625 mV/us, so a comparator delay of 1 us moves a threshold by 0.05 %.
Vforce   vouts  0      PWL(0 0 30u 0 40u 1.0 50u 1.0 450u 1.25 850u 1.0 900u 1.2)
Rforce   vouts  vout   1

* ---- blocks: bias, switches, divider and comparator ---------------------------
Xbias  vin 0 vref bon boff itail isink ibuf iceil ilim ilg bgood ipg   lirreg_bias
Xsw    vin 0 vddd bias_en amp_en gate_en bgood gate ao vout bon boff aon aoff  lirreg_switches
Xdiv   vout vfb 0 trim0 trim1 trim2 trim3 taph tapl                   lirreg_divider
Xpg    vin_pg 0 vddd vref taph tapl ipg bgood pgood                   lirreg_pgood

* ---- next stages ----------------------------------------------------------------
* the bias block's other outputs into diodes, the divider into the amplifier's
* input, PGOOD into the sequencer's input pin
XMtail   itail  itail  vin    vin    sg13_hv_pmos w=4u l=1u ng=1
XMsinkc  isink  isink  nsink  0      sg13_hv_nmos w=1u l=1u ng=1
XMsinkd  nsink  nsink  0      0      sg13_hv_nmos w=4u l=2u ng=2
XMbuf    ibuf   ibuf   vin    vin    sg13_hv_pmos w=2u l=1u ng=1
XMceil   iceil  iceil  0      0      sg13_hv_nmos w=1u l=1u ng=1
XMlim    ilim   ilim   vin    vin    sg13_hv_pmos w=4u l=2u ng=1
XMlg     ilg    ilg    0      0      sg13_hv_nmos w=2u l=1u ng=1
Cgate    gate   0      13p
Cao      ao     0      0.2p
Cfb      vfb    0      0.1p
Cpgood   pgood  0      5f

.option method=gear reltol=1e-4
.save v(vout) v(vfb) v(vref) v(vddd) v(pgood) i(vpg)

.control
tran 200n 1000u

* target: the output at which the feedback node equals the reference
meas tran vfb_v avg v(vfb) from=100u to=110u
meas tran vout_v avg v(vout) from=100u to=110u
meas tran vref_v avg v(vref) from=100u to=110u
let target_v = vref_v * vout_v / vfb_v
print target_v

meas tran vddd_v avg v(vddd) from=100u to=110u
let half = vddd_v / 2
meas tran rise_at when v(pgood)=$&half rise=1
meas tran fall_at when v(pgood)=$&half fall=1
meas tran rise_v find v(vout) at=$&rise_at
meas tran fall_v find v(vout) at=$&fall_at
let rise_pct = rise_v / target_v * 100
let fall_pct = fall_v / target_v * 100
let hysteresis_pct = rise_pct - fall_pct
print rise_pct fall_pct hysteresis_pct

* supply current while good, with the output at 1.2 V
meas tran ipg_avg avg i(vpg) from=920u to=940u
let supply_ua = ipg_avg * 1e6
print supply_ua

* BIAS_EN falls at 950 us
meas tran off_at when v(pgood)=$&half fall=2
let disable_us = (off_at - 950e-6) * 1e6
print disable_us
.endc
.end
