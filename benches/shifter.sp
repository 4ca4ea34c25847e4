lirreg switches level-shifter testbench
* ------------------------------------------------------------------------------
* shifter.sp  --  level-shifter flip, clamp release, static current
* ------------------------------------------------------------------------------

.include ../spice/lirreg_switches.spice

.param vdd=3.3 vddd=1.2

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vsupply  supply 0 {vdd}
Rsupply  supply vin 50m
Vlogic   vddd   0 {vddd}

* ammeter on the block's own VIN pin
Viq      vin    vin_dut 0

* ------------------------------------------------------------------------------
* Sequence through 1 k with 5 ns edges
* ------------------------------------------------------------------------------

Vbias_en bias_src 0 pulse(0 {vddd} 2u  5n 5n 34u 100u)
Vamp_en  amp_src  0 pulse(0 {vddd} 6u  5n 5n 26u 100u)
Vgate_en gate_src 0 pulse(0 {vddd} 12u 5n 5n 12u 100u)
Rbias_en bias_src bias_en 1k
Ramp_en  amp_src  amp_en  1k
Rgate_en gate_src gate_en 1k

* Bias good from the bias block, a weak node of about 1 uA drive
Vbgood   bgood_src 0 pulse(0 {vdd} 4u 5n 5n 34u 100u)
Rbgood   bgood_src bgood 3meg
Cbgood   bgood     0     5f

* ------------------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------------------

Xdut vin_dut 0 vddd bias_en amp_en gate_en bgood gate_pin ao vout bon boff aon aoff lirreg_switches

* ammeter on the pass-gate clamp
Vgate_clamp gate_pin gate 0

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* pass gate and routing
Cpass  gate 0 12p
Croute gate 0 1p

* buffer pull-up, 8 uA kit PMOS mirror
Ipull_ref pull_ref 0 8u
XPULL1 pull_ref pull_ref vin vin sg13_hv_pmos w=4u l=2u ng=1
XPULL2 gate     pull_ref vin vin sg13_hv_pmos w=4u l=2u ng=1

* Follower stand-in: a 108 uA kit NMOS mirror, enabled by AON, so the clamp
* holds 100 uA net against the pull-up while GATE_EN is low.
Igate_ref vin gate_ref 108u
XGSINK1 gate_ref gate_ref 0        0 sg13_hv_nmos w=20u l=1u ng=2
XGSINK2 gate_mid gate_ref 0        0 sg13_hv_nmos w=20u l=1u ng=2
XGSW    gate     aon      gate_mid 0 sg13_hv_nmos w=10u l=0.45u ng=2

* amplifier output, 100 uA sink enabled by AON
Cao      ao 0 0.2p
Iao_ref  vin ao_ref 100u
XASINK1  ao_ref ao_ref 0      0 sg13_hv_nmos w=20u l=1u ng=2
XASINK2  ao_mid ao_ref 0      0 sg13_hv_nmos w=20u l=1u ng=2
XASW     ao     aon    ao_mid 0 sg13_hv_nmos w=10u l=0.45u ng=2

* bias and amplifier disable gates
Cbon  bon  0 10f
Cboff boff 0 10f
Caon  aon  0 30f
Caoff aoff 0 30f

* output capacitor and about 3 uA of pass leakage
Cout  vout 0 1u
Rleak vin vout 1meg

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------

.save v(supply) v(vddd) v(bias_en) v(amp_en) v(gate_en) v(bon) v(aon) v(xdut.clamp_off)
.save v(gate) v(ao) v(vout) i(Viq) i(Vgate_clamp)
.tran 2n 46u 0 5n

.control
run

* supply levels, as the corner set them
meas tran vin_level  find v(supply) at=1u
meas tran vddd_level find v(vddd)   at=1u
let in_half  = vddd_level/2
let out_half = vin_level/2

* Each measure is preset to -1 and reported as failed if it stays there,
* because ngspice keeps the old value of a measure that finds no event.

