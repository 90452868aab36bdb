* cuastim_regulator
.subckt cuastim_regulator VDDH VREF NBIAS FB TAIL VINT SLEEP SLEEPHB VSS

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

* minimum load of 10 uA, ten DAC units. Without it only the divider discharges C_OUT,
* and V_INT took 55 to 66 us to come down after the supply ramp overshot it.
XMBL0 VINT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBL1 VINT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBL2 VINT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBL3 VINT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBL4 VINT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBL5 VINT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBL6 VINT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBL7 VINT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBL8 VINT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMBL9 VINT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=6 L=16 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* native input pair at 2.5 uA/um, gm/ID 4.7 to 5.5 over the corners, so V* near 0.4 V keeps the slew
* and gm1 near 25 uS puts the 7 kOhm crossover near 1.2 MHz
XMN1 OD FB TAIL VSS sky130_fd_pr__nfet_05v0_nvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 OUT VREF TAIL VSS sky130_fd_pr__nfet_05v0_nvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror load, gm/ID near 5 at L = 2 keeps OD's pole far above the crossover
XMP1 OD OD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 OUT OD VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pass device, 0.3 V dropout at 400 uA
XMPP VINT OUT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=200 L=1 nf=4 ad=43.5 as=58 pd=304 ps=406

* divider, V_INT rests at 2.1 V, low enough that both phases at 3.5 kOhm need the loop
* minimum width, because the poly's substrate capacitance at FB (0.1 fF/um2) sets the FB pole
XR1 VINT FB VSS sky130_fd_pr__res_high_po W=0.35 L=1155
XR2 FB VSS VSS sky130_fd_pr__res_high_po W=0.35 L=1540

* output and Miller capacitors, 50 pF puts the output pole (3.3 mS of pass gm) near 10 MHz
* and 9.8 pF slews at 1 V/us on the 10 uA tail before the boost
XCOUT VINT VSS sky130_fd_pr__cap_mim_m3_1 W=158 L=158
XCC OUT CZ sky130_fd_pr__cap_mim_m3_1 W=70 L=70
* zero resistor, about 10 kOhm against 300 ohm of 1/gm in the pass device, so the zero is in the left half plane
XRZ CZ VINT VSS sky130_fd_pr__res_high_po W=1 L=30

* sleep, pass device off. 2/0.5 holds OUT at VDDH against nothing but leakage, since the tail is off
XMPOFF OUT SLEEPHB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sleep, V_INT discharged so that no V_INT-level gate floats at a half level. 1/4 is weak
* on purpose, so that V_INT has fallen by less than 10 % when the DAC has parked PG at it
* (1 us) and takes 18 to 36 us to reach 10 mV
XMDIS VINT SLEEP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
