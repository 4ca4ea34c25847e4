* ------------------------------------------------------------------------------
* lirreg_pass.spice  --  pass device, sense and limit replica
* ------------------------------------------------------------------------------

.subckt lirreg_pass VIN GATE VOUT SENSE LA

* 1000 fingers of 5 um, L = 0.5 um: Vsg 1.06 V at 20 mA in ss, -40 C, 2.7 V,
* 0.2 uA off leakage in ff, 105 C, 3.6 V
XMP    VOUT  GATE  VIN   VIN   sg13_hv_pmos w=5000u l=0.5u ng=1000
XMS    SENSE GATE  VIN   VIN   sg13_hv_pmos w=5u    l=0.5u ng=1    $ one finger

* Limit replica at 1:5000 and 7.2 uA, the pass density at 36 mA. A whole 5 um
* finger would need 36 uA, which the quiescent budget cannot carry.
XMR1   LA    LA    VIN   VIN   sg13_hv_pmos w=1u    l=0.5u ng=1
.ends lirreg_pass
