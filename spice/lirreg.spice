* ------------------------------------------------------------------------------
* lirreg.spice  --  regulator top level, wiring of the leaf blocks
* ------------------------------------------------------------------------------

.subckt lirreg VIN VSS VDDD VREF VOUT BIAS_EN AMP_EN GATE_EN TRIM0 TRIM1 TRIM2 TRIM3 PGOOD
XCORE  VIN VSS VDDD VREF VOUT VOUT GATE GATE BIAS_EN AMP_EN GATE_EN TRIM0 TRIM1 TRIM2 TRIM3 PGOOD  lirreg_core
.ends lirreg

* The core brings out the divider's top (VSNS) and the follower's output
* (DRIVE) apart from the nets they feed, so the loop bench can break the loop
* at the divider or at the pass gate. Every other bench ties VSNS to VOUT and
* DRIVE to GATE.
.subckt lirreg_core VIN VSS VDDD VREF VOUT VSNS DRIVE GATE BIAS_EN AMP_EN GATE_EN TRIM0 TRIM1 TRIM2 TRIM3 PGOOD

XBIAS  VIN VSS VREF BON BOFF ITAIL ISINK IBUF ICEIL ILIM ILG BGOOD IPG  lirreg_bias
XAMP   VIN VSS VFB VREF AO D1 MG ITAIL ISINK AON AOFF                  lirreg_erroramp
XBUF   VIN VSS AO DRIVE IBUF AON D1 MG LA ILIM                           lirreg_buffer
XADP   VIN VSS VOUT SENSE ITAIL ISINK IBUF ICEIL ILIM ILG AO AON AOFF   lirreg_adaptive
XPASS  VIN GATE VOUT SENSE LA                                            lirreg_pass
XDIV   VSNS VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TAPH TAPL                    lirreg_divider
XSW    VIN VSS VDDD BIAS_EN AMP_EN GATE_EN BGOOD GATE AO VOUT BON BOFF AON AOFF  lirreg_switches
XPG    VIN VSS VDDD VREF TAPH TAPL IPG BGOOD PGOOD                       lirreg_pgood

* ---- estimated routing --------------------------------------------------------
CWG    GATE  VSS   1p
CWS    SENSE VSS   50f
CWT    ITAIL VSS   30f
CWK    ISINK VSS   30f
CWB    IBUF  VSS   30f
CWL    LA    VSS   30f
CWBG   BGOOD VSS   10f                                         $ bias to switches
CWI    IPG   VSS   20f
CWPH   TAPH  VSS   10f
CWPL   TAPL  VSS   10f

* Routes between the drawn blocks stay estimated after extraction, which only
* replaces the wiring inside each block. AO runs from the amplifier past the
* limit clamp to the follower and the clamp in lirreg_switches.
CWA    AO    VSS   60f
CWF    VFB   VSS   50f
CWD    D1    VSS   20f
CWM    MG    VSS   20f
.ends lirreg_core
