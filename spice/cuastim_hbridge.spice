* cuastim_hbridge
.subckt cuastim_hbridge VINT VDDH IDAC CH REF IFEED CATH CATHB ANOD ANODB SHORTC SHORTR VSS

* reference diode PM2 with its cascode, self-biased through RB
* unit 200/4 at 31 uA: gm/ID 10, V_SG 1.19 V (tt) to 1.27 V (ss), 800 um2 of gate.
* four times the area of 100/2 at the same W/L, because PM7 against PM5 sets the
* phase mismatch where one phase runs on the loop and the other on its source
XPM2 S2 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPC2 PG IDAC S2 S2 sky130_fd_pr__pfet_g5v0d10v5 W=100 L=1 nf=1 ad=29 as=29 pd=200.6 ps=200.6
* 0.3 V across RB at 31 uA sets every mirror's V_SD
XRB PG IDAC VSS sky130_fd_pr__res_high_po W=1 L=30

* reference monitor PM7, cascode to IFEED or the dummy path
XPM7 S7 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPC7T IFEED G7T S7 S7 sky130_fd_pr__pfet_g5v0d10v5 W=100 L=1 nf=1 ad=29 as=29 pd=200.6 ps=200.6
XPC7D VSS G7D S7 S7 sky130_fd_pr__pfet_g5v0d10v5 W=100 L=1 nf=1 ad=29 as=29 pd=200.6 ps=200.6

* anodic source PM5, ten units
XPM5_0 S5 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM5_1 S5 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM5_2 S5 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM5_3 S5 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM5_4 S5 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM5_5 S5 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM5_6 S5 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM5_7 S5 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM5_8 S5 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM5_9 S5 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
* cascodes ten units wide, same density as PC2 (gm/ID 14, L = 1 for a low V_SG).
* the dummy path ends in the sink, so SNK sits at the code's bias when a phase starts
XPC5T CH G5T S5 S5 sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=1 nf=10 ad=174 as=174 pd=1203 ps=1203
XPC5D SNK G5D S5 S5 sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=1 nf=10 ad=174 as=174 pd=1203 ps=1203

* cathodic source PM9, same as PM5
XPM9_0 S9 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM9_1 S9 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM9_2 S9 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM9_3 S9 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM9_4 S9 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM9_5 S9 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM9_6 S9 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM9_7 S9 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM9_8 S9 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPM9_9 S9 PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=200 L=4 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XPC9T REF G9T S9 S9 sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=1 nf=10 ad=174 as=174 pd=1203 ps=1203
XPC9D SNK G9D S9 S9 sky130_fd_pr__pfet_g5v0d10v5 W=1000 L=1 nf=10 ad=174 as=174 pd=1203 ps=1203

* phase memory, set by the cathodic phase and cleared by SHORTR, so that
* PM9 runs in the dummy path only in the lead and PM5 only in the gap and trail
XFS FLAGB CATH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/0.5 at 1.62 V overpowers the 0.42/8 keeper at 5.5 V by ten
XFR FLAG SHORTR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFP1 FLAG FLAGB VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP2 FLAGB FLAG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFN1 FLAG FLAGB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFN2 FLAGB FLAG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode gate drivers: pmos to V_INT for off, transmission gates to IDAC for on.
* IDAC sits about 1 V below V_INT at low codes, where an nmos alone would not conduct.

* PM9 to REF in the cathodic phase
XU9T G9T CATH VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN9T G9T CATH IDAC VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP9T G9T CATHB IDAC VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PM5 to CH in the anodic phase
XU5T G5T ANOD VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN5T G5T ANOD IDAC VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5T G5T ANODB IDAC VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PM7 to IFEED in either phase
XU7TA G7TA CATH VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU7TB G7T ANOD G7TA VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN7TA G7T CATH IDAC VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7TA G7T CATHB IDAC VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN7TB G7T ANOD IDAC VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7TB G7T ANODB IDAC VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PM7 to the dummy path between phases
XU7DA G7D CATHB VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU7DB G7D ANODB VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN7DA G7D CATHB G7DX VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7DA G7D CATH G7DX VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN7DB G7DX ANODB IDAC VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP7DB G7DX ANOD IDAC VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PM9 to the dummy path in the lead
XU9DA G9D CATHB VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU9DB G9D ANODB VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU9DC G9D FLAGB VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN9DA G9D CATHB G9DX VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP9DA G9D CATH G9DX VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN9DB G9DX ANODB G9DY VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP9DB G9DX ANOD G9DY VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN9DC G9DY FLAGB IDAC VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP9DC G9DY FLAG IDAC VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PM5 to the dummy path in the gap and trail
XU5DA G5D CATHB VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU5DB G5D ANODB VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XU5DC G5D FLAG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN5DA G5D CATHB G5DX VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5DA G5D CATH G5DX VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN5DB G5DX ANODB G5DY VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5DB G5DX ANOD G5DY VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN5DC G5DY FLAG IDAC VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5DC G5DY FLAGB IDAC VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* shared sink, wide-swing cascode diode with the lower gate on the top node
* unit 200/8 at 31 uA: gm/ID 11, V_GS 0.93 V (tt) to 0.98 V (ss), 1600 um2 of gate.
* sixteen times the area of 50/2, since the monitor-to-sink ratio sets the loop phase's current
XNS1_0 X1 SNK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=8 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XNS1_1 X1 SNK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=8 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XNS1_2 X1 SNK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=8 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XNS1_3 X1 SNK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=8 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XNS1_4 X1 SNK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=8 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XNS1_5 X1 SNK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=8 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XNS1_6 X1 SNK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=8 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XNS1_7 X1 SNK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=8 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XNS1_8 X1 SNK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=8 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XNS1_9 X1 SNK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=8 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XNC1 SNK VBC X1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=500 L=1 nf=10 ad=87 as=87 pd=603 ps=603
* stimulus monitor, one unit of the sink
XNSM XM SNK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=200 L=8 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XNCM IFEED VBC XM VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=1 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* sink cascode bias, a quarter of the DAC current so VBC tracks the code
XPB SB PG VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=50 L=4 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XPCB VBC IDAC SB SB sky130_fd_pr__pfet_g5v0d10v5 W=25 L=1 nf=1 ad=7.25 as=7.25 pd=50.6 ps=50.6
* gm/ID 4.7 against the cascode's 15 puts about 0.25 V on the sink's drain
XNB VBC VBC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink steering, gates at VDDH for 20 mV at 310 uA
XSWC CH CATHH SNK VSS sky130_fd_pr__nfet_g5v0d10v5 W=30 L=0.5 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
XSWR REF ANODH SNK VSS sky130_fd_pr__nfet_g5v0d10v5 W=30 L=0.5 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6

* V_INT to VDDH translation for the steering gates
XTCN1 CATHHB CATH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTCN2 CATHH CATHB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTCP1 CATHHB CATHH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTCP2 CATHH CATHHB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAN1 ANODHB ANOD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAN2 ANODH ANODB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTAP1 ANODHB ANODH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTAP2 ANODH ANODHB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BALEN, electrodes to VSS from 1.8 V SHORTC and SHORTR.
* SHORTC alone opens for the residual sense, so that CH shows the electrode's charge
XBC CH SHORTC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XBR REF SHORTR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends
