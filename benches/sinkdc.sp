sink and monitor at light load, full scale into 1 kOhm with V_INT at rest
.include ../spice/cuastim_core.spice
.param vdd=5 vdd18=1.8

vdd vddh 0 {vdd}
v18 vdd18 0 {vdd18}
iref 0 iref 10u
rpar iref 0 1G
xdac iref nbias idac d0 d1 d2 d3 d4 0 cuastim_dac
rd0 vdd18 d0 1k
rd1 vdd18 d1 1k
rd2 vdd18 d2 1k
rd3 vdd18 d3 1k
rd4 vdd18 d4 1k

* rail at rest, FB held at V_REF and the tail at its operating point by the regulator
vint vint 0 2.1
vfb fb 0 1.2
vtail tail 0 0.9

* cathodic phase, controls at the V_INT level from the level shifters
xshiftc vdd18 cathv cathvb vdd18 vint 0 cuastim_level_shifter
xshifta 0 anodv anodvb vdd18 vint 0 cuastim_level_shifter
x1 vint vddh idac ch ref fb tail cathv cathvb anodv anodvb 0 0 cuastim_core

* electrode with its capacitor at the mid-phase voltage
re ref mid 1000
vce mid ch 0.0775

.control
op
let di_ua = -i(vfb)*1e6
echo "sink V_DS $&v(x1.xbridge.x1) V, monitor V_DS $&v(x1.xbridge.xm) V, IFEED $&v(x1.ifeed) V"
print di_ua
.endc
.end
