* wrdata format of a transient, an ac run and an operating point
v1 in 0 dc 1.5 pulse(0 1 1u 1n 1n 5u 20u) ac 1
r1 in out 1k
c1 out 0 1n
r2 out 0 2k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 10u
wrdata rc_tran.txt v(in) v(out) i(v1)
ac dec 2 1k 10meg
let lg_db = db(v(out))
let lg_deg = 180/pi*cph(v(out))
wrdata rc_ac.txt v(out) lg_db lg_deg
op
let vfb = v(out)
let vref = v(in)
let ie = i(v1)
wrdata rc_op.txt vfb vref ie
.endc
.end
