* ------------------------------------------------------------------------------
* lirreg_bias.spice  --  reference current core, floors and bias good
* ------------------------------------------------------------------------------
* The core forces VREF across an rppd resistor, so every floor current and the
* current-limit reference hold within the resistor's +-10% over corners instead
* of following mobility as a constant-gm core would in the cold.

.subckt lirreg_bias VIN VSS VREF BON BOFF ITAIL ISINK IBUF ICEIL ILIM ILG BGOOD IPG

* ---- core: VREF across 300 k, I0 = 2 uA ---------------------------------------
XMN1   X     G1    VR    VSS   sg13_hv_nmos w=4u  l=1u  ng=1    $ follower of the V-to-I loop
XR1    VR    VSS   VSS         rppd  w=1u  l=1150u            $ 300 k, rppd for its 170 ppm/K
XMP0   X     X     VIN   VIN   sg13_hv_pmos w=4u  l=2u  ng=1    $ core diode, unit PMOS at 2 uA

* core OTA, PMOS pair because VREF sits below an NMOS pair's input range
XMPT   T     X     VIN   VIN   sg13_hv_pmos w=2u  l=2u  ng=1    $ 1 uA tail
XMPA   NA    VREF  T     VIN   sg13_hv_pmos w=4u  l=2u  ng=1
XMPB   G1    VR    T     VIN   sg13_hv_pmos w=4u  l=2u  ng=1
XMNA   NA    NA    VSS   VSS   sg13_hv_nmos w=2u  l=4u  ng=1
XMNB   G1    NA    VSS   VSS   sg13_hv_nmos w=2u  l=4u  ng=1
XCC    G1    VSS   cap_cmim    w=20u l=20u                    $ 0.6 pF dominant pole

* Start-up, off once the core sinks its own current. The switch sits on the SU
* side of the pull-up, so the pull-up's 20 um2 channel stays charged from VIN.
* With the switch at VIN, that channel formed when BOFF fell and drew its
* charge out of SU, 0.7 V below VSS at fast_hot.
XMSP   SUP   VSS   VIN   VIN   sg13_hv_pmos w=0.5u l=40u ng=1   $ weak pull-up, about 0.1 uA
XMSW   SU    BOFF  SUP   VIN   sg13_hv_pmos w=1u  l=0.5u ng=1
XMSC   VIN   SUP   VIN   VIN   sg13_hv_pmos w=1u  l=1u  ng=1    $ holds SUP to VIN on a VIN ramp, when the forming channel would pull it 0.34 V below VSS
XMSN   SU    ND    VSS   VSS   sg13_hv_nmos w=4u  l=1u  ng=1    $ about 8 uA once running, so SU sits near 0 V and XMSU is off
XMSU   X     SU    VSS   VSS   sg13_hv_nmos w=0.5u l=4u ng=1    $ kicks the core diode

* ---- NMOS side ---------------------------------------------------------------
XMPN   ND    X     VIN   VIN   sg13_hv_pmos w=4u  l=2u  ng=1
XMND   ND    ND    VSS   VSS   sg13_hv_nmos w=4u  l=4u  ng=1    $ 2 uA diode

* ---- floor outputs ------------------------------------------------------------
XMOT   ITAIL ND    VSS   VSS   sg13_hv_nmos w=2u  l=4u  ng=1    $ sinks 1 uA, tail x4
XMOB   IBUF  ND    VSS   VSS   sg13_hv_nmos w=4u  l=4u  ng=1    $ sinks 2 uA, pull-up x4
XMOL   ILIM  ND    VSS   VSS   sg13_hv_nmos w=14.4u l=4u ng=4   $ sinks 7.2 uA, limit replica stack; 2 uA more from the fold-back
XMOS   ISINK X     VIN   VIN   sg13_hv_pmos w=3u  l=2u  ng=1    $ sources 1.5 uA, sinks x2
XMOC   ICEIL X     VIN   VIN   sg13_hv_pmos w=2u  l=2u  ng=1    $ sources 1 uA, ceiling unit
XMOG   ILG   X     VIN   VIN   sg13_hv_pmos w=4u  l=2u  ng=1    $ sources 2 uA, limit level shift

* ---- bias good ----------------------------------------------------------------
XMPG   VBG   X     VIN   VIN   sg13_hv_pmos w=2u  l=2u  ng=1    $ 1 uA copy
XRBG   VBG   VSS   VSS         rhigh w=1u  l=600u             $ 800 k, 0.8 V when running
XMGL   BGN   X     VIN   VIN   sg13_hv_pmos w=1u  l=8u  ng=1    $ 0.125 uA load
XMGN   BGN   VBG   NG    VSS   sg13_hv_nmos w=1u  l=1u  ng=1

* The start-up kick lifts VBG within tens of ns, long before the floors settle.
* A quarter of the NMOS diode current discharges 1 pF on BGN, so bias good
* follows the settled core by several us instead.
XMGS   NG    ND    VSS   VSS   sg13_hv_nmos w=1u  l=4u  ng=1    $ 0.5 uA, a quarter of XMND

* The delay capacitor returns to VIN, so BGN rides up with VIN and reads not
* good until the core's current discharges it. Returned to VSS, it held BGN at
* 0 V, good, when VIN arrived after the enables, since BON then rose with VIN
* and XMGH never preset it.
XCBG   VIN   BGN   cap_cmim    w=26u l=26u                    $ 1 pF
XMGH   BGN   BON   VIN   VIN   sg13_hv_pmos w=1u  l=0.5u ng=1   $ holds BGOOD low when off
XMGIP  BGOOD BGN   VIN   VIN   sg13_hv_pmos w=1u  l=0.5u ng=1
XMGIN  BGOOD BGN   VSS   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1
* Hysteresis: once BGOOD starts to rise it pulls BGN down, so the slow ramp
* on the 1 pF ends in a sharp edge and the clamp release never sits at mid-rail
* (a slow edge there stopped the trim bench's transient, note
* doc/failures/bias-good-edge.md). XMGE opens the feedback at power-down, so
* XMGH resets BGN.
XMGF   BGN   BGOOD NGF   VSS   sg13_hv_nmos w=1u  l=1u  ng=1    $ feedback, far stronger than the 0.125 uA load
XMGE   NGF   BON   VSS   VSS   sg13_hv_nmos w=1u  l=1u  ng=1    $ on only while the bias is on

* ---- power-good comparator bias ------------------------------------------------
XMOP   IPG   ND    VSS   VSS   sg13_hv_nmos w=1u  l=8u  ng=1    $ sinks 0.25 uA

* ---- power-down ---------------------------------------------------------------
XMDX   X     BON   VIN   VIN   sg13_hv_pmos w=1u  l=0.5u ng=1
XMDG   G1    BOFF  VSS   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1
XMDN   ND    BOFF  VSS   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1
XMDS   SU    BOFF  VSS   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1

* ---- wire loads ---------------------------------------------------------------
CW1    X     VSS   50f
CW2    ND    VSS   50f
.ends lirreg_bias
