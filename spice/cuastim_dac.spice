* cuastim_dac
.subckt cuastim_dac IREF NBIAS IOUT D0 D1 D2 D3 D4 IDLE SLEEP SLEEPHB VINT VSS

* reference branch switch, open in sleep so that the shared reference stops its copy.
* about 4 V of overdrive at the VDDH level makes 2/1 about 2 kOhm (20 mV at 10 uA),
* and L = 1 keeps its leakage low with 5.5 V across it in sleep
XMSW IREF SLEEPHB DREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* unit 6/16 at 1 uA: gm/ID 8 and V_GS 1.01 V at tt, 96 um2 of gate.
* L = 16 gives gds/ID of 0.0056 /V at V_DS = 1 V, against 0.013 /V at L = 4.
* reference diode
XMREF0 DREF NBIAS SREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMREF1 DREF NBIAS SREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMREF2 DREF NBIAS SREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMREF3 DREF NBIAS SREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMREF4 DREF NBIAS SREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMREF5 DREF NBIAS SREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMREF6 DREF NBIAS SREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMREF7 DREF NBIAS SREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMREF8 DREF NBIAS SREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMREF9 DREF NBIAS SREF VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* gate line join, carries no DC current
XRJOIN DREF NBIAS VSS sky130_fd_pr__res_high_po W=1 L=2

* always-on twin of the bank switches, gated by NBIAS because the cell has no logic supply.
* with only the diode's overdrive (about 0.2 V) it needs 18 um a unit against 4 for the same 0.95 mV drop.
XMSREF SREF NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=180 L=0.5 nf=1 ad=52.2 as=52.2 pd=360.6 ps=360.6

* source switches, 4 um a unit at L = 0.5 (gm at V_GS = 1.8 V is 0.13 mS/um), 0.95 mV drop at 1 uA a unit

* bank 0
XM0_0 IOUT NBIAS S0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS0 S0 D0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bank 1
XM1_0 IOUT NBIAS S1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1_1 IOUT NBIAS S1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS1 S1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bank 2
XM2_0 IOUT NBIAS S2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_1 IOUT NBIAS S2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_2 IOUT NBIAS S2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2_3 IOUT NBIAS S2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS2 S2 D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* bank 3
XM3_0 IOUT NBIAS S3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3_1 IOUT NBIAS S3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3_2 IOUT NBIAS S3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3_3 IOUT NBIAS S3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3_4 IOUT NBIAS S3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3_5 IOUT NBIAS S3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3_6 IOUT NBIAS S3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3_7 IOUT NBIAS S3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS3 S3 D3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=32 L=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* bank 4
XM4_0 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_1 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_2 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_3 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_4 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_5 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_6 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_7 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_8 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_9 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_10 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_11 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_12 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_13 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_14 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4_15 IOUT NBIAS S4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMS4 S4 D4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=64 L=0.5 nf=1 ad=18.56 as=18.56 pd=128.6 ps=128.6

* idle unit, on while IDLE (SHORT) is asserted. It keeps 1 uA in PM2 between
* pulses so that PG rests at its code-1 bias, because the four-fold source units
* put about 35 pF on PG, which the 1 uA of code 1 could not slew within the lead.
XMI_0 IOUT NBIAS SI VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSI SI IDLE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sleep, bias line to VSS. 2/0.5 takes NBIAS below 50 mV within 0.1 us
XMSN NBIAS SLEEP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sleep, IOUT and through RB the mirror gate line PG parked at V_INT, so that PG follows
* V_INT down. 4/0.5 is about 3 kOhm against RB's 10 kOhm, so PG parks within a microsecond
XMPK IOUT SLEEPHB VINT VINT sky130_fd_pr__pfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
