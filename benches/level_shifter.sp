cuastim level shifter, delay at V_INT rest and static current at the supply
.include ../spice/cuastim_level_shifter.spice

.param vdd=5 vdd18=1.8

* gear integration, because the trapezoidal rule rings by microamperes on the supply
* currents, which hides a leakage of picoamperes
.option method=gear

* the phase shifters run on V_INT at rest, the SLEEP shifter on VDDH
.param vint_rest=2.1

* IN rises at 1 us and falls at 21 us, and the run ends 19 us later
.param trise=1u tfall=21u edge=1n

* delay: VHI at V_INT rest, 0.5 pF on each output
v18_rest vdd18_rest 0 {vdd18}
vhi_rest vrest 0 {vint_rest}
xrest in out_rest outb_rest vdd18_rest vrest 0 cuastim_level_shifter
c_out_rest out_rest 0 0.5p
c_outb_rest outb_rest 0 0.5p

* static current: VHI at the corner's supply, each supply through its own source
v18_high vdd18 0 {vdd18}
vhi_high vhigh 0 {vdd}
xhigh in out_high outb_high vdd18 vhigh 0 cuastim_level_shifter
c_out_high out_high 0 0.5p
c_outb_high outb_high 0 0.5p

vin in 0 pwl(0 0 {trise} 0 {trise+edge} {vdd18} {tfall} {vdd18} {tfall+edge} 0)

.control
save in out_rest outb_rest out_high outb_high vdd18 vrest vhigh vhi_high#branch v18_high#branch
tran 0.1n 40u 0 2n
let ihigh = -i(vhi_high)
let i18 = -i(v18_high)
set wr_singlescale
set wr_vecnames
wrdata level_shifter.txt in out_rest outb_rest out_high outb_high vdd18 vrest vhigh ihigh i18
.endc

.end
