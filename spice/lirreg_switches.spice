* ------------------------------------------------------------------------------
* lirreg_switches.spice  --  level shifters, clamps and output discharge
* ------------------------------------------------------------------------------

.subckt lirreg_switches VIN VSS VDDD BIAS_EN AMP_EN GATE_EN BGOOD GATE AO VOUT BON BOFF AON AOFF

* ------------------------------------------------------------------------------
* Level shifter, BIAS_EN
* ------------------------------------------------------------------------------

* input inverters on VDDD, minimum size for about 10 fF of load
XBIP1   bias_inb  BIAS_EN    VDDD       VDDD sg13_lv_pmos w=1u    l=0.13u ng=1
XBIN1   bias_inb  BIAS_EN    VSS        VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XBIP2   bias_ind  bias_inb   VDDD       VDDD sg13_lv_pmos w=1u    l=0.13u ng=1
XBIN2   bias_ind  bias_inb   VSS        VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* Pull-downs: about 120 uA at VGS = 1.08 V (ss, -40 C) against 10 uA from the
* latch PMOS at VSG = 3.6 V, so the shifter still flips with VDDD at 0.8 V.
XBMN1   bias_x    bias_ind   VSS        VSS  sg13_hv_nmos w=4u    l=0.45u ng=2
XBMN2   bias_y    bias_inb   VSS        VSS  sg13_hv_nmos w=4u    l=0.45u ng=2

* latch, narrow and long so 1.08 V of input drive wins
XBMP1   bias_x    bias_y     VIN        VIN  sg13_hv_pmos w=0.3u  l=4u    ng=1
XBMP2   bias_y    bias_x     VIN        VIN  sg13_hv_pmos w=0.3u  l=4u    ng=1

* holds the output low with VDDD absent, only against leakage
XBMK    bias_y    bias_x     VSS        VSS  sg13_hv_nmos w=0.3u  l=4u    ng=1

* Kick capacitor, about 0.1 pF. Once XBMN2 is off, bias_x falls within a
* nanosecond and pulls bias_y below VSS through the latch's long devices
* (0.5 V at fast_hot). Several times the node's own capacitance holds that
* under 0.2 V, and it only slows the rising edge to tens of ns.
XBCY    bias_y    VSS        cap_cmim   w=8u  l=8u

* Start-up capacitor: the output side couples to VIN through two PMOS gates, and
* won the race on a VIN ramp with VDDD absent. About 35 fF pulls this side up first.
XBCX    VIN       bias_x     VIN        VIN  sg13_hv_pmos w=4u    l=2u    ng=1

* Keeper: turns the latch back off once VDDD is gone. Gate on VDDD and 160 um of
* length hold its cost to about 70 nA while enabled (ff, 105 C, 3.6 V).
XBK1    bias_k1   VDDD       VIN        VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XBK2    bias_k2   VDDD       bias_k1    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XBK3    bias_k3   VDDD       bias_k2    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XBK4    bias_k4   VDDD       bias_k3    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XBK5    bias_k5   VDDD       bias_k4    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XBK6    bias_k6   VDDD       bias_k5    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XBK7    bias_k7   VDDD       bias_k6    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XBK8    bias_k8   VDDD       bias_k7    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XBK9    bias_k9   VDDD       bias_k8    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XBK10   bias_k10  VDDD       bias_k9    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XBK11   bias_k11  VDDD       bias_k10   VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XBK12   bias_k12  VDDD       bias_k11   VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XBK13   bias_k13  VDDD       bias_k12   VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XBK14   bias_k14  VDDD       bias_k13   VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XBK15   bias_k15  VDDD       bias_k14   VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XBK16   bias_x    VDDD       bias_k15   VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1

* output buffers, for tens of fF of hv gates in other blocks
XBOP1   BOFF      bias_y     VIN        VIN  sg13_hv_pmos w=1.2u  l=0.45u ng=1
XBON1   BOFF      bias_y     VSS        VSS  sg13_hv_nmos w=0.6u  l=0.45u ng=1
XBOP2   BON       BOFF       VIN        VIN  sg13_hv_pmos w=1.2u  l=0.45u ng=1
XBON2   BON       BOFF       VSS        VSS  sg13_hv_nmos w=0.6u  l=0.45u ng=1

