.subckt tap_buf in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; 5.6 fF on the tap, 20 ps into the second stage
xp1 mid in vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=1  ; 2.5x nmos, trip point near mid-supply
xn2 out mid vss vss sg13_lv_nmos w=4.2u l=0.13u ng=4   ; p0 within 10% of each rail at ss, 4.8 um more gate on it too
xp2 out mid vdd vdd sg13_lv_pmos w=12.6u l=0.13u ng=4  ; 3x nmos: p0's high level falls short first at ss
cw_mid mid vss 0.4f  ; 2 um
cw_out out vss 4f    ; 20 um
.ends tap_buf
