spine: ring, tap buffers and spine in transistors, phase spacing at the spine ends
.param vdd=1.2 metal_r=1.0 metal_c=1.0
.include ../spice/line.sp
.include ../spice/ring.sp
.include ../spice/spine.sp

* SUPPLY AND CONTROL
* Band 7 at mid-supply, about 4.0 GHz at tt (osc bench). The ring is held, then released with
* the kick on one edge at 0.5 ns, as the osc bench starts it.
vdd vdd 0 {vdd}
vspine vdd_spine 0 {vdd}
vctrl vctrl_source 0 {vdd/2}
rctrl vctrl_source vctrl 50
vb0 b0_source 0 {vdd}
rb0 b0_source b0 50
vb1 b1_source 0 {vdd}
rb1 b1_source b1 50
vb2 b2_source 0 {vdd}
rb2 b2_source b2 50
vb3 b3_source 0 0
rb3 b3_source b3 50
vhold hold_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
rhold hold_source hold 50
vkick kick_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
rkick kick_source kick 50
vlong long_source 0 0
rlong long_source long 50

* RING
xring p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long vdd 0 ring

* SPINE
* Each phase reaches its buffer through a 0 V source, which reads the buffer's input charge.
vsense0 p0 in0 0
vsense1 p1 in1 0
vsense2 p2 in2 0
vsense3 p3 in3 0
vsense4 p4 in4 0
vsense5 p5 in5 0
vsense6 p6 in6 0
vsense7 p7 in7 0
xspine in0 in1 in2 in3 in4 in5 in6 in7 end0 end1 end2 end3 end4 end5 end6 end7 vdd_spine 0 spine

* A fixed 3 ps step, as the osc bench: the trapezoidal error then moves every phase alike.
.option method=trap klu trtol=30
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(end0) v(end1) v(end2) v(end3) v(end4) v(end5) v(end6) v(end7)
+ i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vspine)
.tran 3p 10n 0 3p
.control
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata spine.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(end0) v(end1) v(end2) v(end3) v(end4) v(end5) v(end6) v(end7) i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vspine)
.endc
.end
