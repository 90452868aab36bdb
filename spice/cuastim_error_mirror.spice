* cuastim_error_mirror
.subckt cuastim_error_mirror IFEED FB TAIL VSS
* dI sense diode, long L for ratio accuracy at sub-uA dI
XNM1 IFEED IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dI out of FB, 1:1 with NM1
XNM2 FB IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail boost, k = 2
XNM3A TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNM3B TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
