cuastim channel power-up with the sequencer in reset, 1 kOhm
.include ../spice/cuastim_core.spice
.include ../spice/cuastim_channel.spice
.include wire_load.inc
.include reference.inc

.param vdd=5 vdd18=1.8 rl=1000

* both supplies ramp from 2 us to 12 us, because a short that is still weak
* during the ramp lets more charge through the electrode than one present
* from the start
.param tramp=2u wramp=10u

* supplies and references
vdd vddh 0 pwl(0 0 {tramp} 0 {tramp+wramp} {vdd})
v18 vdd18 0 pwl(0 0 {tramp} 0 {tramp+wramp} {vdd18})
vref vref_src 0 1.2
rref vref_src vref 1k
vbench vbench 0 pwl(0 0 {tramp} 0 {tramp+wramp} {vdd})
xreference vddh vbench iref 0 cuastim_bench_reference

* sequencer in reset, short follows the 1.8 V supply
vshort short_src 0 pwl(0 0 {tramp} 0 {tramp+wramp} {vdd18})
rshort short_src short 1k
vlow low_src 0 0
rcath low_src cath 1k
ranod low_src anod 1k
rd0 low_src d0 1k
rd1 low_src d1 1k
rd2 low_src d2 1k
rd3 low_src d3 1k
rd4 low_src d4 1k

xdut vddh vdd18 0 vref iref ch ref vint d0 d1 d2 d3 d4 cath anod short short 0 0 hi lo cuastim_channel

* electrode
re ref mid {rl}
vprobe mid mid2 0
ce mid2 ch 100n

.control
save vint vddh vprobe#branch
tran 20n 242u
let ie = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vint ie vddh
.endc

.end
