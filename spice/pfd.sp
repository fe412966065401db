.subckt pfd ref fb en up upb dn dnb win vdd vss
* UP STATE
* au arms the up side while ref is low; ref's rising edge then pulls bu low, and rst disarms it.
* After a reset that ends with ref still high, au stays low until ref falls, so no second pulse.
xmua1 nau ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; arms in the low half cycle, not timed
xmua2 au rst nau vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; arms in the low half cycle, not timed
xmua3 au rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; disarm, in the reset path
xmub1 bu ref nbu vss sg13_lv_nmos w=1.5u l=0.13u ng=1      ; stack of two, fast fall of bu
xmub2 nbu au vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1      ; stack of two, fast fall of bu
xmub3 bu au vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1       ; ends the pulse, matched to the fall

* DN STATE
xmda1 nad fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; arms in the low half cycle, not timed
xmda2 ad rst nad vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; arms in the low half cycle, not timed
xmda3 ad rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; disarm, in the reset path
xmdb1 bd fb nbd vss sg13_lv_nmos w=1.5u l=0.13u ng=1       ; stack of two, fast fall of bd
xmdb2 nbd ad vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1      ; stack of two, fast fall of bd
xmdb3 bd ad vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1       ; ends the pulse, matched to the fall

* DELAYED RESET
* rstb falls once both sides are up, or while en is low; the path round the loop is the reset
* width, long enough for the pump's switches to reach full swing.
xne enb en vdd vss sg13g2_inv_1                             ; static
xmr1 rstb xu nr vss sg13_lv_nmos w=1.5u l=0.13u ng=1        ; stack of two, fast fall
xmr2 nr xd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1         ; stack of two, fast fall
xmr3 rstb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; disable, not timed
xmr4 pr xu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; rise ends the reset, not critical
xmr5 pr xd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; rise ends the reset, not critical
xmr6 rstb enb pr vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; rise ends the reset, not critical
xmr7 rst rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; four state gates, fall not timed
xmr8 rst rstb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1      ; four state gates, fast rise

* UP DRIVE
* One node feeds an inverter to upb and an always-on pass gate to up, so the two edges align.
xmun1 xu bu vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2        ; drives 20 fF through the pass gate
xmup1 xu bu vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2        ; drives 20 fF through the pass gate
xmun2 upb xu vss vss sg13_lv_nmos w=2u l=0.13u ng=2         ; 20 fF in about 30 ps
xmup2 upb xu vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2       ; 20 fF in about 30 ps
xmun3 up vdd xu vss sg13_lv_nmos w=1.2u l=0.13u ng=2        ; pass gate, delay of the inverter
xmup3 up vss xu vdd sg13_lv_pmos w=1.6u l=0.13u ng=2        ; pass gate, delay of the inverter

* DN DRIVE
xmdn1 xd bd vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2        ; drives 20 fF through the pass gate
xmdp1 xd bd vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2        ; drives 20 fF through the pass gate
xmdn2 dnb xd vss vss sg13_lv_nmos w=2u l=0.13u ng=2         ; 20 fF in about 30 ps
xmdp2 dnb xd vdd vdd sg13_lv_pmos w=3.6u l=0.13u ng=2       ; 20 fF in about 30 ps
xmdn3 dn vdd xd vss sg13_lv_nmos w=1.2u l=0.13u ng=2        ; pass gate, delay of the inverter
xmdp3 dn vss xd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2        ; pass gate, delay of the inverter

* WIDE PULSE FLAG
* wide is high while either side is up, and late follows it after a window of about 0.5 ns at tt.
* The flip-flop takes late at the end of every pulse, so a pulse that outlasts the window sets win
* and a shorter one clears it. The window may swallow a short pulse; the clock never does.
xmo1 no xu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1           ; nor, clocks three flip-flop gates
xmo2 widen xd no vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; nor, clocks three flip-flop gates
xmo3 widen xu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; nor, clocks three flip-flop gates
xmo4 widen xd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; nor, clocks three flip-flop gates
xmo5 wide widen vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; drives the window
xmo6 wide widen vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1    ; drives the window
xml1 slow wide vss vss sg13_lv_nmos w=0.3u l=4u ng=1        ; window, slow fall
xml2 slow wide vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     ; fast reset after each pulse
xml3 late slow vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1     ; flip-flop input
xml4 late slow vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1     ; flip-flop input

* WINDOW FLIP-FLOP
* True single-phase on the rising edge of widen: sa = not late while widen is low, sb and sc
* resolve on the edge. A weak keeper holds sc through the rest of the cycle, and en low clears win.
xmf1 nf1 late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; input latch, settles within the window
xmf2 sa widen nf1 vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; input latch, settles within the window
xmf3 sa late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; input latch, settles within the window
xmf4 sb widen vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      ; precharge, not timed
xmf5 sb sa nf2 vss sg13_lv_nmos w=1u l=0.13u ng=1           ; stack of two, not timed
xmf6 nf2 widen vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; stack of two, not timed
xmf7 sc sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; beats the keeper
xmf8 sc widen nf3 vss sg13_lv_nmos w=1u l=0.13u ng=1        ; stack of two, beats the keeper
xmf9 nf3 sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1          ; stack of two, beats the keeper
xmf10 sc win vss vss sg13_lv_nmos w=0.15u l=1u ng=1         ; keeper
xmf11 sc win vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1         ; keeper
xmf12 sc en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1        ; clear while disabled
xmw1 win sc vss vss sg13_lv_nmos w=1u l=0.13u ng=1          ; 25 fF of wire and logic input
xmw2 win sc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; 25 fF of wire and logic input

* WIRES
cw_nau nau vss 0.1f     ; 0.5 um
cw_au au vss 0.4f       ; 2 um
cw_nbu nbu vss 0.1f     ; 0.5 um
cw_bu bu vss 0.4f       ; 2 um
cw_nad nad vss 0.1f     ; 0.5 um
cw_ad ad vss 0.4f       ; 2 um
cw_nbd nbd vss 0.1f     ; 0.5 um
cw_bd bd vss 0.4f       ; 2 um
cw_enb enb vss 0.6f     ; 3 um
cw_nr nr vss 0.2f       ; 1 um
cw_pr pr vss 0.2f       ; 1 um
cw_rstb rstb vss 0.6f   ; 3 um
cw_rst rst vss 2f       ; 10 um
cw_xu xu vss 1f         ; 5 um
cw_xd xd vss 1f         ; 5 um
cw_no no vss 0.1f       ; 0.5 um
cw_widen widen vss 0.6f ; 3 um
cw_wide wide vss 0.6f   ; 3 um
cw_slow slow vss 0.4f   ; 2 um
cw_late late vss 0.4f   ; 2 um
cw_nf1 nf1 vss 0.1f     ; 0.5 um
cw_sa sa vss 0.4f       ; 2 um
cw_sb sb vss 0.4f       ; 2 um
cw_nf2 nf2 vss 0.1f     ; 0.5 um
cw_sc sc vss 0.4f       ; 2 um
cw_nf3 nf3 vss 0.1f     ; 0.5 um
.ends
