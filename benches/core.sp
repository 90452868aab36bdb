cuastim core alone, full-scale phases into 3.5 kOhm with V_INT held above compliance
.include ../spice/cuastim_core.spice

.param vdd=5 vdd18=1.8 rl=3500

* V_INT half a volt under the supply, 1.4 V above what 3.5 kOhm needs
.param vhi={vdd-0.5}

* sequencer timing
.param tshort=5u tcode={tshort+1u} tcath={tcode+4u} wphase=50u wgap=10u
.param tanod={tcath+wphase+wgap} tend={tanod+wphase} edge=5n

* supplies
vdd vddh 0 {vdd}
vhi vhi_src 0 {vhi}
rhi vhi_src vint 10
chi vint 0 1n

* 31 uA sunk from IDAC while the source runs
iidac idac_meter 0 pwl(0 0 {tcode} 0 {tcode+edge} 31u {tend+1u} 31u {tend+1u+edge} 0)
ridac idac_meter 0 1G
vidac idac idac_meter 0

* FB and the OTA tail where the regulator holds them
vfb fb_src 0 1.2
rfb fb_src fb 1k
vtail tail_src 0 0.9
rtail tail_src tail 1k

* phase controls at the V_INT level, SHORT at 1.8 V
vcath cath_src 0 pwl(0 0 {tcath} 0 {tcath+edge} {vhi} {tcath+wphase} {vhi} {tcath+wphase+edge} 0)
rcath cath_src cath 1k
vcathb cathb_src 0 pwl(0 {vhi} {tcath} {vhi} {tcath+edge} 0 {tcath+wphase} 0 {tcath+wphase+edge} {vhi})
rcathb cathb_src cathb 1k
vanod anod_src 0 pwl(0 0 {tanod} 0 {tanod+edge} {vhi} {tend} {vhi} {tend+edge} 0)
ranod anod_src anod 1k
vanodb anodb_src 0 pwl(0 {vhi} {tanod} {vhi} {tanod+edge} 0 {tend} 0 {tend+edge} {vhi})
ranodb anodb_src anodb 1k
vshort short_src 0 pwl(0 {vdd18} {tshort} {vdd18} {tshort+edge} 0 {tend+2u} 0 {tend+2u+edge} {vdd18})
rshort short_src short 1k

xdut vint vddh idac ch ref ifeed fb tail cath cathb anod anodb short short 0 cuastim_core

* electrode
re ref mid {rl}
vprobe mid mid2 0
ce mid2 ch 100n

.control
save cath anod vprobe#branch vidac#branch
tran 20n 126u
let ie = i(vprobe)
let idac = i(vidac)
set wr_singlescale
set wr_vecnames
wrdata core.txt ie idac cath anod
.endc

.end
