* ------------------------------------------------------------------------------
* lirreg_pgood.spice  --  power-good comparator on the output
* ------------------------------------------------------------------------------
* The comparator watches the divider's taps against VREF, so its thresholds are
* ratios of the regulation point and follow the trim code. Every current that
* can make the output good comes from IPG, the running core's 0.25 uA, and a
* resistor pulls the good node low without it, so a collapsed bias or a VIN
* below the comparator's own headroom reads not good.

.subckt lirreg_pgood VIN VSS VDDD VREF TAPH TAPL IPG BGOOD PGOOD

* ---- bias from the core -------------------------------------------------------
XPD    IPG   IPG   VIN   VIN   sg13_hv_pmos w=1u  l=2u  ng=1    $ 0.25 uA diode
XPT    TL    IPG   VIN   VIN   sg13_hv_pmos w=1u  l=2u  ng=1    $ tail, 0.25 uA
XPS    N2    IPG   VIN   VIN   sg13_hv_pmos w=2u  l=2u  ng=1    $ good drive, 0.5 uA

* ---- input stage --------------------------------------------------------------
* PMOS pair, because VREF sits below an NMOS pair's input range. 32 um2 a
* device holds the offset near 2 mV, a third of a percent of the threshold.
* The pair's wells sit on its tail, because with them on VIN the gate-to-well
* capacitance carried VIN's ripple into the divider's tap and cost 3.3 dB of
* supply rejection at 100 kHz.
XP1    N1    CIN   TL    TL    sg13_hv_pmos w=8u  l=4u  ng=1
XP2    D     VREF  TL    TL    sg13_hv_pmos w=8u  l=4u  ng=1
XN2    D     D     VSS   VSS   sg13_hv_nmos w=2u  l=8u  ng=1
XN1    N1    D     VSS   VSS   sg13_hv_nmos w=2u  l=8u  ng=1

* ---- good node ----------------------------------------------------------------
* XN5 has the mirror's W/L, so the pair trips balanced, and the first stage's gain
* makes its mismatch negligible. Good holds N2 near 1.5 V.
XN5    N2    N1    VSS   VSS   sg13_hv_nmos w=0.5u l=2u ng=1
XRPD   N2    VSS   VSS         rhigh w=1u  l=2000u            $ 3 M, N2 low without IPG

* ---- logic in the VIN domain --------------------------------------------------
* The good node swings only to about 1.5 V, so it pulls GB down against an
* always-on pull-up, which needs no bias and holds GB high, not good, with the
* core off. An inverter there drew 2 uA of crossbar current while good.
XGP1   GB    VSS   VIN   VIN   sg13_hv_pmos w=0.3u l=40u ng=1   $ 0.2 to 0.6 uA
XGN1   GB    N2    VSS   VSS   sg13_hv_nmos w=1u  l=1u  ng=1
XGP2   G     GB    VIN   VIN   sg13_hv_pmos w=1u  l=0.5u ng=1
XGN2   G     GB    VSS   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1

* ---- hysteresis ---------------------------------------------------------------
* Once good, the input moves to the upper tap, so the output must fall from
* 96 % to 93 % of its target before the comparator flips back.
XSL    TAPL  GB    CIN   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1
XSH    TAPH  G     CIN   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1

* ---- shift down to VDDD ---------------------------------------------------------
* The stack needs both the comparator and bias good. The pull-up only has to
* beat leakage, and costs about 0.1 uA from VDDD while good.
XDA    PGB   G     NS    VSS   sg13_hv_nmos w=1u  l=0.5u ng=1
XDB    NS    BGOOD VSS   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1
XDP    PGB   VSS   VDDD  VDDD  sg13_lv_pmos w=0.15u l=20u ng=1
XOP    PGOOD PGB   VDDD  VDDD  sg13_lv_pmos w=1u  l=0.13u ng=1
XON    PGOOD PGB   VSS   VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1

* ---- wire loads ---------------------------------------------------------------
* The schematic has no diffusion areas, so the inner nodes had next to no
* capacitance. NS then jumped as bias good or the comparator switched, and a
* trim run stopped there and the comparator's own bench at its trip, each with
* "timestep too small" at VIN (doc/failures/power-good-first-cut.md).
CW1    CIN   VSS   10f
CW2    PGB   VSS   5f
CW3    NS    VSS   2f
CW4    TL    VSS   2f
CW5    D     VSS   2f
CW6    N1    VSS   2f
CW7    N2    VSS   2f
CW8    GB    VSS   2f
CW9    G     VSS   2f
.ends lirreg_pgood
