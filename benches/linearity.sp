cuastim channel linearity, codes 1 to 31 into 3.5 kOhm
.include ../spice/cuastim_core.spice
.include ../spice/cuastim_channel.spice

.param vdd=5 vdd18=1.8 rl=3500

* pulse slots of 111 us from 2 us on, code n in slot n
.param period=111u wphase=50u edge=5n

* supplies and references
vdd vddh 0 {vdd}
v18 vdd18 0 {vdd18}
vref vref_src 0 1.2
rref vref_src vref 1k
iref 0 iref 10u
rpar iref 0 1G

* phases, repeating every slot
vshort short_src 0 pulse({vdd18} 0 2u {edge} {edge} {108u-edge} {period})
rshort short_src short 1k
vcath cath_src 0 pulse(0 {vdd18} 7u {edge} {edge} {wphase-edge} {period})
rcath cath_src cath 1k
vanod anod_src 0 pulse(0 {vdd18} 58u {edge} {edge} {wphase-edge} {period})
ranod anod_src anod 1k

* code bits, each set from 1 us after short falls to 1 us after the anodic phase
vd0 d0_src 0 pwl(0 0
+ 3u 0 3.005u {vdd18} 109u {vdd18} 109.005u 0
+ 225u 0 225.005u {vdd18} 331u {vdd18} 331.005u 0
+ 447u 0 447.005u {vdd18} 553u {vdd18} 553.005u 0
+ 669u 0 669.005u {vdd18} 775u {vdd18} 775.005u 0
+ 891u 0 891.005u {vdd18} 997u {vdd18} 997.005u 0
+ 1113u 0 1113.005u {vdd18} 1219u {vdd18} 1219.005u 0
+ 1335u 0 1335.005u {vdd18} 1441u {vdd18} 1441.005u 0
+ 1557u 0 1557.005u {vdd18} 1663u {vdd18} 1663.005u 0
+ 1779u 0 1779.005u {vdd18} 1885u {vdd18} 1885.005u 0
+ 2001u 0 2001.005u {vdd18} 2107u {vdd18} 2107.005u 0
+ 2223u 0 2223.005u {vdd18} 2329u {vdd18} 2329.005u 0
+ 2445u 0 2445.005u {vdd18} 2551u {vdd18} 2551.005u 0
+ 2667u 0 2667.005u {vdd18} 2773u {vdd18} 2773.005u 0
+ 2889u 0 2889.005u {vdd18} 2995u {vdd18} 2995.005u 0
+ 3111u 0 3111.005u {vdd18} 3217u {vdd18} 3217.005u 0
+ 3333u 0 3333.005u {vdd18} 3439u {vdd18} 3439.005u 0
+ )
rd0 d0_src d0 1k

vd1 d1_src 0 pwl(0 0
+ 114u 0 114.005u {vdd18} 220u {vdd18} 220.005u 0
+ 225u 0 225.005u {vdd18} 331u {vdd18} 331.005u 0
+ 558u 0 558.005u {vdd18} 664u {vdd18} 664.005u 0
+ 669u 0 669.005u {vdd18} 775u {vdd18} 775.005u 0
+ 1002u 0 1002.005u {vdd18} 1108u {vdd18} 1108.005u 0
+ 1113u 0 1113.005u {vdd18} 1219u {vdd18} 1219.005u 0
+ 1446u 0 1446.005u {vdd18} 1552u {vdd18} 1552.005u 0
+ 1557u 0 1557.005u {vdd18} 1663u {vdd18} 1663.005u 0
+ 1890u 0 1890.005u {vdd18} 1996u {vdd18} 1996.005u 0
+ 2001u 0 2001.005u {vdd18} 2107u {vdd18} 2107.005u 0
+ 2334u 0 2334.005u {vdd18} 2440u {vdd18} 2440.005u 0
+ 2445u 0 2445.005u {vdd18} 2551u {vdd18} 2551.005u 0
+ 2778u 0 2778.005u {vdd18} 2884u {vdd18} 2884.005u 0
+ 2889u 0 2889.005u {vdd18} 2995u {vdd18} 2995.005u 0
+ 3222u 0 3222.005u {vdd18} 3328u {vdd18} 3328.005u 0
+ 3333u 0 3333.005u {vdd18} 3439u {vdd18} 3439.005u 0
+ )
rd1 d1_src d1 1k

