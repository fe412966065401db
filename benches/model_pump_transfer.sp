model bench: pump charge per reference cycle against the phase error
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

* REF AND FB AT 125 MHZ
* fb's offset from ref steps from cycle to cycle: positive lags.
vref ref_source 0 pwl(@REF_PWL@)
rref ref_source ref 50
vfb fb_source 0 pwl(@FB_PWL@)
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
* vctrl and vc1 held at the lock voltage: the charge into both is the pump's net charge a cycle
vvctrl vctrl 0 @VCTRL@
vvc1 vc1 0 @VCTRL@

.option method=trap
.save i(vvctrl) i(vvc1)
* A 20 ps largest step moved the charge by up to 6 fC and left one offset unsettled at ff.
.tran 5p @STOP@ 0 10p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata @DATA@ i(vvctrl) i(vvc1)
.endc
.end
