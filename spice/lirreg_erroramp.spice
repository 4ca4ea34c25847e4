* ------------------------------------------------------------------------------
* lirreg_erroramp.spice  --  folded-cascode error amplifier, PMOS input
* ------------------------------------------------------------------------------
* VFB drives the mirror's reference side, so AO rises with VOUT and the PMOS
* follower after it closes the loop with the right sign. The mirror gate MG is
* driven by the replica follower in lirreg_buffer, beside the follower it copies.

.subckt lirreg_erroramp VIN VSS VFB VREF AO D1 MG ITAIL ISINK AON AOFF

* ---- tail, diode fed by the bias floor and the adaptive mirror ------------------
XMTD   ITAIL ITAIL VIN   VIN   sg13_hv_pmos w=4u  l=1u  ng=1
XMT    TL    ITAIL VIN   VIN   sg13_hv_pmos w=16u l=1u  ng=4    $ four diode fingers

* ---- input pair ---------------------------------------------------------------
* Wide for gm/I, so sinks and load refer less offset. The pair, the sinks and
* the cascodes are written finger by finger, as they are drawn, because the kit
* draws mismatch once per instance.
XMP1A  F1    VFB   TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1
XMP1B  F1    VFB   TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1
XMP1C  F1    VFB   TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1
XMP1D  F1    VFB   TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1
XMP1E  F1    VFB   TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1
XMP1F  F1    VFB   TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1
XMP1G  F1    VFB   TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1
XMP1H  F1    VFB   TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1
XMP2A  F2    VREF  TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1
XMP2B  F2    VREF  TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1
XMP2C  F2    VREF  TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1
XMP2D  F2    VREF  TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1
XMP2E  F2    VREF  TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1
XMP2F  F2    VREF  TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1
XMP2G  F2    VREF  TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1
XMP2H  F2    VREF  TL    VIN   sg13_hv_pmos w=10u l=1u   ng=1

* ---- folding sinks, sixteen diode fingers each, L for offset --------------------
XMSD   ISINK ISINK VSS   VSS   sg13_hv_nmos w=8u  l=4u  ng=4
XMS1A  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS1B  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS1C  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS1D  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS1E  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS1F  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS1G  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS1H  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS1I  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS1J  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS1K  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS1L  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS1M  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS1N  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS1O  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS1P  F1    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2A  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2B  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2C  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2D  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2E  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2F  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2G  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2H  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2I  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2J  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2K  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2L  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2M  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2N  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2O  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMS2P  F2    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u   ng=1
XMC1A  D1    VCN   F1    VSS   sg13_hv_nmos w=2u  l=1u   ng=1
XMC1B  D1    VCN   F1    VSS   sg13_hv_nmos w=2u  l=1u   ng=1
XMC1C  D1    VCN   F1    VSS   sg13_hv_nmos w=2u  l=1u   ng=1
XMC1D  D1    VCN   F1    VSS   sg13_hv_nmos w=2u  l=1u   ng=1
XMC1E  D1    VCN   F1    VSS   sg13_hv_nmos w=2u  l=1u   ng=1
XMC1F  D1    VCN   F1    VSS   sg13_hv_nmos w=2u  l=1u   ng=1
XMC1G  D1    VCN   F1    VSS   sg13_hv_nmos w=2u  l=1u   ng=1
XMC1H  D1    VCN   F1    VSS   sg13_hv_nmos w=2u  l=1u   ng=1
XMC2A  AO    VCN   F2    VSS   sg13_hv_nmos w=2u  l=1u   ng=1
XMC2B  AO    VCN   F2    VSS   sg13_hv_nmos w=2u  l=1u   ng=1
XMC2C  AO    VCN   F2    VSS   sg13_hv_nmos w=2u  l=1u   ng=1
XMC2D  AO    VCN   F2    VSS   sg13_hv_nmos w=2u  l=1u   ng=1
XMC2E  AO    VCN   F2    VSS   sg13_hv_nmos w=2u  l=1u   ng=1
XMC2F  AO    VCN   F2    VSS   sg13_hv_nmos w=2u  l=1u   ng=1
XMC2G  AO    VCN   F2    VSS   sg13_hv_nmos w=2u  l=1u   ng=1
XMC2H  AO    VCN   F2    VSS   sg13_hv_nmos w=2u  l=1u   ng=1

* ---- wide-swing cascode bias --------------------------------------------------
* One sink finger's current, turned round by a PMOS pair, runs a long narrow
* diode. VCN then tracks the sink current a few hundred mV above a cascode Vgs,
* so F1 and F2 stay above the sinks' saturation at every load and AO keeps its
* swing down to about 0.75 V at ss, -40 C, 2.7 V and 20 mA.
XMQN   NQ    ISINK VSS   VSS   sg13_hv_nmos w=2u  l=4u  ng=1    $ one sink finger
XMQP   NQ    NQ    VIN   VIN   sg13_hv_pmos w=2u  l=2u  ng=1
XMQO   VCN   NQ    VIN   VIN   sg13_hv_pmos w=2u  l=2u  ng=1
XMCB   VCN   VCN   VSS   VSS   sg13_hv_nmos w=0.5u l=4.5u ng=1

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

* ---- disable ------------------------------------------------------------------
XMDT   ITAIL AON   VIN   VIN   sg13_hv_pmos w=1u  l=0.5u ng=1
XMDC   ISINK AOFF  VSS   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1
XMDV   VCN   AOFF  VSS   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1
.ends lirreg_erroramp
