.subckt spine_buf in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1     ; 7 fF on the tap buffer, fan-out 4 into the driver
xp1 mid in vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1     ; 2.5x nmos, trip point near mid-supply
xn2 out mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4    ; 25 ps edge into 150 fF of spine behind 100 ohm
xp2 out mid vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4   ; 2.5x nmos
cw_mid mid vss 1f  ; 5 um
.ends spine_buf
