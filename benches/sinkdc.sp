sink and monitor at light load, full scale into 1 kOhm with V_INT at rest
.include ../spice/cuastim_core.spice
.include reference.inc
.param vdd=5 vdd18=1.8

vdd vddh 0 {vdd}
v18 vdd18 0 {vdd18}
vbench vbench 0 {vdd}
xreference vddh vbench iref 0 cuastim_bench_reference
xdac iref nbias idac d0 d1 d2 d3 d4 0 0 vddh vint 0 cuastim_dac
vcode code 0 {vdd18}
rd0 code d0 1k
rd1 code d1 1k
rd2 code d2 1k
rd3 code d3 1k
rd4 code d4 1k

* rail at rest, FB held at V_REF and the tail at its operating point by the regulator
vint vint 0 2.1
vfb fb 0 1.2
vtail tail 0 0.9

* cathodic phase, controls at the V_INT level from the level shifters
xshiftc vdd18 cathv cathvb vdd18 vint 0 cuastim_level_shifter
xshifta 0 anodv anodvb vdd18 vint 0 cuastim_level_shifter
x1 vint vddh idac ch ref ifeed fb tail cathv cathvb anodv anodvb 0 0 0 cuastim_core

* electrode with its capacitor at the mid-phase voltage
re ref mid 1000
vce mid ch 0.0775

* ammeter on IFEED, open for the first operating point
rmeter ifeed meter 1e12
vmeter meter 0 0

.control
* IFEED where NM1 alone sets it
op
let vfree = v(ifeed)
set vfree = $&vfree
echo "sink V_DS $&v(x1.xbridge.x1) V, monitor V_DS $&v(x1.xbridge.xm) V, IFEED $vfree V"

* IFEED held at that voltage, with and without the DAC, so that NM1's own current cancels
alter vmeter dc = $vfree
alter rmeter = 1
op
let ifull = i(vmeter)
set ifull = $&ifull
alter vcode dc = 0
op
let di_ua = ($ifull - i(vmeter))*1e6
print di_ua
.endc
.end
