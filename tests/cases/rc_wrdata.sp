* wrdata reference files from a 1k and 1n low-pass
* ------------------------------------------------------------------------------
* rc_wrdata.sp  --  source of the rc_tran.dat and rc_ac.dat references
* ------------------------------------------------------------------------------

vin  in  0   dc 0 ac 1 pulse(0 1 1u 10n 10n 20u 40u)
r1   in  out 1k
c1   out 0   1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u 8u
wrdata rc_tran.dat v(out) v(in)
ac dec 5 1k 10meg
let gain = mag(v(out))
wrdata rc_ac.dat v(out) gain
.endc

.end
