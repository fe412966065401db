.include spine.sp

.subckt loop ref vdd vss pfd_en t0 t1 t2 t3 t4 f0 f1 b0 b1 b2 b3 hold kick long div_run div_clr
+ det_en bias_en vctrl fb win cw taps_ok q0 q1 q2 q3 q4 p0 p1 p2 p3 p4 p5 p6 p7
+ end0 end1 end2 end3 end4 end5 end6 end7
* BIAS
xbias bias_en iref vbn vbp vdd vss bias

* PFD, PUMP AND FILTER
xpfd ref fb pfd_en up upb dn dnb win vdd vss pfd
xcp up upb dn dnb t0 t1 t2 t3 t4 f0 f1 iref vctrl vc1 vbn vbp vdd vss cp
xlpf vctrl vc1 vss lpf

* OSCILLATOR
xring p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long vdd vss ring

* FEEDBACK AND DIRECTION
xdivider p0 div_run div_clr fb q0 q1 q2 q3 q4 vdd vss divider
* Tap 0's activity is read on p4, its complement: the tap check's load on p0 stopped the
* divider's first stage at ss.
xdirdet p0 p2 p4 p1 p2 p3 det_en cw taps_ok vdd vss dirdet

* SPINE LOADS
* The spine draws its supply through a 0 V source, so that a bench can read its power apart.
vspine_supply vdd vdd_spine 0
xspine p0 p1 p2 p3 p4 p5 p6 p7 end0 end1 end2 end3 end4 end5 end6 end7 vdd_spine vss spine

* WIRE LOAD
cw_fb fb vss 20f       ; 100 um
cw_up up vss 10f       ; 50 um
cw_upb upb vss 10f     ; 50 um
cw_dn dn vss 10f       ; 50 um
cw_dnb dnb vss 10f     ; 50 um
cw_iref iref vss 40f   ; 200 um
cw_vbn vbn vss 40f     ; 200 um
cw_vbp vbp vss 40f     ; 200 um
cw_vc1 vc1 vss 20f     ; 100 um
cw_win win vss 20f     ; 100 um to the logic
cw_cw cw vss 20f       ; 100 um to the logic
cw_taps_ok taps_ok vss 20f  ; 100 um to the logic
.ends loop
