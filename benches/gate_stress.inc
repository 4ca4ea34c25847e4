* ------------------------------------------------------------------------------
* gate_stress.inc  --  largest gate voltage of each sg13_hv group
* ------------------------------------------------------------------------------
* Control lines, included by the wake-up and power-down benches after their
* transient. Each group's figure is the largest voltage any of its gates holds
* against either rail over the run, which is the oxide voltage of a device
* whose channel sits on that rail. The pass device also counts its gate
* against VOUT.

let stress_rail = v(vin)
let stress_pass_v = vecmax(max(stress_rail - v(xdut.gate), v(xdut.gate) - v(vout)))
let stress_clamp_v = vecmax(max(v(xdut.xcore.xsw.clamp_off), stress_rail - v(xdut.xcore.xsw.clamp_off)))
let stress_release_v = vecmax(max(max(v(xdut.xcore.xsw.release_n), stress_rail - v(xdut.xcore.xsw.release_n)), max(v(xdut.xcore.bgood), stress_rail - v(xdut.xcore.bgood))))
let stress_shifter_v = vecmax(max(max(max(v(xdut.xcore.xsw.bias_x), stress_rail - v(xdut.xcore.xsw.bias_x)), max(v(xdut.xcore.xsw.bias_y), stress_rail - v(xdut.xcore.xsw.bias_y))), max(max(v(xdut.xcore.xsw.gate_x), stress_rail - v(xdut.xcore.xsw.gate_x)), max(v(xdut.xcore.xsw.gate_y), stress_rail - v(xdut.xcore.xsw.gate_y)))))
let stress_enables_v = vecmax(max(max(max(v(xdut.xcore.bon), stress_rail - v(xdut.xcore.bon)), max(v(xdut.xcore.boff), stress_rail - v(xdut.xcore.boff))), max(max(v(xdut.xcore.aon), stress_rail - v(xdut.xcore.aon)), max(v(xdut.xcore.aoff), stress_rail - v(xdut.xcore.aoff)))))
let stress_bias_good_v = vecmax(max(v(xdut.xcore.xbias.bgn), stress_rail - v(xdut.xcore.xbias.bgn)))
let stress_startup_v = vecmax(max(v(xdut.xcore.xbias.su), stress_rail - v(xdut.xcore.xbias.su)))
print stress_pass_v stress_clamp_v stress_release_v stress_shifter_v stress_enables_v stress_bias_good_v stress_startup_v
