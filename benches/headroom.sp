* lirreg headroom at 20 mA
* ------------------------------------------------------------------------------
* headroom.sp  --  pass and follower Vsg, amplifier output, cascode Vds
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2 en_level={vddd} iload=20m
.include lirreg_cells.inc
.include fixture.inc
.include static_enables.inc

Xdut vin 0 vddd vref vout bias_en amp_en gate_en trim0 trim1 trim2 trim3 pgood lirreg
Cpgood   pgood  0      5f
Rload    vout   0      {1.2/iload}

.option method=gear rshunt=1e12
.control
optran 0 0 0 100n 300u 50u
op
let pass_vsg_v = v(vin) - v(xdut.gate)
let follower_vsg_v = v(xdut.gate) - v(xdut.xcore.ao)
let ao_v = v(xdut.xcore.ao)
let reference_cascode_vds_v = v(xdut.xcore.d1) - v(xdut.xcore.xamp.f1)
let output_cascode_vds_v = v(xdut.xcore.ao) - v(xdut.xcore.xamp.f2)
let cascode_vds_v = min(reference_cascode_vds_v, output_cascode_vds_v)
print pass_vsg_v follower_vsg_v ao_v cascode_vds_v reference_cascode_vds_v output_cascode_vds_v
.endc
.end
