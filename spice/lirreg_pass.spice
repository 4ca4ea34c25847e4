* ------------------------------------------------------------------------------
* lirreg_pass.spice  --  pass device and 1:1000 sense device
* ------------------------------------------------------------------------------

.subckt lirreg_pass VIN GATE VOUT SENSE

* 1000 fingers of 5 um, L = 0.5 um: Vsg 1.06 V at 20 mA in ss, -40 C, 2.7 V,
* 0.2 uA off leakage in ff, 105 C, 3.6 V
XMP    VOUT  GATE  VIN   VIN   sg13_hv_pmos w=5000u l=0.5u ng=1000
XMS    SENSE GATE  VIN   VIN   sg13_hv_pmos w=5u    l=0.5u ng=1    $ one finger
.ends lirreg_pass
