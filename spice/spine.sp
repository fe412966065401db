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
xbuf p0 p1 p2 p3 p4 p5 p6 p7 drive0 drive1 drive2 drive3 drive4 drive5 drive6 drive7 vdd vss spine_buf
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
