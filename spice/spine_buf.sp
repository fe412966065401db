.subckt spine_buf in out vdd vss
xn1 first in vss vss sg13_lv_nmos w=2.75u l=0.13u ng=1    ; 17.1 fF switched on the tap, as the ring decks load it
xp1 first in vdd vdd sg13_lv_pmos w=6.9u l=0.13u ng=1     ; 2.5x nmos, trip point near mid-supply
xn2 mid first vss vss sg13_lv_nmos w=7.5u l=0.13u ng=2   ; fan-out about 2 onto the driver, full swing at ss
xp2 mid first vdd vdd sg13_lv_pmos w=22.5u l=0.13u ng=2  ; 3x nmos: at ss 2.5x left the driver's nmos short of gate
* The kit draws 2 nm of length mismatch a device whatever its width: at 0.13 um the driver's pmos
* alone gave 0.68 ps rms in hand runs, at 0.18 um 0.48 ps.
xn3 out mid vss vss sg13_lv_nmos w=16.2u l=0.15u ng=6    ; 41 ps edge at the end at tt, 18 mW in all
xp3 out mid vdd vdd sg13_lv_pmos w=40.5u l=0.15u ng=6    ; 2.5x nmos
cw_first first vss 1f  ; 5 um
cw_mid mid vss 1f      ; 5 um
.ends spine_buf
