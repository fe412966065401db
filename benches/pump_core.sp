.subckt pump_side ref fb pfd_en f0 f1 vctrl vc1 vdd code=16

* SUPPLIES
vlogic vlogic 0 {vdd}
vbias_en bias_en_source 0 {vdd}
rbias_en bias_en_source bias_en 50

* TRIM CODE
vt0 t0_source 0 {vdd*(code - 2*floor(code/2))}
vt1 t1_source 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt2 t2_source 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt3 t3_source 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt4 t4_source 0 {vdd*floor(code/16)}
rt0 t0_source t0 50
rt1 t1_source t1 50
rt2 t2_source t2 50
rt3 t3_source t3 50
rt4 t4_source t4 50

* BLOCKS
xbias bias_en iref_out vbn vbp vdd 0 bias
viref iref_out iref 0
xpfd ref fb pfd_en up upb dn dnb win vlogic 0 pfd
cwin win 0 5f                  ; logic input, estimated
xcp up upb dn dnb t0 t1 t2 t3 t4 f0 f1 iref vctrl vc1 vbn vbp vdd 0 cp
.ends pump_side
