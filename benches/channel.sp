cuastim channel with its sequencer, two biphasic pulses at 3.5 kOhm
.include sequencer.inc
.include ../spice/cuastim_core.spice
.include ../spice/cuastim_channel.spice
.include wire_load.inc
.include reference.inc

.param vdd=5 vdd18=1.8 rl=3500 standby=0

* the transient's largest step (runs/bench_step.md)
.param tstep=50n
.csparam tstep={tstep}

* with standby the wake lengthens each pulse by 23 cycles, and the second
* trigger waits another 40 us so that V_INT has fallen before it
.param later={standby * 63u}
.csparam stop={266u + standby * 88u}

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

* the second trigger rises in the last cycle of the first pulse's sense, because
* an edge seen before the sequencer is back in idle is dropped
vtrig trig_source 0 pwl(0 0 5u 0 5.005u {vdd18} 10u {vdd18} 10.005u 0
+ {146u + later} 0 {146.005u + later} {vdd18} {151u + later} {vdd18} {151.005u + later} 0)
rtrig trig_source trigger 1k

* code 31, then 16 from 40 us while the first pulse runs
vcode_high code_high_source 0 {vdd18}
vcode_low code_low_source 0 pwl(0 {vdd18} 40u {vdd18} 40.005u 0)
rc0 code_low_source c0 1k
rc1 code_low_source c1 1k
rc2 code_low_source c2 1k
rc3 code_low_source c3 1k
rc4 code_high_source c4 1k

* standby_en, low unless the bench is run with standby=1
vstandby standby_source 0 {standby * vdd18}
rstandby standby_source standby_en 1k

* sequencer and channel
xseq clk rst_n trigger c0 c1 c2 c3 c4 standby_en 0 hi lo vdd18 0 cath anod shortc shortr
+ d0 d1 d2 d3 d4 busy sleep sense status_hi status_lo
+ cuastim_seq_drive wcath=50 wgap=10 wanod=50 wshort=20
xdut vddh vdd18 0 vref iref ch ref vint d0 d1 d2 d3 d4 cath anod shortc shortr sleep sense hi lo cuastim_channel

* electrode
re ref mid {rl}
vprobe mid mid2 0
ce mid2 ch 100n
* the electrode starts discharged: both its nodes float at the operating point, where
* the switches' leakage alone would place them and leave the capacitor charged
.ic v(ch)=0 v(ref)=0

.control
save i(vprobe) v(cath) v(anod) v(shortc) v(shortr) v(d0) v(d4) v(vint)
tran $&tstep $&stop 0 $&tstep
let ie = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata channel.txt ie cath anod
wrdata channel_drive.txt shortc shortr d0 d4 vint
.endc
.end
