cuastim DAC alone, codes 1 to 31 in one transient into IOUT held at 1 V
.include ../spice/cuastim_dac.spice

.param vdd=5 vdd18=1.8

* gear integration, because the trapezoidal rule rings by 0.4 uA from sample to sample
* on the ammeter's current
.option method=gear

* Each code is held for 40 us. A bank that switches off keeps conducting while its
* source node charges, with a subthreshold tail that falls as 1/t. With the current taken
* from 30 to 39.6 us, that tail still adds about 0.006 LSB at code 16 (0.013 LSB at 20 us)
.param hold=40u edge=5n
.csparam stop={31*hold}
.csparam tstep=20n
.csparam tmax=200n

* supplies
vdd vddh 0 {vdd}
vint vint 0 2.1

* the reference current, and the output held at 1 V through the ammeter
iiref 0 iref 10u
vout iout 0 1

* sleep and idle off
vsleep sleep_src 0 0
rsleep sleep_src sleep 1k
vsleephb sleephb_src 0 {vdd}
rsleephb sleephb_src sleephb 1k
vidle idle_src 0 0
ridle idle_src idle 1k

* code counter from 1 to 31, one step a hold; bit b first rises at code 2^b
vd0 d0_src 0 pulse(0 {vdd18} 0 {edge} {edge} {hold-edge} {2*hold})
rd0 d0_src d0 1k
vd1 d1_src 0 pulse(0 {vdd18} {hold} {edge} {edge} {2*hold-edge} {4*hold})
rd1 d1_src d1 1k
vd2 d2_src 0 pulse(0 {vdd18} {3*hold} {edge} {edge} {4*hold-edge} {8*hold})
rd2 d2_src d2 1k
vd3 d3_src 0 pulse(0 {vdd18} {7*hold} {edge} {edge} {8*hold-edge} {16*hold})
rd3 d3_src d3 1k
vd4 d4_src 0 pulse(0 {vdd18} {15*hold} {edge} {edge} {16*hold-edge} {32*hold})
rd4 d4_src d4 1k

xdut iref nbias iout d0 d1 d2 d3 d4 idle sleep sleephb vint 0 cuastim_dac

.control
save d0 d1 d2 d3 d4 vout#branch
tran $&tstep $&stop 0 $&tmax
let iout = -i(vout)
set wr_singlescale
set wr_vecnames
wrdata dac.txt iout d0 d1 d2 d3 d4
.endc

.end
