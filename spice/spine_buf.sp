.subckt spine_buf in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=3u l=0.13u ng=1     ; 17 fF switched on the tap, within the 20 fF planned for p0 beside the divider
xp1 mid in vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=1   ; 2.5x nmos, trip point near mid-supply
xn2 out mid vss vss sg13_lv_nmos w=12u l=0.13u ng=4   ; fan-out 4; 44 ps edge at the end of 150 fF behind 100 ohm
xp2 out mid vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4   ; 2.5x nmos
cw_mid mid vss 1f  ; 5 um
.ends spine_buf
