* lirreg trim step of every code
* ------------------------------------------------------------------------------
* trim_steps.sp  --  output step per code from the divider ratio
* ------------------------------------------------------------------------------

.param vdd=3.3 vddd=1.2
.csparam vlogic={vddd}

* ---- output held at 1.2 V, trim bits from VDDD through 1 k --------------------
Vout     vouts  0      1.2
Rout     vouts  vout   50m
Vlogic   vddd   0      {vddd}
Vbit0    bit0   0      0
Vbit1    bit1   0      0
Vbit2    bit2   0      0
Vbit3    bit3   0      0
Rbit0    bit0   trim0  1k
Rbit1    bit1   trim1  1k
Rbit2    bit2   trim2  1k
Rbit3    bit3   trim3  1k

Xdiv     vout vfb 0 trim0 trim1 trim2 trim3 taph tapl  lirreg_divider

* ---- next stage: the amplifier's input device ---------------------------------
XMin     nd     vfb    nt     nt     sg13_hv_pmos w=80u l=1u ng=8
Vbody    nt     0      1.8
Rdrain   nd     0      1meg

* The regulator holds VFB at 0.6 V, so the output for each code is 0.6 V times
* the divider's ratio, and the step is the change from the code below.
.control
setplot const
let vout_code = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  setplot const
  let bits = $code
  let b3 = floor(bits / 8)
  let b2 = floor((bits - 8 * b3) / 4)
  let b1 = floor((bits - 8 * b3 - 4 * b2) / 2)
  let b0 = bits - 8 * b3 - 4 * b2 - 2 * b1
  alter vbit0 dc = b0 * vlogic
  alter vbit1 dc = b1 * vlogic
  alter vbit2 dc = b2 * vlogic
  alter vbit3 dc = b3 * vlogic
  op
  let const.vout_code[$code] = 0.6 * v(vout) / v(vfb)
  setplot const
end
let code_step_mv = 1e3 * (vout_code[1,15] - vout_code[0,14])
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let step = code_step_mv[$index]
  echo "code_step_mv = $&step"
end
let span_mv = 1e3 * (vout_code[15] - vout_code[0])
print span_mv
let mid_code_v = vout_code[8]
print mid_code_v
.endc
.end
