* cuastim_error_mirror
.subckt cuastim_error_mirror IFEED FB TAIL VSS
* dI sense diode, two units of 2/4; long L for ratio accuracy at sub-uA dI
XNM1A IFEED IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM1B IFEED IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dI out of FB, k_e = 1.5: each volt of rise costs two thirds of the dI it did at 1:1.
* above about 2 an unlucky part's light-load dI lifts V_INT at 1 kOhm past 2.6 V
XNM2A FB IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM2B FB IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM2C FB IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail boost, twice dI
XNM3A TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM3B TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM3C TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNM3D TAIL IFEED VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
