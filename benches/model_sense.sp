model bench: a seeded state, held, then kicked
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/line.sp

* SUPPLY AND CONTROL
* Band 8 and vctrl at mid-supply, where the sequencer leaves them before the band search.
vdd vdd 0 {vdd}
vvss vss 0 0
vvctrl vctrl_source 0 {vdd/2}
rvctrl vctrl_source vctrl 50
vb0 b0_source 0 0
rb0 b0_source b0 50
vb1 b1_source 0 0
rb1 b1_source b1 50
vb2 b2_source 0 0
rb2 b2_source b2 50
vb3 b3_source 0 {vdd}
rb3 b3_source b3 50

* SEQUENCE
vhold hold_source 0 pwl(@HOLD_PWL@)
rhold hold_source hold 50
vkick kick_source 0 pwl(@KICK_PWL@)
rkick kick_source kick 50
vlong long_source 0 pwl(@LONG_PWL@)
rlong long_source long 50

* RING
* The ring netlist's body, so that its line nodes and inductors can be seeded.
@RING@

* LOADS
cload0 p0 0 27.1f  ; spine buffer and divider inputs, as the kick bench (kick.TAP_LOADS)
cload1 p1 0 17.1f  ; spine buffer input, switched charge in the spine bench at tt (5f9ffd4)
cload2 p2 0 17.1f
cload3 p3 0 17.1f
cload4 p4 0 17.1f
cload5 p5 0 17.1f
cload6 p6 0 17.1f
cload7 p7 0 17.1f

* SEED
@SEED@

* Variable step: the held ring is quiet and costs few points. trtol=30 takes a third of the points
* of the default on the running ring at ff, with the same outcome; the frequency is read only
* against the band of rotation.
.option method=gear klu trtol=30
.save v(p0) v(p1) v(p2)
.control
set num_threads=1
@ALTER@
tran 2p @STOP@ 0 20p @UIC@
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(p0) v(p1) v(p2)
.endc
.end
