* three 20/20 in series, the longest the kit's model bins allow
.subckt cuastim_bench_reference_leg D G S
xtop middle_top G S S sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmiddle middle_bottom G middle_top S sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xbottom D G middle_bottom S sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends cuastim_bench_reference_leg

* VBENCH is a second supply at the VDDH voltage, so that the diode's own 10 uA
* is not counted in VDDH. Only the copy draws from VDDH, and it stops when the
* channel opens its reference branch.
.subckt cuastim_bench_reference VDDH VBENCH IREF VSS

* ideal 10 uA out of the cascoded diode pair
ireference gate_cascode VSS 10u

* diode and copy each 60/60 in nine 20/20 devices, so that mismatch moves the copy
* by about 0.1 % in sigma (0.29 % with one 20/20)
xdiode_0 gate_mirror gate_mirror VBENCH cuastim_bench_reference_leg
xdiode_1 gate_mirror gate_mirror VBENCH cuastim_bench_reference_leg
xdiode_2 gate_mirror gate_mirror VBENCH cuastim_bench_reference_leg
xcopy_0 drain_copy gate_mirror VDDH cuastim_bench_reference_leg
xcopy_1 drain_copy gate_mirror VDDH cuastim_bench_reference_leg
xcopy_2 drain_copy gate_mirror VDDH cuastim_bench_reference_leg

* cascodes at L = 4, so that the copy holds its current up to 3 V on IREF at 4.5 V
xdiode_cascode gate_cascode gate_cascode gate_mirror gate_mirror sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcopy_cascode IREF gate_cascode drain_copy drain_copy sky130_fd_pr__pfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends cuastim_bench_reference
