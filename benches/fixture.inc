* ------------------------------------------------------------------------------
* fixture.inc  --  supplies, reference, trim code and output capacitor
* ------------------------------------------------------------------------------

* ---- supplies ---------------------------------------------------------------
Vsupply  vsup   0      {vdd}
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
