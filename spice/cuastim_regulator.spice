* cuastim_regulator
.subckt cuastim_regulator VDDH VREF NBIAS FB TAIL VINT VSS

* tail, ten DAC units for 10 uA
XMT0 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT1 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT2 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT4 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT5 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT6 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT7 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT8 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMT9 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* native input pair, gm/ID near 5 keeps V* high for slew
XMN1 OD FB TAIL VSS sky130_fd_pr__nfet_05v0_nvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMN2 OUT VREF TAIL VSS sky130_fd_pr__nfet_05v0_nvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* mirror load
XMP1 OD OD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 OUT OD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pass device, 0.3 V dropout at 400 uA
XMPP VINT OUT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=200 L=1 nf=4 ad=43.5 as=58 pd=304 ps=406

* divider, V_INT rests at 2.3 V
XR1 VINT FB VSS sky130_fd_pr__res_high_po W=1 L=3538
XR2 FB VSS VSS sky130_fd_pr__res_high_po W=1 L=3846

* output and Miller capacitors
XCOUT VINT VSS sky130_fd_pr__cap_mim_m3_1 W=158 L=158
XCC OUT CZ sky130_fd_pr__cap_mim_m3_1 W=70 L=70
XRZ CZ VINT VSS sky130_fd_pr__res_high_po W=1 L=30
.ends
