* ------------------------------------------------------------------------------
* lirreg_adaptive.spice  --  load-tracking bias mirror and current limit
* ------------------------------------------------------------------------------
* Each output is a mirror of the sense diode with a ceiling device stacked on
* top. Below the ceiling the top device only cascodes the mirror; above it the
* mirror drops into triode and the top device holds the ceiling current.

.subckt lirreg_adaptive VIN VSS VOUT SENSE ITAIL ISINK IBUF ICEIL ILIM ILG AO AON AOFF

* ---- sense diode and ceiling reference ----------------------------------------
XMAD   SENSE SENSE VSS   VSS   sg13_hv_nmos w=10u l=1u  ng=10   $ 1 um fingers, so every ratio is a finger count
XMCD   ICEIL ICEIL VSS   VSS   sg13_hv_nmos w=1u  l=1u  ng=1    $ 1 uA unit

* ---- low-pass for the amplifier's shares, near 8 kHz ------------------------
* Unfiltered, the tail share swings the input pair's common source with the loop
* signal and multiplies the pair's Cgs into several pF at VFB, and the sink share
* reaches AO through the mirror's imbalance as positive feedback. Filtered, both
* set the amplifier's operating point and stay out of the loop.
XRFT   SENSE SF    VSS         rhigh w=0.5u l=1350u           $ 4 M
XCFT1  SF    VSS   cap_cmim    w=29u l=29u                    $ 5 pF in four units
XCFT2  SF    VSS   cap_cmim    w=29u l=29u
XCFT3  SF    VSS   cap_cmim    w=29u l=29u
XCFT4  SF    VSS   cap_cmim    w=29u l=29u

* ---- tail: 25 to 10 fingers into the tail diode, 4 x again at the tail ------
* The ceiling device above leaves XMAT about 75 mV of Vds, so the ratio reads
* 1.86 and not 2.5 at tt (row tail_ratio, signoff/lirreg_adaptive.toml; note
* doc/failures/adaptive-tail-ratio.md). The loop rows are met with it.
XMAT   NT    SF    VSS   VSS   sg13_hv_nmos w=25u l=1u  ng=25
XMCT   ITAIL ICEIL NT    VSS   sg13_hv_nmos w=20u l=1u  ng=20   $ ceiling 20 uA, 80 uA at the tail

* ---- folding sinks: 3 x I_sense, flipped, 12 x at each sink ------------------
* Sinks take more than half the tail's share, so the branch current and the
* mirror's conductance rise with load and hold A near 40 dB at 20 mA.
XMAS   NS    SF    VSS   VSS   sg13_hv_nmos w=30u l=1u  ng=30
XMCS   NP    ICEIL NS    VSS   sg13_hv_nmos w=40u l=1u  ng=40   $ ceiling 40 uA, 160 uA per sink
XMPD   NP    NP    VIN   VIN   sg13_hv_pmos w=8u  l=1u  ng=4
XMPO   ISINK NP    VIN   VIN   sg13_hv_pmos w=8u  l=1u  ng=4

* ---- buffer pull-up: 0.8 x I_sense, 3.2 x at the pull-up ----------------------
XMAB   NB    SENSE VSS   VSS   sg13_hv_nmos w=8u  l=1u  ng=8
XMCB   IBUF  ICEIL NB    VSS   sg13_hv_nmos w=20u l=1u  ng=20   $ ceiling 20 uA, 80 uA at the pull-up

* ---- current limit near 36 mA: a floor under AO --------------------------------
* A replica stack sets the lowest AO that keeps the pass gate above the Vsg of
* 36 mA, and an NMOS follower holds AO there against the amplifier. A follower
* has no loop of its own, so the limit cannot ring as a sense loop would. The
* pass finger and the follower of the stack sit beside what they copy, in
* lirreg_pass and lirreg_buffer; ILIM is the foot of the stack.
XMR3   ILG   ILG   ILIM  VSS   sg13_hv_nmos w=6u  l=1u  ng=3    $ one Vgs above the floor, 2 uA from ILG
XMLO   VIN   ILG   AO    VSS   sg13_hv_nmos w=80u l=1u  ng=40   $ follower clamp, 2 um fingers as in XMR3
XCL    ILG   VSS   cap_cmim    w=20u l=20u                    $ 0.6 pF, holds LG through AO steps

* ---- fold-back: 2 of the 7.2 uA in the replica only while VOUT is up ----------
* The replica diode sits at VDS = Vsg while the shorted pass device sees all of
* VIN, so channel-length modulation lifts the short current well above the limit
* set at the output's working voltage. With VOUT low the cascode switch drops
* this share, the replica runs at 5.2 uA and the limit falls to about 0.72 of
* its value; near the working output the limit is whole for a heavy wake-up.
* The switch is long so that the share returns over a wide range of VOUT: at
* L = 0.5 um the limit rose about as steeply as a 15 Ohm load line, and the
* current into 15 Ohm spread past 50 mA under mismatch at fast_hot
* (doc/failures/short-current.md).
XMFM   NF    ICEIL VSS   VSS   sg13_hv_nmos w=2u  l=1u  ng=2    $ 2 x the 1 uA ceiling unit
XMFS   ILIM  VOUT  NF    VSS   sg13_hv_nmos w=2u  l=2u  ng=1    $ switch and cascode, gate on the output, long for a gentle fold-back

* ---- disable ------------------------------------------------------------------
XMXS   SENSE AOFF  VSS   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1
XMXL   ILG   AOFF  VSS   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1
XMXC   ICEIL AOFF  VSS   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1
XMXF   NF    AOFF  VSS   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1
.ends lirreg_adaptive
