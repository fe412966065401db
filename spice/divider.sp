.subckt divider in run clr out q0 q1 q2 q3 q4 vdd vss
* GATE AND STAGES
* The clear starts the count at 5 (q = 00101), so out first rises on the 27th counted input edge,
* and the 1.2 to 2.0 ns from run to the 32nd count's out edge (ff to ss) is cut to within about
* 0.5 ns of the reference edge one period after run. A div2 clears to q low, so bits 0 and 2 are
* read at qb, and the next stage takes its clock from q, which falls as the bit falls.
xgate in run c0 vdd vss div_in
xs0 c0 clr q0b q0 vdd vss div2
xs1 q0b clr q1 qb1 vdd vss div2
xs2 qb1 clr q2b q2 vdd vss div2
xs3 q2b clr q3 qb3 vdd vss div2
xs4 qb3 clr q4 out vdd vss div2

* WIRES
cw_c0 c0 vss 1f    ; 5 um
cw_q0b q0b vss 2f  ; 10 um
cw_qb1 qb1 vss 2f  ; 10 um
cw_q2b q2b vss 2f  ; 10 um
cw_qb3 qb3 vss 2f  ; 10 um
cw_q0 q0 vss 4f    ; 20 um to the logic
cw_q1 q1 vss 4f    ; 20 um to the logic
cw_q2 q2 vss 4f    ; 20 um to the logic
cw_q3 q3 vss 4f    ; 20 um to the logic
cw_q4 q4 vss 4f    ; 20 um to the logic
.ends
