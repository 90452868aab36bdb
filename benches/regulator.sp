cuastim regulator alone at rest, 100 uA resistive load, FB on the divider alone
.include ../spice/cuastim_regulator.spice

.param vdd=5 vdd18=1.8

* the supply ramps over 10 us from 1 us
.param tramp=1u wramp=10u

vdd vddh 0 pwl(0 0 {tramp} 0 {tramp+wramp} {vdd})
vref vref 0 1.2

* NBIAS from a diode of ten DAC units on an ideal 10 uA
ibias 0 nbias 10u
xd0 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd1 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd2 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd3 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd4 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd5 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd6 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd7 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd8 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd9 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* awake: SLEEP low, SLEEPHB at VDDH. TAIL is left open
vsleep sleep 0 0
xdut vddh vref nbias fb tail vint sleep vddh 0 cuastim_regulator

* 100 uA at 2.1 V
rload vint 0 21k

.control
save vint vref vddh
tran 20n 40u
set wr_singlescale
set wr_vecnames
wrdata regulator.txt vint vref vddh
.endc

.end
