* channel bench waveforms from ideal sources, for the measurement tests
* cathodic phases carry 31 and 16 steps of 10 uA plus 1% and minus 1%, anodic
* phases minus 2% and plus 0.5%, all through a 0.2 us first-order lag
vcath cath 0 pwl(0 0 10u 0 10.01u 1.8 60u 1.8 60.01u 0 200u 0 200.01u 1.8 250u 1.8 250.01u 0)
vanod anod 0 pwl(0 0 70u 0 70.01u 1.8 120u 1.8 120.01u 0 260u 0 260.01u 1.8 310u 1.8 310.01u 0)
bdrive drive 0 v = 313.1u*v(cath)/1.8*(time < 150u) + 158.4u*v(cath)/1.8*(time > 150u)
+ - 303.8u*v(anod)/1.8*(time < 150u) - 160.8u*v(anod)/1.8*(time > 150u)
rlag drive lag 1k
clag lag 0 200p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5u 320u 0 0.5u
let ie = v(lag)
wrdata channel.txt ie cath anod
.endc
.end
