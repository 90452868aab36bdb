channel model through sleep with a phase asserted, and awake again

VDDH vddh 0 5
VCODE code 0 1.8
VSLEEP sleep 0 pwl(0 0 5u 0 5.005u 1.8 25u 1.8 25.005u 0)
VCATH cath 0 pwl(0 0 10u 0 10.005u 1.8 20u 1.8 20.005u 0 40u 0 40.005u 1.8 50u 1.8 50.005u 0)
VANOD anod 0 0

NDUT vddh vint ch ref code code code code code cath anod sleep 0 hi lo 0 channel
.model channel cuastim_channel vref=1.2 r1=1.15e6 r2=1.53e6 t_loop=0.5u i_lsb=1u k_cath=10

* electrode
RE ref mid 1k
VPROBE mid mid2 0
CE mid2 ch 100n

.control
pre_osdi cuastim_channel.osdi
set num_threads=1
tran 5n 55u 0 20n
let ie = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata sleep.txt vint ie sleep cath
.endc
.end
