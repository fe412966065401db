.subckt spine_buf in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=3u l=0.13u ng=1     ; about 17 fF on the tap, within the 20 fF that p0 was planned for beside the divider
xp1 mid in vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1   ; 2.5x nmos, trip point near mid-supply
xn2 out mid vss vss sg13_lv_nmos w=12u l=0.13u ng=4   ; fan-out 4; at 16u the mismatch fell 10% for 10% more power
xp2 out mid vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4   ; 2.5x nmos
cw_mid mid vss 1f  ; 5 um
.ends spine_buf
