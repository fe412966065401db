.subckt spine_buf in mean out vdd vss
xn1 first in vss vss sg13_lv_nmos w=2.75u l=0.13u ng=1    ; 17.1 fF switched on the tap, as the ring decks load it
xp1 first in vdd vdd sg13_lv_pmos w=6.9u l=0.13u ng=1     ; 2.5x nmos, trip point near mid-supply
xn2 mean first vss vss sg13_lv_nmos w=7u l=0.13u ng=2     ; fan-out 2, holds its node against the ring's resistors
xp2 mean first vdd vdd sg13_lv_pmos w=17.5u l=0.13u ng=2  ; 2.5x nmos
* The kit draws 2 nm of length mismatch a device whatever its width: at 0.13 um the driver's pmos
* alone gave 0.68 ps rms in hand runs, at 0.18 um 0.48 ps. 0.15 um keeps the end's edge near 48 ps.
xn3 out mean vss vss sg13_lv_nmos w=18u l=0.15u ng=6      ; 48 ps edge at the end, against the output ring
xp3 out mean vdd vdd sg13_lv_pmos w=45u l=0.15u ng=6      ; 2.5x nmos
cw_first first vss 1f  ; 5 um
.ends spine_buf
