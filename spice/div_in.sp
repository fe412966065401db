.subckt div_in in run out running vdd vss
* RUN FLIP-FLOPS
* run is taken on the falling edge of in and reaches the gate while in is low, so starting or
* freezing never cuts a clock pulse short. They are static and hold with the input stopped.
* Two in a row: run comes from the reference, in any phase of the ring, and a single flip-flop
* that took it just at the falling edge resolved late at ss and cut the first count pulse short
* (a 80 ps runt after the release), which one counter may count and another not.
xmi1 inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; drives six pass gates
xmi2 inb in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; drives six pass gates
xmf1 early_m run early_n0 vss sg13_lv_nmos w=1u l=0.13u ng=1    ; as the second master
xmf2 early_n0 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1         ; as the second master
xmf3 early_m run early_p0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  ; as the second master
xmf4 early_p0 inb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1      ; as the second master
xmf5 early_mb early_m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; as the second master
xmf6 early_mb early_m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  ; as the second master
xmf7 early_m early_mb vss vss sg13_lv_nmos w=0.15u l=1u ng=1    ; keeper, weak against the master input
xmf8 early_m early_mb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1    ; keeper, weak against the master input
xmf9 early_mbb early_mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; drives the slave pass gate
xmf10 early_mbb early_mb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  ; drives the slave pass gate
xmf11 early_s inb early_mbb vss sg13_lv_nmos w=1u l=0.13u ng=1   ; slave pass gate, opens as in falls
xmf12 early_s in early_mbb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  ; slave pass gate, opens as in falls
xmf13 early early_s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; 3 fF, the second master input
xmf14 early early_s vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1   ; 3 fF, the second master input
xmf15 early_s early vss vss sg13_lv_nmos w=0.15u l=1u ng=1      ; keeper, weak against the pass gate
xmf16 early_s early vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1      ; keeper, weak against the pass gate
xmm1 m early n0 vss sg13_lv_nmos w=1u l=0.13u ng=1     ; master, m = not early while in is high
xmm2 n0 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; settles within one high half cycle at ss
xmm3 m early p0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; settles within one high half cycle at ss
xmm4 p0 inb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; settles within one high half cycle at ss
xmm5 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; drives the next inverter and keeper
xmm6 mb m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1    ; drives the next inverter and keeper
xmm7 m mb vss vss sg13_lv_nmos w=0.15u l=1u ng=1       ; keeper, weak against the master input
xmm8 m mb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1       ; keeper, weak against the master input
xmm9 mbb mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; drives the slave pass gate
xmm10 mbb mb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  ; drives the slave pass gate
xms1 s inb mbb vss sg13_lv_nmos w=1u l=0.13u ng=1      ; slave pass gate, opens as in falls
xms2 s in mbb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     ; slave pass gate, opens as in falls
xms3 running s vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; 7 fF, both gates, settles in 60 ps at ss
xms4 running s vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2  ; 7 fF, both gates, settles in 60 ps at ss
xms5 s running vss vss sg13_lv_nmos w=0.15u l=1u ng=1     ; keeper, weak against the pass gate
xms6 s running vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1     ; keeper, weak against the pass gate

* GATE
xmn1 out in n1 vss sg13_lv_nmos w=2u l=0.13u ng=2      ; stack of two, 25 ps fall into the first stage
xmn2 n1 running vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; stack of two, 25 ps fall into the first stage
xmp1 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2     ; rise matched to the stacked fall
xmp2 out running vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; holds out high while frozen, not timed

* WIRES
cw_early_m early_m vss 0.4f      ; 2 um
cw_early_mb early_mb vss 0.4f    ; 2 um
cw_early_mbb early_mbb vss 0.4f  ; 2 um
cw_early_s early_s vss 0.4f      ; 2 um
cw_early early vss 0.4f          ; 2 um
cw_early_n0 early_n0 vss 0.1f    ; 0.5 um
cw_early_p0 early_p0 vss 0.1f    ; 0.5 um
cw_inb inb vss 0.8f    ; 4 um
cw_n0 n0 vss 0.1f      ; 0.5 um
cw_p0 p0 vss 0.1f      ; 0.5 um
cw_m m vss 0.4f        ; 2 um
cw_mb mb vss 0.4f      ; 2 um
cw_mbb mbb vss 0.4f    ; 2 um
cw_s s vss 0.4f        ; 2 um
cw_running running vss 1.6f  ; 3 um, and 5 um to the retiming gate
cw_n1 n1 vss 0.2f      ; 1 um
.ends
