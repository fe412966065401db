.subckt ring p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long vdd vss
* LINE
xline la0 la1 la2 la3 la4 la5 la6 la7 la8 la9 la10 la11 la12 la13 la14 la15 la16 la17 la18 la19 la20 la21 la22 la23 la24 la25 la26 la27 la28 la29 la30 la31 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10 lb11 lb12 lb13 lb14 lb15 lb16 lb17 lb18 lb19 lb20 lb21 lb22 lb23 lb24 lb25 lb26 lb27 lb28 lb29 lb30 lb31 vss line ltotal=2.924n
* CELLS
xcell0 la0 lb0 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
xcell1 la2 lb2 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
xcell2 la4 lb4 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
xcell3 la6 lb6 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
xcell4 la8 lb8 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
xcell5 la10 lb10 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
xcell6 la12 lb12 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
xcell7 la14 lb14 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
xcell8 la16 lb16 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
xcell9 la18 lb18 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
xcell10 la20 lb20 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
xcell11 la22 lb22 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
xcell12 la24 lb24 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
xcell13 la26 lb26 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
xcell14 la28 lb28 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
xcell15 la30 lb30 vctrl b0 b1 b2 b3 hold vdd vss rtwo_cell
* TAPS
xbuf0 la0 p0 vdd vss tap_buf
xbuf1 la8 p1 vdd vss tap_buf
xbuf2 la16 p2 vdd vss tap_buf
xbuf3 la24 p3 vdd vss tap_buf
xbuf4 lb0 p4 vdd vss tap_buf
xbuf5 lb8 p5 vdd vss tap_buf
xbuf6 lb16 p6 vdd vss tap_buf
xbuf7 lb24 p7 vdd vss tap_buf
* KICK AND DUMMIES
xkick0 kick long la0 la8 vdd vss kick
xkick1 vss vss la16 la24 vdd vss kick
* WIRE LOAD
cw_vctrl vctrl vss 800f  ; 4000 um, around the ring
cw_b0 b0 vss 800f  ; 4000 um, around the ring
cw_b1 b1 vss 800f  ; 4000 um, around the ring
cw_b2 b2 vss 800f  ; 4000 um, around the ring
cw_b3 b3 vss 800f  ; 4000 um, around the ring
cw_hold hold vss 800f  ; 4000 um, around the ring
cw_kick kick vss 20f  ; 100 um
cw_long long vss 20f  ; 100 um
.ends ring