* ------------------------------------------------------------------------------
* Level shifter, AMP_EN
* ------------------------------------------------------------------------------

* input inverters on VDDD, minimum size for about 10 fF of load
XAIP1   amp_inb   AMP_EN     VDDD       VDDD sg13_lv_pmos w=1u    l=0.13u ng=1
XAIN1   amp_inb   AMP_EN     VSS        VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XAIP2   amp_ind   amp_inb    VDDD       VDDD sg13_lv_pmos w=1u    l=0.13u ng=1
XAIN2   amp_ind   amp_inb    VSS        VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* pull-downs, about 11:1 over the latch PMOS at ss, -40 C, 3.6 V, VDDD 1.08 V
XAMN1   amp_x     amp_ind    VSS        VSS  sg13_hv_nmos w=4u    l=0.45u ng=2
XAMN2   amp_y     amp_inb    VSS        VSS  sg13_hv_nmos w=4u    l=0.45u ng=2

* latch, narrow and long so 1.08 V of input drive wins
XAMP1   amp_x     amp_y      VIN        VIN  sg13_hv_pmos w=0.3u  l=4u    ng=1
XAMP2   amp_y     amp_x      VIN        VIN  sg13_hv_pmos w=0.3u  l=4u    ng=1

* holds the output low with VDDD absent, only against leakage
XAMK    amp_y     amp_x      VSS        VSS  sg13_hv_nmos w=0.3u  l=4u    ng=1

* kick capacitor, as XBCY
XACY    amp_y     VSS        cap_cmim   w=8u  l=8u

* start-up capacitor, this side rises first on a VIN ramp
XACX    VIN       amp_x      VIN        VIN  sg13_hv_pmos w=4u    l=2u    ng=1

* keeper, 16 x 10 um in series
XAK1    amp_k1    VDDD       VIN        VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XAK2    amp_k2    VDDD       amp_k1     VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XAK3    amp_k3    VDDD       amp_k2     VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XAK4    amp_k4    VDDD       amp_k3     VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XAK5    amp_k5    VDDD       amp_k4     VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XAK6    amp_k6    VDDD       amp_k5     VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XAK7    amp_k7    VDDD       amp_k6     VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XAK8    amp_k8    VDDD       amp_k7     VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XAK9    amp_k9    VDDD       amp_k8     VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XAK10   amp_k10   VDDD       amp_k9     VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XAK11   amp_k11   VDDD       amp_k10    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XAK12   amp_k12   VDDD       amp_k11    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XAK13   amp_k13   VDDD       amp_k12    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XAK14   amp_k14   VDDD       amp_k13    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XAK15   amp_k15   VDDD       amp_k14    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XAK16   amp_x     VDDD       amp_k15    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1

* output buffers, for tens of fF of hv gates in other blocks
XAOP1   AOFF      amp_y      VIN        VIN  sg13_hv_pmos w=1.2u  l=0.45u ng=1
XAON1   AOFF      amp_y      VSS        VSS  sg13_hv_nmos w=0.6u  l=0.45u ng=1
XAOP2   AON       AOFF       VIN        VIN  sg13_hv_pmos w=1.2u  l=0.45u ng=1
XAON2   AON       AOFF       VSS        VSS  sg13_hv_nmos w=0.6u  l=0.45u ng=1

* ------------------------------------------------------------------------------
* Level shifter, GATE_EN
* ------------------------------------------------------------------------------

* input inverters on VDDD, minimum size for about 10 fF of load; gate_inb also
* drives the discharge
XGIP1   gate_inb  GATE_EN    VDDD       VDDD sg13_lv_pmos w=1u    l=0.13u ng=1
XGIN1   gate_inb  GATE_EN    VSS        VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1
XGIP2   gate_ind  gate_inb   VDDD       VDDD sg13_lv_pmos w=1u    l=0.13u ng=1
XGIN2   gate_ind  gate_inb   VSS        VSS  sg13_lv_nmos w=0.5u  l=0.13u ng=1

* pull-downs, about 11:1 over the latch PMOS at ss, -40 C, 3.6 V, VDDD 1.08 V
XGMN1   gate_x    gate_ind   VSS        VSS  sg13_hv_nmos w=4u    l=0.45u ng=2
XGMN2   gate_y    gate_inb   VSS        VSS  sg13_hv_nmos w=4u    l=0.45u ng=2

