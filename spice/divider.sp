.subckt divider in run clr out q0 q1 q2 q3 q4 vdd vss
* GATE AND STAGES
* out is the last stage's qb: after a clear it first rises on the 32nd counted input edge,
* one reference period after run is released.
xgate in run c0 vdd vss div_in
xs0 c0 clr q0 qb0 vdd vss div2
xs1 qb0 clr q1 qb1 vdd vss div2
xs2 qb1 clr q2 qb2 vdd vss div2
xs3 qb2 clr q3 qb3 vdd vss div2
xs4 qb3 clr q4 out vdd vss div2

* WIRES
cw_c0 c0 vss 1f    ; 5 um
cw_qb0 qb0 vss 2f  ; 10 um
cw_qb1 qb1 vss 2f  ; 10 um
cw_qb2 qb2 vss 2f  ; 10 um
cw_qb3 qb3 vss 2f  ; 10 um
cw_q0 q0 vss 4f    ; 20 um to the logic
cw_q1 q1 vss 4f    ; 20 um to the logic
cw_q2 q2 vss 4f    ; 20 um to the logic
cw_q3 q3 vss 4f    ; 20 um to the logic
cw_q4 q4 vss 4f    ; 20 um to the logic
.ends