* flip, BIAS_EN both edges
let flip = -1
meas tran flip trig v(bias_en) val=$&in_half rise=1 targ v(bon) val=$&out_half rise=1
if flip < 0
  echo "flip_us = failed"
else
  let flip_us = flip*1e6
  echo "flip_us = $&flip_us"
end
let flip = -1
meas tran flip trig v(bias_en) val=$&in_half fall=1 targ v(bon) val=$&out_half fall=1
if flip < 0
  echo "flip_us = failed"
else
  let flip_us = flip*1e6
  echo "flip_us = $&flip_us"
end

* flip, AMP_EN both edges
let flip = -1
meas tran flip trig v(amp_en) val=$&in_half rise=1 targ v(aon) val=$&out_half rise=1
if flip < 0
  echo "flip_us = failed"
else
  let flip_us = flip*1e6
  echo "flip_us = $&flip_us"
end
let flip = -1
meas tran flip trig v(amp_en) val=$&in_half fall=1 targ v(aon) val=$&out_half fall=1
if flip < 0
  echo "flip_us = failed"
else
  let flip_us = flip*1e6
  echo "flip_us = $&flip_us"
end

* flip, GATE_EN both edges, at the clamp gate drive
let flip = -1
meas tran flip trig v(gate_en) val=$&in_half rise=1 targ v(xdut.clamp_off) val=$&out_half rise=1
if flip < 0
  echo "flip_us = failed"
else
  let flip_us = flip*1e6
  echo "flip_us = $&flip_us"
end
let flip = -1
meas tran flip trig v(gate_en) val=$&in_half fall=1 targ v(xdut.clamp_off) val=$&out_half fall=1
if flip < 0
  echo "flip_us = failed"
else
  let flip_us = flip*1e6
  echo "flip_us = $&flip_us"
end

* clamps holding against the amplifier and follower stand-ins
let held_gate = -1
let held_ao = -1
meas tran held_gate avg v(gate) from=11u to=11.9u
meas tran held_ao   avg v(ao)   from=11u to=11.9u
if held_gate < 0 | held_ao < 0
  echo "gate_hold_mv = failed"
  echo "ao_hold_mv = failed"
else
  let gate_hold_mv = (vin_level - held_gate)*1e3
  let ao_hold_mv = (vin_level - held_ao)*1e3
  echo "gate_hold_mv = $&gate_hold_mv"
  echo "ao_hold_mv = $&ao_hold_mv"
end

* release, GATE_EN to pass-gate clamp current under 1 uA
let release = -1
meas tran release trig v(gate_en) val=$&in_half rise=1 targ i(Vgate_clamp) td=11.9u val=1u fall=1
if release < 0
  echo "release_us = failed"
else
  let release_us = release*1e6
  echo "release_us = $&release_us"
end

* clamp back on, GATE_EN falling to GATE within 0.2 V of VIN
let clamp_top = vin_level - 0.2
let clamp = -1
meas tran clamp trig v(gate_en) val=$&in_half fall=1 targ v(gate) td=23.9u val=$&clamp_top rise=1
if clamp < 0
  echo "clamp_us = failed"
else
  let clamp_us = clamp*1e6
  echo "clamp_us = $&clamp_us"
end

* static VIN current, enabled then disabled
let current = -1
meas tran current avg i(Viq) from=20u to=23u
if current < 0
  echo "iq_switches_ua = failed"
else
  let iq_switches_ua = current*1e6
  echo "iq_switches_ua = $&iq_switches_ua"
end
let current = -1
meas tran current avg i(Viq) from=42u to=45u
if current < 0
  echo "iq_switches_ua = failed"
else
  let iq_switches_ua = current*1e6
  echo "iq_switches_ua = $&iq_switches_ua"
end

* output held by the discharge
let held_out = -10
meas tran held_out avg v(vout) from=42u to=45u
if held_out < -5
  echo "vout_off_mv = failed"
else
  let vout_off_mv = held_out*1e3
  echo "vout_off_mv = $&vout_off_mv"
end
.endc

.end
