cuastim residual-voltage comparator, trip points on a slow ramp of CH and current with EN low
.include ../spice/cuastim_residual.spice

.param vdd=5 vdd18=1.8

* gear integration, because the trapezoidal rule rings by half a microampere on the
* supply currents once EN has fallen, which hides a leakage of nanoamperes
.option method=gear
.param tstep=50n
.csparam tstep={tstep}

* CH ramps from -40 to +40 mV and back at 2 mV/us with EN high, and the trip of each
* output is the mean of its two crossings, so that the comparator's delay cancels.
* EN then falls, and the supply current is taken over the last 10 us
.param swing=40m tstart=5u tramp=40u thold=2u
.param tpeak={tstart + tramp} tback={tpeak + thold} tlow={tback + tramp + 3u}
.csparam stop={tlow + 20u}

* supplies
vdd vddh 0 {vdd}
v18 vdd18 0 {vdd18}

* NBIAS as the DAC makes it, one 6/16 diode with its source through a 1 mV switch
inbias 0 nbias 1u
xdiode nbias nbias sdiode 0 sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xswitch sdiode vdd18 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* enable and electrode
ven en_source 0 pwl(0 {vdd18} {tlow} {vdd18} {tlow + 5n} 0)
ren en_source en 1k
vch ch 0 pwl(0 {-swing} {tstart} {-swing} {tpeak} {swing} {tback} {swing} {tback + tramp} {-swing})

xdut ch en hi lo nbias vddh vdd18 0 cuastim_residual

* sequencer flop inputs
chi hi 0 5f
clo lo 0 5f

.control
save ch en hi lo vdd#branch v18#branch
tran $&tstep $&stop 0 $&tstep
let ivddh = -i(vdd)
let ivdd18 = -i(v18)
set wr_singlescale
set wr_vecnames
wrdata residual.txt ch en hi lo ivddh ivdd18
.endc

.end
