.subckt div_in in run out vdd vss
* INPUT BUFFER
* p0 swings only 0.07 to 0.96 V at ss near 4.6 GHz (hand runs of the divider bench's deck, schematic),
* so the gate and the run flip-flop take a full-swing copy, and p0 carries one inverter.
xmi1 inb in vss vss sg13_lv_nmos w=2u l=0.13u ng=2       ; 5 um on p0 against 7.4 um of the old gate and flip-flop
xmi2 inb in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2       ; 1.5x nmos: trip point below mid-supply, keeps the gate's duty cycle
xmc1 clock inb vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; the gate, the master and the complement
xmc2 clock inb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; the gate, the master and the complement
xmb1 clockb clock vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; inb's low falls short above 4.6 GHz at ss
xmb2 clockb clock vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ; inb's low falls short above 4.6 GHz at ss

* RUN FLIP-FLOP
* run is taken on the falling edge of clock and reaches the gate while clock is low, so starting or
* freezing never cuts a clock pulse short. It is static and holds with the input stopped.
xmm1 m run nd vss sg13_lv_nmos w=1u l=0.13u ng=1       ; master, m = not run while clock is high
xmm2 nd clock vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; settles within one high half cycle at ss
xmm3 m run pu vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     ; settles within one high half cycle at ss
xmm4 pu clockb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; settles within one high half cycle at ss
xmm5 mb m vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; 0.5/0.75 um took 85 ps at ss, past the high half cycle
xmm6 mb m vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     ; 0.5/0.75 um took 85 ps at ss, past the high half cycle
xmm7 m mb vss vss sg13_lv_nmos w=0.15u l=1u ng=1       ; keeper, weak against the master input
xmm8 m mb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1       ; keeper, weak against the master input
xmm9 mbb mb vss vss sg13_lv_nmos w=2u l=0.13u ng=2     ; at 1/1.5 um s took 120 ps through the pass gate at ss
xmm10 mbb mb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2    ; at 1/1.5 um s took 120 ps through the pass gate at ss
xms1 s clockb mbb vss sg13_lv_nmos w=2u l=0.13u ng=2   ; slave pass gate, opens as clock falls, sized with mbb
xms2 s clock mbb vdd sg13_lv_pmos w=3u l=0.13u ng=2    ; slave pass gate, opens as clock falls, sized with mbb
xms3 runl s vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; drives the gate, settles in 60 ps at ss
xms4 runl s vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; drives the gate, settles in 60 ps at ss
xms5 s runl vss vss sg13_lv_nmos w=0.15u l=1u ng=1     ; keeper, weak against the pass gate
xms6 s runl vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1     ; keeper, weak against the pass gate

* GATE
xmn1 out clock n1 vss sg13_lv_nmos w=2u l=0.13u ng=2   ; stack of two, 25 ps fall into the first stage
xmn2 n1 runl vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; stack of two, 25 ps fall into the first stage
xmp1 out clock vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; rise matched to the stacked fall
xmp2 out runl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; holds out high while frozen, not timed

* WIRES
cw_inb inb vss 0.4f        ; 2 um
cw_clock clock vss 0.6f    ; 3 um
cw_clockb clockb vss 0.4f  ; 2 um
cw_nd nd vss 0.1f          ; 0.5 um
cw_pu pu vss 0.1f          ; 0.5 um
cw_m m vss 0.4f            ; 2 um
cw_mb mb vss 0.4f          ; 2 um
cw_mbb mbb vss 0.4f        ; 2 um
cw_s s vss 0.4f            ; 2 um
cw_runl runl vss 0.6f      ; 3 um
cw_n1 n1 vss 0.2f          ; 1 um
.ends
