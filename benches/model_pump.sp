model bench: pump currents and delays at one trim code
.include @HEADER@
.include @NETLIST@

* SUPPLY, BIAS AND CONTROLS
vdd vdd 0 {vdd}
vbias_en bias_en_source 0 {vdd}
rbias_en bias_en_source bias_en 50
vt0 t0_source 0 @T0@
rt0 t0_source t0 50
vt1 t1_source 0 @T1@
rt1 t1_source t1 50
vt2 t2_source 0 @T2@
rt2 t2_source t2 50
vt3 t3_source 0 @T3@
rt3 t3_source t3 50
vt4 t4_source 0 @T4@
rt4 t4_source t4 50
vf0 f0_source 0 0
rf0 f0_source f0 50
vf1 f1_source 0 0
rf1 f1_source f1 50
vpfd_en pfd_en_source 0 pwl(0 0 2.95n 0 3.05n {vdd})
rpfd_en pfd_en_source pfd_en 50

* EDGES
* ref leads by 3 ns (up), then fb leads by 3 ns (down), then both rise together (reset width).
vref ref_source 0 pwl(0 0 9.95n 0 10.05n {vdd} 15.95n {vdd} 16.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd}
+ 30.05n 0 39.95n 0 40.05n {vdd} 43.95n {vdd} 44.05n 0)
rref ref_source ref 50
vfb fb_source 0 pwl(0 0 12.95n 0 13.05n {vdd} 17.95n {vdd} 18.05n 0 21.95n 0 22.05n {vdd} 27.95n {vdd}
+ 28.05n 0 39.95n 0 40.05n {vdd} 43.95n {vdd} 44.05n 0)
rfb fb_source fb 50

* BLOCKS
xbias bias_en iref vbn vbp vdd 0 bias
xpfd ref fb pfd_en up upb dn dnb win vdd 0 pfd
xcp up upb dn dnb t0 t1 t2 t3 t4 f0 f1 iref vctrl vc1 vbn vbp vdd 0 cp
cwin win 0 25f      ; logic input and 100 um, as the loop
cw_up up 0 10f      ; 50 um, as the loop
cw_upb upb 0 10f
cw_dn dn 0 10f
cw_dnb dnb 0 10f
cw_iref iref 0 40f  ; 200 um, as the loop
cw_vbn vbn 0 40f
cw_vbp vbp 0 40f
* The sources stand in for the filter: vctrl and vc1 are held, so the current into vctrl is the pump's.
vvctrl vctrl 0 @VCTRL@
vvc1 vc1 0 @VCTRL@

.option method=trap
.tran 5p 48n 0 20p
.control
set num_threads=1
run
meas tran up_plateau avg i(vvctrl) from=12.2n to=12.9n
meas tran down_plateau avg i(vvctrl) from=24.2n to=24.9n
let up_half = up_plateau/2
meas tran ref_edge when v(ref)=@HALF@ rise=1
meas tran up_edge when i(vvctrl)=up_half rise=1 td=9n
meas tran reset_start when v(up)=@HALF@ rise=1 td=39n
meas tran reset_end when v(up)=@HALF@ fall=1 td=39n
meas tran reset_start_down when v(dn)=@HALF@ rise=1 td=39n
meas tran reset_end_down when v(dn)=@HALF@ fall=1 td=39n
echo "FIGURE up_plateau $&up_plateau"
echo "FIGURE down_plateau $&down_plateau"
echo "FIGURE ref_edge $&ref_edge"
echo "FIGURE up_edge $&up_edge"
echo "FIGURE reset_start $&reset_start"
echo "FIGURE reset_end $&reset_end"
echo "FIGURE reset_start_down $&reset_start_down"
echo "FIGURE reset_end_down $&reset_end_down"
.endc
.end
