cuastim channel, one biphasic pulse at any code into 3.5 kOhm
.include ../spice/cuastim_core.spice
.include ../spice/cuastim_channel.spice
.include wire_load.inc
.include reference.inc

.param vdd=5 vdd18=1.8 rl=3500 code=1

* sequencer timing
.param tshort=5u tcode={tshort+1u} tcath={tcode+4u} wphase=50u wgap=10u
.param tanod={tcath+wphase+wgap} tend={tanod+wphase} edge=5n

* supplies and references
vdd vddh 0 {vdd}
v18 vdd18 0 {vdd18}
vref vref_src 0 1.2
rref vref_src vref 1k
vbench vbench 0 {vdd}
xreference vddh vbench iref 0 cuastim_bench_reference

* code bits, from the lead to one cycle after the anodic phase
.param bit0={floor(code/1) - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
vd0 d0_src 0 pwl(0 0 {tcode} 0 {tcode+edge} {bit0*vdd18} {tend+1u} {bit0*vdd18} {tend+1u+edge} 0)
rd0 d0_src d0 1k
vd1 d1_src 0 pwl(0 0 {tcode} 0 {tcode+edge} {bit1*vdd18} {tend+1u} {bit1*vdd18} {tend+1u+edge} 0)
rd1 d1_src d1 1k
vd2 d2_src 0 pwl(0 0 {tcode} 0 {tcode+edge} {bit2*vdd18} {tend+1u} {bit2*vdd18} {tend+1u+edge} 0)
rd2 d2_src d2 1k
vd3 d3_src 0 pwl(0 0 {tcode} 0 {tcode+edge} {bit3*vdd18} {tend+1u} {bit3*vdd18} {tend+1u+edge} 0)
rd3 d3_src d3 1k
vd4 d4_src 0 pwl(0 0 {tcode} 0 {tcode+edge} {bit4*vdd18} {tend+1u} {bit4*vdd18} {tend+1u+edge} 0)
rd4 d4_src d4 1k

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
save cath anod vprobe#branch vint vdd#branch
tran 20n 136u
meas tran vint_peak_v max v(vint) from=10u to=130u

* supply current between pulses, SHORT asserted, before the release
meas tran idle_a avg i(vdd) from=1u to=4.9u
let idle_ua = -idle_a*1e6
print idle_ua

let ie = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata channel.txt ie cath anod
.endc

.end
