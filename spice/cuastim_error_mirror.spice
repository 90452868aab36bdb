* cuastim_error_mirror
.subckt cuastim_error_mirror IFEED FB TAIL VSS
* dI sense diode, four units of 1/4; long L for ratio accuracy at sub-uA dI
XNM1_0 IFEED IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM1_1 IFEED IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM1_2 IFEED IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM1_3 IFEED IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dI out of FB, k_e = 0.75, the highest gain in steps of one unit that keeps V_INT into 1 kOhm
* under 2.55 V at mean plus three sigma. The light-load dI is mostly the random error of one PM7
* unit and one monitor unit, and the gain turns it into V_INT. 300 seeds at slow_cold on
* identical draws read 2.49 V at 0.75 and 2.61 V at 1 (runs/gain_sweep.md)
XNM2_0 FB IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM2_1 FB IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM2_2 FB IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail boost, twice dI
XNM3_0 TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM3_1 TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM3_2 TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM3_3 TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM3_4 TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM3_5 TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM3_6 TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNM3_7 TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
