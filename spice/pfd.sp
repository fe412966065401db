.subckt pfd ref fb en up upb dn dnb win vdd vss
* STATE FLIP-FLOPS
* The scan flip-flop resets in three stages, the plain one in four through its master.
xfu qu qun ref en rstb vss vss vdd vdd vss sg13g2_sdfbbp_1  ; D high through en, scan and set off
xfd qd qdn fb en rstb vss vss vdd vdd vss sg13g2_sdfbbp_1   ; matched to the up side

* DELAYED RESET
* The flip-flops' own reset path is the delay: about 200 ps at tt, enough for full swing.
xne enb en vdd vss sg13g2_inv_1                             ; static
xmr1 rstb qu nr vss sg13_lv_nmos w=2.5u l=0.13u ng=1        ; stack of two, fast fall
xmr2 nr qd vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1         ; stack of two, fast fall
xmr3 rstb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; disable, not timed
xmr4 pr qu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; rise ends the reset, not critical
xmr5 pr qd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; rise ends the reset, not critical
xmr6 rstb enb pr vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; rise ends the reset, not critical

* UP DRIVE
* One node feeds an inverter to upb and an always-on pass gate to up, so the two edges align.
xmun1 xu qun vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2       ; drives 20 fF through the pass gate
xmup1 xu qun vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2       ; drives 20 fF through the pass gate
xmun2 upb xu vss vss sg13_lv_nmos w=2u l=0.13u ng=2         ; 20 fF in about 30 ps
xmup2 upb xu vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2       ; 20 fF in about 30 ps
xmun3 up vdd xu vss sg13_lv_nmos w=1.2u l=0.13u ng=2        ; pass gate, delay of the inverter
xmup3 up vss xu vdd sg13_lv_pmos w=1.6u l=0.13u ng=2        ; pass gate, delay of the inverter

* DN DRIVE
xmdn1 xd qdn vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2       ; drives 20 fF through the pass gate
xmdp1 xd qdn vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2       ; drives 20 fF through the pass gate
xmdn2 dnb xd vss vss sg13_lv_nmos w=2u l=0.13u ng=2         ; 20 fF in about 30 ps
xmdp2 dnb xd vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2       ; 20 fF in about 30 ps
xmdn3 dn vdd xd vss sg13_lv_nmos w=1.2u l=0.13u ng=2        ; pass gate, delay of the inverter
xmdp3 dn vss xd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2        ; pass gate, delay of the inverter

* WIDE PULSE FLAG
* Each flip-flop samples its pulse 0.5 ns after it rose and holds until the next one.
xwdu1 wdu1 qu vdd vss sg13g2_dlygate4sd3_1                  ; 0.5 ns window with the next
xwdu2 wdu2 wdu1 vdd vss sg13g2_dlygate4sd1_1                ; 0.5 ns window
xwdd1 wdd1 qd vdd vss sg13g2_dlygate4sd3_1                  ; 0.5 ns window with the next
xwdd2 wdd2 wdd1 vdd vss sg13g2_dlygate4sd1_1                ; 0.5 ns window
xwfu wu wun wdu2 qu en vdd vss sg13g2_dfrbp_1               ; up still high
xwfd wd wdn wdd2 qd en vdd vss sg13g2_dfrbp_1               ; dn still high
xwor win wu wd vdd vss sg13g2_or2_1                         ; either wide

* WIRES
cw_qu qu vss 1f        ; 5 um
cw_qd qd vss 1f        ; 5 um
cw_qun qun vss 1f      ; 5 um
cw_qdn qdn vss 1f      ; 5 um
cw_enb enb vss 0.6f    ; 3 um
cw_nr nr vss 0.2f      ; 1 um
cw_pr pr vss 0.2f      ; 1 um
cw_rstb rstb vss 2f    ; 10 um
cw_xu xu vss 1f        ; 5 um
cw_xd xd vss 1f        ; 5 um
cw_wdu1 wdu1 vss 0.6f  ; 3 um
cw_wdu2 wdu2 vss 0.6f  ; 3 um
cw_wdd1 wdd1 vss 0.6f  ; 3 um
cw_wdd2 wdd2 vss 0.6f  ; 3 um
cw_wu wu vss 1f        ; 5 um
cw_wd wd vss 1f        ; 5 um
cw_wun wun vss 0.2f    ; 1 um, unused
cw_wdn wdn vss 0.2f    ; 1 um, unused
.ends
