model bench: pump noise with up and down both on
.include @HEADER@
.include @NETLIST@

* SUPPLY, BIAS AND CONTROLS
* In lock both sources reach vctrl only during the PFD's reset pulse, the state held here.
vdd vdd 0 dc {vdd} ac 1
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
vup up_source 0 {vdd}
rup up_source up 50
vupb upb_source 0 0
rupb upb_source upb 50
vdn dn_source 0 {vdd}
rdn dn_source dn 50
vdnb dnb_source 0 0
rdnb dnb_source dnb 50

* BLOCKS
xbias bias_en iref vbn vbp vdd 0 bias
xcp up upb dn dnb t0 t1 t2 t3 t4 f0 f1 iref vctrl vc1 vbn vbp vdd 0 cp
cw_iref iref 0 40f  ; 200 um, as the loop
cw_vbn vbn 0 40f
cw_vbp vbp 0 40f

* PROBE
* vctrl and vc1 held; the noise current into vctrl flows through vprobe, 1 V per A at probe.
vvctrl vctrl_source 0 @VCTRL@
vprobe vctrl_source vctrl 0
hprobe probe 0 vprobe 1
vvc1 vc1 0 @VCTRL@

.control
set num_threads=1
noise v(probe) vdd dec 10 1k 100meg 1
setplot noise1
set filetype=ascii
write @DATA@
.endc
.end
