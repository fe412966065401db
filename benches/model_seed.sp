model bench: operating point of the ring with its line nodes held at a seeded state
.include @HEADER@
.include @NETLIST@

* SUPPLY AND CONTROL
* As the sense deck at its start.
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
vhold hold_source 0 @HOLD@
rhold hold_source hold 50
vkick kick_source 0 0
rkick kick_source kick 50
vlong long_source 0 0
rlong long_source long 50

* RING
* The ring netlist's body without its line, whose nodes the sources hold.
@RING_CELLS@

* LINE LEVELS
@LINE_LEVELS@

* LOADS
cload0 p0 0 27.1f  ; spine buffer and divider inputs, as the kick bench (kick.TAP_LOADS)
cload1 p1 0 17.1f  ; spine buffer input, switched charge in the spine bench at tt (5f9ffd4)
cload2 p2 0 17.1f
cload3 p3 0 17.1f
cload4 p4 0 17.1f
cload5 p5 0 17.1f
cload6 p6 0 17.1f
cload7 p7 0 17.1f

.control
set num_threads=1
op
set filetype=ascii
write @DATA@ all
.endc
.end
