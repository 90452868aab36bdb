* cuastim_residual
.subckt cuastim_residual CH EN HI LO NBIAS VDDH VDD18 VSS

* enable, inverted on VDD18
XENP ENB EN VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XENN ENB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable at VDDH level. 10/0.5 at 1.62 V sinks 0.77 mA (ss), 17 times what the 0.42/2 latch pmos gives at 5.5 V (ff)
XLSN1 ENHB EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLSN2 ENH ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XLSP1 ENHB ENH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLSP2 ENH ENHB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias, four DAC units (4 uA) into a pmos diode
XNB0 XB NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNB1 XB NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNB2 XB NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNB3 XB NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* enable switch on the drain side, where it cascodes the units. On the source side it
* floated up with EN low and kicked NBIAS through the units' gates when EN rose
XNBS PB EN XB VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.25 uA/um at L = 16, gm/ID 2.6, so that the tails copy it within 0.3 % in sigma.
* the gates on PB stay small enough for 4 uA to settle it within 0.4 us of EN rising
XPB PB PB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=8 L=16 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PB to VDDH with EN low, so that no copy carries the decaying diode current
XPBU PB ENH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HI: pair on CH and VSS with RHI in the VSS side's source. The tail's 8 uA splits
* evenly at the trip, so RHI drops 15 mV, and the body effect of that drop on the
* VSS side adds 5 mV
XPTH TH PB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 400/10 at gm/ID 17 puts 0.23 mV of offset sigma on the pair. The bodies sit on TH,
* so that with EN low the wells rest at VSS with the gates and follow no supply ramp.
* TH rests 0.96 to 1.17 V above CH, 0.25 V above the loads at the trip
XPAH DAH CI TH TH sky130_fd_pr__pfet_g5v0d10v5 W=400 L=10 nf=1 ad=116 as=116 pd=800.6 ps=800.6
XPBH DBH VSS SBH TH sky130_fd_pr__pfet_g5v0d10v5 W=400 L=10 nf=1 ad=116 as=116 pd=800.6 ps=800.6
* 3.64 kOhm, 20 mV at CH with 4 uA a side
XRHI TH SBH VSS sky130_fd_pr__res_high_po W=2 L=21.2
* 200 kOhm loads, 0.8 V at the trip and a gain of 14. They match within 0.1 % and keep
* DAH and DBH alike when EN rises, where a mirror load raced its own gate line
XRAH DAH VSS VSS sky130_fd_pr__res_high_po W=1 L=615
XRBH DBH VSS VSS sky130_fd_pr__res_high_po W=1 L=615
* second stage at 1 uA a side, OH low when CH is above the trip
XPT2H T2H PB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 40/4 and 20/4 hold its offset near 1.8 mV in sigma, 0.13 mV at CH after the gain
XPCH MCH DAH T2H VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPDH OH DBH T2H VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNCH MCH MCH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNDH OH MCH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* HI, NOR of OH and ENB on VDD18, minimum devices for a flop input
XOHP1 XH ENB VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOHP2 HI OH XH VDD18 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOHN1 HI OH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOHN2 HI ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LO: the same with the pair's gates exchanged, so that RLO sits in the CH side's source
XPTL TL PB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=16 L=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPAL DAL VSS TL TL sky130_fd_pr__pfet_g5v0d10v5 W=400 L=10 nf=1 ad=116 as=116 pd=800.6 ps=800.6
XPBL DBL CI SBL TL sky130_fd_pr__pfet_g5v0d10v5 W=400 L=10 nf=1 ad=116 as=116 pd=800.6 ps=800.6
XRLO TL SBL VSS sky130_fd_pr__res_high_po W=2 L=21.2
XRAL DAL VSS VSS sky130_fd_pr__res_high_po W=1 L=615
XRBL DBL VSS VSS sky130_fd_pr__res_high_po W=1 L=615
XPT2L T2L PB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCL MCL DAL T2L VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPDL OL DBL T2L VDDH sky130_fd_pr__pfet_g5v0d10v5 W=40 L=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNCL MCL MCL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNDL OL MCL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XOLP1 XL ENB VDD18 VDD18 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOLP2 LO OL XL VDD18 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOLN1 LO OL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOLN2 LO ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CH reaches the pairs' gates (CI) only while enabled. Tied to CH, 24 pF of accumulated
* gate loaded the source's output in the anodic phase, whose pole at 7 kOhm rang the V_INT
* loop at 1.25 MHz. 4/0.5 with ENH at VDDH settles CI within 10 ns, and its channel charge
* moves CH by well under 1 uV on 100 nF. The latch's order makes it break before make
* with XCIC, which holds CI at VSS while disabled
XINS CH ENH CI VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCIC CI ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail nodes with EN low and as it rises, after the matched devices so that they leave
* the seeds' draws of the pairs and loads alone
* TH and TL to VSS with EN low, so that the wells follow no supply. 4/0.5 holds them
* through the supply's ramp and EN's edges
XCLH TH ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLL TL ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* each tail node holds 8 pF of pair gate, which the 8 uA tail alone takes 1.1 us to lift.
* KICK rises with EN and steps TH and TL to 0.75 V through 1.5 pF, short of the 0.96 V
* they settle to at fast_hot, and the tails do the rest. 4/0.5 drives KICK up within
* 30 ns, and 2/0.5 only has to pull it down with EN low
XKP KICK ENHB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKN KICK ENHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKH TH KICK sky130_fd_pr__cap_mim_m3_1 W=27 L=27
XCKL TL KICK sky130_fd_pr__cap_mim_m3_1 W=27 L=27
* 4/4 from ENHB to VDDH, three times the nmos gate on ENHB, so that the latch powers up
* disabled. ENB holds nothing until VDD18 passes about 1 V, and a latch that comes up
* enabled drives KICK up with the ramp
XLSC VDDH ENHB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
