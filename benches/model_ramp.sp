model bench: vctrl ramp in the lock band
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/line.sp
.include @ROOT@/spice/ring.sp

* SUPPLY AND CONTROL
vdd vdd 0 {vdd}
* The 50 ohm source leaves the current into vctrl the ring's own, and keeps the step from stalling
* on vctrl at the start of a run at ff.
vvctrl vctrl_source 0 pwl(@VCTRL_PWL@)
rvctrl vctrl_source vctrl 50
vhold hold_source 0 pwl(0 {vdd} 0.45n {vdd} 0.55n 0)
rhold hold_source hold 50
vkick kick_source 0 pwl(0 0 0.45n 0 0.55n {vdd})
rkick kick_source kick 50
vlong long_source 0 0
rlong long_source long 50
vb0 b0_source 0 @B0@
rb0 b0_source b0 50
vb1 b1_source 0 @B1@
rb1 b1_source b1 50
vb2 b2_source 0 @B2@
rb2 b2_source b2 50
vb3 b3_source 0 @B3@
rb3 b3_source b3 50

* RING AND LOADS
xring p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long vdd 0 ring
cload0 p0 0 17.1f  ; spine buffer input, switched charge in the spine bench at tt (5f9ffd4)
cload1 p1 0 17.1f
cload2 p2 0 17.1f
cload3 p3 0 17.1f
cload4 p4 0 17.1f
cload5 p5 0 17.1f
cload6 p6 0 17.1f
cload7 p7 0 17.1f

.option method=trap klu trtol=30
.save v(p0) v(p1) v(vctrl) i(vvctrl)
.tran 3p @STOP@ 0 3p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(p0) v(p1) v(vctrl) i(vvctrl)
.endc
.end
