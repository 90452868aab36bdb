* cuastim_level_shifter
.subckt cuastim_level_shifter IN OUT OUTB VDD18 VHI VSS

* input inverter, 5 V devices so that the cell uses one gate oxide
XMPI INB IN VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI INB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-downs, 6/0.5 gives 400 uA at V_GS = 1.62 V (ss), five times the latch pmos at 5.5 V
XMN1 LATCH IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN2 LATCHB INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* latch, 1/2 keeps contention low (86 uA at 5.5 V, ss) and still gives 13 uA at 2.3 V
XMP1 LATCH LATCHB VHI VHI sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 LATCHB LATCH VHI VHI sky130_fd_pr__pfet_g5v0d10v5 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers for 0.5 pF, 4/0.5 pmos gives 210 uA at V_SG = 2.3 V
XMPO OUT LATCH VHI VHI sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO OUT LATCH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPOB OUTB LATCHB VHI VHI sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNOB OUTB LATCHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
