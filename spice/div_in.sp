.subckt div_in in run out vdd vss
* RUN FLIP-FLOP
* run is taken on the falling edge of in and reaches the gate while in is low, so starting or
* freezing never cuts a clock pulse short. It is static and holds with the input stopped.
xmi1 inb in vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1  ; drives three pass gates
xmi2 inb in vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1   ; drives three pass gates
xmm1 m run n0 vss sg13_lv_nmos w=1u l=0.13u ng=1       ; master, m = not run while in is high
xmm2 n0 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; settles within one high half cycle at ss
xmm3 m run p0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     ; settles within one high half cycle at ss
xmm4 p0 inb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; settles within one high half cycle at ss
xmm5 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; drives the next inverter and keeper
xmm6 mb m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1    ; drives the next inverter and keeper
xmm7 m mb vss vss sg13_lv_nmos w=0.15u l=1u ng=1       ; keeper, weak against the master input
xmm8 m mb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1       ; keeper, weak against the master input
xmm9 mbb mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; drives the slave pass gate
xmm10 mbb mb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  ; drives the slave pass gate
xms1 s inb mbb vss sg13_lv_nmos w=1u l=0.13u ng=1      ; slave pass gate, opens as in falls
xms2 s in mbb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     ; slave pass gate, opens as in falls
xms3 runl s vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; drives the gate, settles in 60 ps at ss
xms4 runl s vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; drives the gate, settles in 60 ps at ss
xms5 s runl vss vss sg13_lv_nmos w=0.15u l=1u ng=1     ; keeper, weak against the pass gate
xms6 s runl vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1     ; keeper, weak against the pass gate

* GATE
xmn1 out in n1 vss sg13_lv_nmos w=2u l=0.13u ng=2      ; stack of two, 25 ps fall into the first stage
xmn2 n1 runl vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; stack of two, 25 ps fall into the first stage
xmp1 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2     ; rise matched to the stacked fall
xmp2 out runl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; holds out high while frozen, not timed

* WIRES
cw_inb inb vss 0.4f    ; 2 um
cw_n0 n0 vss 0.1f      ; 0.5 um
cw_p0 p0 vss 0.1f      ; 0.5 um
cw_m m vss 0.4f        ; 2 um
cw_mb mb vss 0.4f      ; 2 um
cw_mbb mbb vss 0.4f    ; 2 um
cw_s s vss 0.4f        ; 2 um
cw_runl runl vss 0.6f  ; 3 um
cw_n1 n1 vss 0.2f      ; 1 um
.ends