* latch, narrow and long so 1.08 V of input drive wins
XGMP1   gate_x    gate_y     VIN        VIN  sg13_hv_pmos w=0.3u  l=4u    ng=1
XGMP2   gate_y    gate_x     VIN        VIN  sg13_hv_pmos w=0.3u  l=4u    ng=1

* holds the output low with VDDD absent, only against leakage
XGMK    gate_y    gate_x     VSS        VSS  sg13_hv_nmos w=0.3u  l=4u    ng=1

* kick capacitor, as XBCY
XGCY    gate_y    VSS        cap_cmim   w=8u  l=8u

* start-up capacitor, this side rises first on a VIN ramp
XGCX    VIN       gate_x     VIN        VIN  sg13_hv_pmos w=4u    l=2u    ng=1

* keeper, 16 x 10 um in series
XGK1    gate_k1   VDDD       VIN        VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XGK2    gate_k2   VDDD       gate_k1    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XGK3    gate_k3   VDDD       gate_k2    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XGK4    gate_k4   VDDD       gate_k3    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XGK5    gate_k5   VDDD       gate_k4    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XGK6    gate_k6   VDDD       gate_k5    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XGK7    gate_k7   VDDD       gate_k6    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XGK8    gate_k8   VDDD       gate_k7    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XGK9    gate_k9   VDDD       gate_k8    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XGK10   gate_k10  VDDD       gate_k9    VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XGK11   gate_k11  VDDD       gate_k10   VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XGK12   gate_k12  VDDD       gate_k11   VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XGK13   gate_k13  VDDD       gate_k12   VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XGK14   gate_k14  VDDD       gate_k13   VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XGK15   gate_k15  VDDD       gate_k14   VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1
XGK16   gate_x    VDDD       gate_k15   VIN  sg13_hv_pmos w=0.3u  l=10u   ng=1

* ------------------------------------------------------------------------------
* Clamp release, GATE_EN and BGOOD
* ------------------------------------------------------------------------------

* nand, small so the weak BGOOD node sees about 5 fF
XRP1    release_n gate_y     VIN        VIN  sg13_hv_pmos w=1u    l=0.45u ng=1
XRP2    release_n BGOOD      VIN        VIN  sg13_hv_pmos w=1u    l=0.45u ng=1
XRN1    release_n gate_y     release_s  VSS  sg13_hv_nmos w=1u    l=0.45u ng=1
XRN2    release_s BGOOD      VSS        VSS  sg13_hv_nmos w=1u    l=0.45u ng=1

* clamp gate driver, high releases both clamps; 46 um of clamp gate in a few ns
XCP1    clamp_off release_n  VIN        VIN  sg13_hv_pmos w=2u    l=0.45u ng=1
XCN1    clamp_off release_n  VSS        VSS  sg13_hv_nmos w=1u    l=0.45u ng=1

* ------------------------------------------------------------------------------
* Clamps and discharge
* ------------------------------------------------------------------------------

* pass-gate clamp, 19 mV drop at 100 uA at slow_cold (limit 50 mV)
XCG     GATE      clamp_off  VIN        VIN  sg13_hv_pmos w=40u   l=0.45u ng=4

* amplifier-output clamp, 0.12 V drop at 100 uA at slow_cold (limit 0.3 V); kept
* small because its drain adds to the amplifier output node
XCA     AO        clamp_off  VIN        VIN  sg13_hv_pmos w=6u    l=0.45u ng=2

* output discharge, gate on VDDD only; about 1.1 kOhm, so 3.6 uA of pass leakage
* leaves VOUT under 5 mV
XDIS    VOUT      gate_inb   VSS        VSS  sg13_hv_nmos w=4u    l=0.45u ng=2

* ------------------------------------------------------------------------------
* Wire load estimates
* ------------------------------------------------------------------------------

Cwire_clamp clamp_off VSS 10f
Cwire_bias  bias_y    VSS 2f
Cwire_amp   amp_y     VSS 2f
Cwire_gate  gate_y    VSS 2f
* the release nand's nodes; with no diffusion area in the schematic they had
* almost no capacitance, and a slow BGOOD edge stopped the transient
* (doc/failures/bias-good-edge.md)
Cwire_rels  release_s VSS 2f
Cwire_reln  release_n VSS 2f

.ends lirreg_switches
