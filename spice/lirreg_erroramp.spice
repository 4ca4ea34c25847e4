* ------------------------------------------------------------------------------
* lirreg_erroramp.spice  --  folded-cascode error amplifier, PMOS input
* ------------------------------------------------------------------------------
* VFB drives the mirror's reference side, so AO rises with VOUT and the PMOS
* follower after it closes the loop with the right sign.

.subckt lirreg_erroramp VIN VSS VFB VREF AO ITAIL ISINK IBUF AON AOFF

* ---- tail, diode fed by the bias floor and the adaptive mirror ------------------
XMTD   ITAIL ITAIL VIN   VIN   sg13_hv_pmos w=4u  l=1u  ng=1
XMT    TL    ITAIL VIN   VIN   sg13_hv_pmos w=16u l=1u  ng=2    $ x4 of the diode

* ---- input pair ---------------------------------------------------------------
XMP1   F1    VFB   TL    VIN   sg13_hv_pmos w=80u l=1u  ng=8    $ wide for gm/I, so sinks and load refer less offset
XMP2   F2    VREF  TL    VIN   sg13_hv_pmos w=80u l=1u  ng=8

* ---- folding sinks and their cascode bias -------------------------------------
XMCB   ISINK ISINK NS    VSS   sg13_hv_nmos w=1u  l=1u  ng=1    $ stacked diode sets VCN = ISINK
XMSD   NS    NS    VSS   VSS   sg13_hv_nmos w=8u  l=4u  ng=4
XMS1   F1    NS    VSS   VSS   sg13_hv_nmos w=32u l=4u  ng=16   $ x4 of the diode, 6 uA floor, area for offset
XMS2   F2    NS    VSS   VSS   sg13_hv_nmos w=32u l=4u  ng=16
XMC1   D1    ISINK F1    VSS   sg13_hv_nmos w=8u  l=1u  ng=1
XMC2   AO    ISINK F2    VSS   sg13_hv_nmos w=8u  l=1u  ng=1

* ---- mirror load, short L on purpose: its ro sets A ------------------------
* Run at the pass device's current density, so that with the replica follower
* D1 stays on AO over load and the mirror ratio stays at one.
* Each side is four single-finger instances. The kit draws length mismatch
* once per instance and does not scale it with area, and at L = 0.5 um it set
* most of the output offset, so the fingers are kept as separate draws.
XML1A  D1    MG    VIN   VIN   sg13_hv_pmos w=10u l=0.5u ng=1
XML1B  D1    MG    VIN   VIN   sg13_hv_pmos w=10u l=0.5u ng=1
XML1C  D1    MG    VIN   VIN   sg13_hv_pmos w=10u l=0.5u ng=1
XML1D  D1    MG    VIN   VIN   sg13_hv_pmos w=10u l=0.5u ng=1
XML2A  AO    MG    VIN   VIN   sg13_hv_pmos w=10u l=0.5u ng=1
XML2B  AO    MG    VIN   VIN   sg13_hv_pmos w=10u l=0.5u ng=1
XML2C  AO    MG    VIN   VIN   sg13_hv_pmos w=10u l=0.5u ng=1
XML2D  AO    MG    VIN   VIN   sg13_hv_pmos w=10u l=0.5u ng=1

* replica of the output follower, an eighth of it at the same current density,
* keeps D1 on AO so the mirror ratio does not move with the adaptive current
XMRF   VSS   D1    MG    MG    sg13_hv_pmos w=5u  l=0.5u ng=1
XMRB   MG    IBUF  VIN   VIN   sg13_hv_pmos w=1u  l=1u  ng=1    $ an eighth of the buffer pull-up

* ---- disable ------------------------------------------------------------------
XMDT   ITAIL AON   VIN   VIN   sg13_hv_pmos w=1u  l=0.5u ng=1
XMDS   NS    AOFF  VSS   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1
XMDC   ISINK AOFF  VSS   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1

* ---- wire loads ---------------------------------------------------------------
CW1    AO    VSS   40f
CW2    D1    VSS   20f
CW3    MG    VSS   20f
.ends lirreg_erroramp
