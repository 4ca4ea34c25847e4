* ------------------------------------------------------------------------------
* supply_ramp.inc  --  supplies, VIN late when vin_at is set, sequencer
* ------------------------------------------------------------------------------

* VIN is present from the start unless vin_at is set, then it ramps from 0 in
* vin_rise. With dip_at set it falls to vin_dip there in dip_edge, stays for
* dip_hold and returns in dip_edge.
.param vin_start={vin_at > 0 ? 0 : vdd}
.param dip_start={dip_at > 0 ? dip_at : 1}
Vsupply  vsup   0      PWL(0 {vin_start} {vin_at+1n} {vin_start} {vin_at+vin_rise} {vdd}
+                          {dip_start} {vdd} {dip_start+dip_edge} {vin_dip}
+                          {dip_start+dip_edge+dip_hold} {vin_dip}
+                          {dip_start+2*dip_edge+dip_hold} {vdd})
Rsupply  vsup   vin    50m
Csupply  vin    0      100n
Vlogic   vddds  0      {vddd}
Rlogic   vddds  vddd   1
Clogic   vddd   0      100p

* ---- reference through 1 k --------------------------------------------------
Vrefsrc  vrefs  0      0.6
Rref     vrefs  vref   1k

* ---- trim code 8 through 1 k --------------------------------------------------
Rtrim3   vddd   trim3  1k
Rtrim2   trim2  0      1k
Rtrim1   trim1  0      1k
Rtrim0   trim0  0      1k

* ---- off-chip capacitor, 1 uF, 20 mOhm, 0.5 nH ------------------------------
Cout     vout   nesr   1u
Resr     nesr   nesl   20m
Lesl     nesl   0      0.5n

* ---- sequencer clock, reset and enable through 1 k, 5 ns edges -------------
Vclk     clks   0      PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
Rclk     clks   clk    1k
Vrst     rsts   0      PWL(0 0 1u 0 1.005u {vddd})
Rrst     rsts   rst_n  1k
Ven      ens    0      PWL(0 0 {en_at} 0 {en_at+5n} {vddd})
Ren      ens    en     1k

Xseq     clk rst_n en pgood vddd 0 bias_en amp_en gate_en ready  lirreg_seq
