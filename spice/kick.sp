.subckt kick kick long tap_a tap_b vdd vss
* ONE-SHOT
xr1 kick slow vss rppd w=0.5u l=9.4u b=0                 ; 5k, with 60 fF gives 0.5 ns
xc1 slow vss cap_cmim w=6.3u l=6.3u                      ; 60 fF
xsl slow long extra vss sg13_lv_nmos w=2u l=0.13u ng=1   ; on for long, small beside the 5k
xc2 extra vss cap_cmim w=18.5u l=18.5u                   ; 515 fF more gives 2 ns
xn1 lateb slow vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; fan-out 4 into the NAND
xp1 lateb slow vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1  ; 2.5x nmos
xn2 pulseb kick stack vss sg13_lv_nmos w=8u l=0.13u ng=4   ; series pair, drives 50 um of gates
xn3 stack lateb vss vss sg13_lv_nmos w=8u l=0.13u ng=4     ; series pair
xp2 pulseb kick vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4    ; NAND pull-up, ends the pulse
xp3 pulseb lateb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4   ; NAND pull-up, ends the pulse
* DRIVERS
xn4 gate_a pulseb vss vss sg13_lv_nmos w=8u l=0.13u ng=4   ; drives the 80 um pull-down gate
xp4 gate_a pulseb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8  ; 40 ps rise into 100 fF
xn5 gate_b pulseb vss vss sg13_lv_nmos w=8u l=0.13u ng=4   ; as xn4 with 1 mm of wire more, 40 ps later
xp5 gate_b pulseb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8  ; 2.5x nmos
* PULL-DOWNS
xpa tap_a gate_a vss vss sg13_lv_nmos w=80u l=0.13u ng=16  ; 8 ohm: a 6 ohm tap dips from 0.6 to 0.4 V
xpb tap_b gate_b vss vss sg13_lv_nmos w=80u l=0.13u ng=16  ; as xpa
* WIRE LOAD
cw_slow slow vss 1f      ; 5 um
cw_extra extra vss 1f    ; 5 um
cw_lateb lateb vss 0.4f  ; 2 um
cw_stack stack vss 0.4f  ; 2 um
cw_pulseb pulseb vss 2f  ; 10 um
cw_gate_a gate_a vss 6f   ; 30 um
cw_gate_b gate_b vss 200f ; 1000 um, to the next tap
.ends kick
