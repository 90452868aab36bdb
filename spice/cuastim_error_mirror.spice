* cuastim_error_mirror
.subckt cuastim_error_mirror IFEED FB TAIL VSS
* dI sense diode, eight units of 2/4; long L for ratio accuracy at sub-uA dI per unit
XNM1_0 IFEED IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM1_1 IFEED IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM1_2 IFEED IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM1_3 IFEED IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM1_4 IFEED IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM1_5 IFEED IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM1_6 IFEED IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM1_7 IFEED IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dI out of FB, k_e = 3/8 of a four-unit dI, 1.5 times what one monitor unit at 1:1 gave,
* so each volt of rise costs two thirds of the current error. the spread of V_INT at
* 1 kOhm at light load bounds it from above
XNM2_0 FB IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM2_1 FB IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM2_2 FB IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail boost, half of dI
XNM3_0 TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM3_1 TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM3_2 TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM3_3 TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
