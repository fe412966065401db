.subckt spine_buf in mean out vdd vss
xn1 first in vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1     ; 17.1 fF switched on the tap, as the ring decks load it
xp1 first in vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=1   ; 2.5x nmos, trip point near mid-supply
xn2 mean first vss vss sg13_lv_nmos w=6u l=0.13u ng=2     ; fan-out 2, holds its node against the ring's resistors
xp2 mean first vdd vdd sg13_lv_pmos w=15u l=0.13u ng=2    ; 2.5x nmos
xn3 out mean vss vss sg13_lv_nmos w=12u l=0.13u ng=4      ; 44 ps edge at the end of 150 fF behind 100 ohm
xp3 out mean vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4      ; 2.5x nmos
cw_first first vss 1f  ; 5 um
.ends spine_buf
