* ------------------------------------------------------------------------------
* trim_top.spice  --  stand-in regulator top level for the trim test
* ------------------------------------------------------------------------------

.subckt lirreg VIN VSS VDDD VREF VOUT BIAS_EN AMP_EN GATE_EN TRIM0 TRIM1 TRIM2 TRIM3
xdivider VIN VOUT VSS TRIM0 TRIM1 TRIM2 TRIM3 standin_divider
.ends lirreg
