cuastim channel with its sequencer and residual monitor, one full-scale pulse on a pre-charged electrode
.include sequencer.inc
.include ../spice/cuastim_core.spice
.include ../spice/cuastim_channel.spice
.include wire_load.inc
.include reference.inc

.param vdd=5 vdd18=1.8 rl=3500 vpre=0.06

.param tstep=50n
.csparam tstep={tstep}

* supplies and references
vdd vddh 0 {vdd}
v18 vdd18 0 {vdd18}
vref vref_source 0 1.2
rref vref_source vref 1k
vbench vbench 0 {vdd}
xreference vddh vbench iref 0 cuastim_bench_reference

* clock rises at 0.5 us and every 1 us after
vclk clk_source 0 pulse(0 {vdd18} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 1k

vrst rst_source 0 pwl(0 0 3u 0 3.005u {vdd18})
rrst rst_source rst_n 1k

vtrig trig_source 0 pwl(0 0 5u 0 5.005u {vdd18} 10u {vdd18} 10.005u 0)
rtrig trig_source trigger 1k

* code 31, balancing on, standby off
vcode code_source 0 {vdd18}
rc0 code_source c0 1k
rc1 code_source c1 1k
rc2 code_source c2 1k
rc3 code_source c3 1k
rc4 code_source c4 1k
vbalance balance_source 0 {vdd18}
rbalance balance_source balance_en 1k
vstandby standby_en 0 0

* each correction returns 3.2 nC (code 16 for 20 us), 32 mV on 100 nF, so a 60 mV
* residual takes two and ends inside the window
xseq clk rst_n trigger c0 c1 c2 c3 c4 standby_en balance_en hi lo vdd18 0
+ cath anod shortc shortr d0 d1 d2 d3 d4 busy sleep sense status_hi status_lo
+ cuastim_seq_drive wcath=50 wgap=10 wanod=50 wshort=10 cfix=16 wfix=20
xdut vddh vdd18 0 vref iref ch ref vint d0 d1 d2 d3 d4 cath anod shortc shortr sleep sense hi lo
+ cuastim_channel

* electrode. The series source steps after the operating point, which charges the
* capacitor as seen from CH by vpre, and BALEN then bleeds it until the pulse.
re ref mid {rl}
vprobe mid mid2 0
vpre mid3 mid2 pwl(0 0 1u 0 1.5u {vpre})
ce mid3 ch 100n
* the electrode starts discharged. Both its nodes float at the operating point, where
* the switches' leakage alone would place them and leave the capacitor charged
.ic v(ch)=0 v(ref)=0

* four corrections end by 296 us
.control
save v(ch) v(mid2) v(mid3) v(sense) v(cath) v(anod) v(status_hi) v(status_lo)
tran $&tstep 300u 0 $&tstep
let v_cap = v(ch) - v(mid2)
let imposed = v(mid3) - v(mid2)
set wr_singlescale
set wr_vecnames
wrdata precharge.txt v_cap imposed sense cath anod status_hi status_lo
.endc
.end
