* ------------------------------------------------------------------------------
* lirreg_cells.inc  --  regulator netlist for hand runs of the benches
* ------------------------------------------------------------------------------

.include ../spice/lirreg_bias.spice
.include ../spice/lirreg_erroramp.spice
.include ../spice/lirreg_buffer.spice
.include ../spice/lirreg_adaptive.spice
.include ../spice/lirreg_pass.spice
.include ../spice/lirreg_divider.spice
.include ../spice/lirreg_switches.spice
.include ../spice/lirreg_pgood.spice
.include ../spice/lirreg.spice
