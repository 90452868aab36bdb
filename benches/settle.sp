cuastim channel settling from rest, full scale into 7 kOhm
.include ../spice/cuastim_core.spice
.include ../spice/cuastim_channel.spice
.include wire_load.inc
.include reference.inc

.param vdd=5 vdd18=1.8 rl=7000

* sequencer timing, with a gap long enough for V_INT to return to rest
.param tshort=5u tcode={tshort+1u} tcath={tcode+4u} wphase=50u wgap=30u
.param tanod={tcath+wphase+wgap} tend={tanod+wphase} edge=5n

* supplies and references
vdd vddh 0 {vdd}
v18 vdd18 0 {vdd18}
vref vref_src 0 1.2
rref vref_src vref 1k
vbench vbench 0 {vdd}
xreference vddh vbench iref 0 cuastim_bench_reference

* code 31
vcode code_src 0 pwl(0 0 {tcode} 0 {tcode+edge} {vdd18} {tend+1u} {vdd18} {tend+1u+edge} 0)
rd0 code_src d0 1k
rd1 code_src d1 1k
rd2 code_src d2 1k
rd3 code_src d3 1k
rd4 code_src d4 1k

* phases
vcath cath_src 0 pwl(0 0 {tcath} 0 {tcath+edge} {vdd18} {tcath+wphase} {vdd18} {tcath+wphase+edge} 0)
rcath cath_src cath 1k
vanod anod_src 0 pwl(0 0 {tanod} 0 {tanod+edge} {vdd18} {tend} {vdd18} {tend+edge} 0)
ranod anod_src anod 1k
vshort short_src 0 pwl(0 {vdd18} {tshort} {vdd18} {tshort+edge} 0 {tend+2u} 0 {tend+2u+edge} {vdd18})
rshort short_src short 1k

xdut vddh vdd18 0 vref iref ch ref vint d0 d1 d2 d3 d4 cath anod short short 0 0 hi lo cuastim_channel

* electrode
re ref mid {rl}
vprobe mid mid2 0
ce mid2 ch 100n

.control
save vint cath anod vprobe#branch
tran 20n 146u
let ie = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata settle.txt ie vint cath anod
.endc

.end