vd2 d2_src 0 pwl(0 0
+ 336u 0 336.005u {vdd18} 442u {vdd18} 442.005u 0
+ 447u 0 447.005u {vdd18} 553u {vdd18} 553.005u 0
+ 558u 0 558.005u {vdd18} 664u {vdd18} 664.005u 0
+ 669u 0 669.005u {vdd18} 775u {vdd18} 775.005u 0
+ 1224u 0 1224.005u {vdd18} 1330u {vdd18} 1330.005u 0
+ 1335u 0 1335.005u {vdd18} 1441u {vdd18} 1441.005u 0
+ 1446u 0 1446.005u {vdd18} 1552u {vdd18} 1552.005u 0
+ 1557u 0 1557.005u {vdd18} 1663u {vdd18} 1663.005u 0
+ 2112u 0 2112.005u {vdd18} 2218u {vdd18} 2218.005u 0
+ 2223u 0 2223.005u {vdd18} 2329u {vdd18} 2329.005u 0
+ 2334u 0 2334.005u {vdd18} 2440u {vdd18} 2440.005u 0
+ 2445u 0 2445.005u {vdd18} 2551u {vdd18} 2551.005u 0
+ 3000u 0 3000.005u {vdd18} 3106u {vdd18} 3106.005u 0
+ 3111u 0 3111.005u {vdd18} 3217u {vdd18} 3217.005u 0
+ 3222u 0 3222.005u {vdd18} 3328u {vdd18} 3328.005u 0
+ 3333u 0 3333.005u {vdd18} 3439u {vdd18} 3439.005u 0
+ )
rd2 d2_src d2 1k

vd3 d3_src 0 pwl(0 0
+ 780u 0 780.005u {vdd18} 886u {vdd18} 886.005u 0
+ 891u 0 891.005u {vdd18} 997u {vdd18} 997.005u 0
+ 1002u 0 1002.005u {vdd18} 1108u {vdd18} 1108.005u 0
+ 1113u 0 1113.005u {vdd18} 1219u {vdd18} 1219.005u 0
+ 1224u 0 1224.005u {vdd18} 1330u {vdd18} 1330.005u 0
+ 1335u 0 1335.005u {vdd18} 1441u {vdd18} 1441.005u 0
+ 1446u 0 1446.005u {vdd18} 1552u {vdd18} 1552.005u 0
+ 1557u 0 1557.005u {vdd18} 1663u {vdd18} 1663.005u 0
+ 2556u 0 2556.005u {vdd18} 2662u {vdd18} 2662.005u 0
+ 2667u 0 2667.005u {vdd18} 2773u {vdd18} 2773.005u 0
+ 2778u 0 2778.005u {vdd18} 2884u {vdd18} 2884.005u 0
+ 2889u 0 2889.005u {vdd18} 2995u {vdd18} 2995.005u 0
+ 3000u 0 3000.005u {vdd18} 3106u {vdd18} 3106.005u 0
+ 3111u 0 3111.005u {vdd18} 3217u {vdd18} 3217.005u 0
+ 3222u 0 3222.005u {vdd18} 3328u {vdd18} 3328.005u 0
+ 3333u 0 3333.005u {vdd18} 3439u {vdd18} 3439.005u 0
+ )
rd3 d3_src d3 1k

vd4 d4_src 0 pwl(0 0
+ 1668u 0 1668.005u {vdd18} 1774u {vdd18} 1774.005u 0
+ 1779u 0 1779.005u {vdd18} 1885u {vdd18} 1885.005u 0
+ 1890u 0 1890.005u {vdd18} 1996u {vdd18} 1996.005u 0
+ 2001u 0 2001.005u {vdd18} 2107u {vdd18} 2107.005u 0
+ 2112u 0 2112.005u {vdd18} 2218u {vdd18} 2218.005u 0
+ 2223u 0 2223.005u {vdd18} 2329u {vdd18} 2329.005u 0
+ 2334u 0 2334.005u {vdd18} 2440u {vdd18} 2440.005u 0
+ 2445u 0 2445.005u {vdd18} 2551u {vdd18} 2551.005u 0
+ 2556u 0 2556.005u {vdd18} 2662u {vdd18} 2662.005u 0
+ 2667u 0 2667.005u {vdd18} 2773u {vdd18} 2773.005u 0
+ 2778u 0 2778.005u {vdd18} 2884u {vdd18} 2884.005u 0
+ 2889u 0 2889.005u {vdd18} 2995u {vdd18} 2995.005u 0
+ 3000u 0 3000.005u {vdd18} 3106u {vdd18} 3106.005u 0
+ 3111u 0 3111.005u {vdd18} 3217u {vdd18} 3217.005u 0
+ 3222u 0 3222.005u {vdd18} 3328u {vdd18} 3328.005u 0
+ 3333u 0 3333.005u {vdd18} 3439u {vdd18} 3439.005u 0
+ )
rd4 d4_src d4 1k

xdut vddh vdd18 0 vref iref ch ref vint d0 d1 d2 d3 d4 cath anod short cuastim_channel

* electrode
re ref mid {rl}
vprobe mid mid2 0
ce mid2 ch 100n

.control
save cath anod d0 d1 d2 d3 d4 vprobe#branch
tran 20n 3442u
let ie = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata linearity.txt ie cath anod d0 d1 d2 d3 d4
.endc

.end
