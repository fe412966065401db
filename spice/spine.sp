.include spine_buf.sp

* 0.5 mm of spine: 100 ohm and 100 fF in ten sections, with the clock loads at its end
.subckt spine_wire near far vss
r1 near n1 {10*metal_r}
c1 n1 vss {10f*metal_c}
r2 n1 n2 {10*metal_r}
c2 n2 vss {10f*metal_c}
r3 n2 n3 {10*metal_r}
c3 n3 vss {10f*metal_c}
r4 n3 n4 {10*metal_r}
c4 n4 vss {10f*metal_c}
r5 n4 n5 {10*metal_r}
c5 n5 vss {10f*metal_c}
r6 n5 n6 {10*metal_r}
c6 n6 vss {10f*metal_c}
r7 n6 n7 {10*metal_r}
c7 n7 vss {10f*metal_c}
r8 n7 n8 {10*metal_r}
c8 n8 vss {10f*metal_c}
r9 n8 n9 {10*metal_r}
c9 n9 vss {10f*metal_c}
r10 n9 far {10*metal_r}
c10 far vss {10f*metal_c}
cload far vss 50f  ; clock loads at the end
.ends spine_wire

.subckt spine p0 p1 p2 p3 p4 p5 p6 p7 end0 end1 end2 end3 end4 end5 end6 end7 vdd vss
* BUFFERS
* Each phase is driven from its complement's tap (k+4), as its three stages invert.
xbuf0 p4 drive0 vdd vss spine_buf
xbuf1 p5 drive1 vdd vss spine_buf
xbuf2 p6 drive2 vdd vss spine_buf
xbuf3 p7 drive3 vdd vss spine_buf
xbuf4 p0 drive4 vdd vss spine_buf
xbuf5 p1 drive5 vdd vss spine_buf
xbuf6 p2 drive6 vdd vss spine_buf
xbuf7 p3 drive7 vdd vss spine_buf
* AVERAGING RING
* The ring between the drivers averages the taps' and buffers' mismatch over neighbouring phases.
* It pulls each output toward its neighbours, 45 degrees away, and so cuts the swing where edges
* are slow: at ss a 396 ohm ring between the second stages and 500 ohm here left the ends 0.34 to
* 1.12 V, 500 ohm alone 0.13 to 1.11 V (hand runs). 1 kohm leaves 0.06 to 1.10 V at ss.
xout0 drive0 drive1 vss rppd w=1u l=3.59u b=0   ; about 1 kohm
xout1 drive1 drive2 vss rppd w=1u l=3.59u b=0   ; about 1 kohm
xout2 drive2 drive3 vss rppd w=1u l=3.59u b=0   ; about 1 kohm
xout3 drive3 drive4 vss rppd w=1u l=3.59u b=0   ; about 1 kohm
xout4 drive4 drive5 vss rppd w=1u l=3.59u b=0   ; about 1 kohm
xout5 drive5 drive6 vss rppd w=1u l=3.59u b=0   ; about 1 kohm
xout6 drive6 drive7 vss rppd w=1u l=3.59u b=0   ; about 1 kohm
xout7 drive7 drive0 vss rppd w=1u l=3.59u b=0   ; about 1 kohm
* WIRES
xwire0 drive0 end0 vss spine_wire
xwire1 drive1 end1 vss spine_wire
xwire2 drive2 end2 vss spine_wire
xwire3 drive3 end3 vss spine_wire
xwire4 drive4 end4 vss spine_wire
xwire5 drive5 end5 vss spine_wire
xwire6 drive6 end6 vss spine_wire
xwire7 drive7 end7 vss spine_wire
.ends spine
