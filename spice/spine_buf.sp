.subckt spine_buf in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 vdd vss
* Each phase is driven from its complement's tap (k+4), as three stages invert. The resistor ring
* between the second stages averages the taps' and first stages' mismatch over neighbouring phases.
* PHASE 0, from in4
xn1_0 first0 in4 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1     ; 17.1 fF switched on the tap, as the ring decks load it
xp1_0 first0 in4 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=1   ; 2.5x nmos, trip point near mid-supply
xn2_0 mean0 first0 vss vss sg13_lv_nmos w=6u l=0.13u ng=2     ; fan-out 2, holds its node against the ring's resistors
xp2_0 mean0 first0 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=2    ; 2.5x nmos
xn3_0 out0 mean0 vss vss sg13_lv_nmos w=12u l=0.13u ng=4    ; 44 ps edge at the end of 150 fF behind 100 ohm
xp3_0 out0 mean0 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4    ; 2.5x nmos
cw_first0 first0 vss 1f  ; 5 um
* PHASE 1, from in5
xn1_1 first1 in5 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1
xp1_1 first1 in5 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=1
xn2_1 mean1 first1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xp2_1 mean1 first1 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=2
xn3_1 out1 mean1 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xp3_1 out1 mean1 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4
cw_first1 first1 vss 1f
* PHASE 2, from in6
xn1_2 first2 in6 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1
xp1_2 first2 in6 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=1
xn2_2 mean2 first2 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xp2_2 mean2 first2 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=2
xn3_2 out2 mean2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xp3_2 out2 mean2 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4
cw_first2 first2 vss 1f
* PHASE 3, from in7
xn1_3 first3 in7 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1
xp1_3 first3 in7 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=1
xn2_3 mean3 first3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xp2_3 mean3 first3 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=2
xn3_3 out3 mean3 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xp3_3 out3 mean3 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4
cw_first3 first3 vss 1f
* PHASE 4, from in0
xn1_4 first4 in0 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1
xp1_4 first4 in0 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=1
xn2_4 mean4 first4 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xp2_4 mean4 first4 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=2
xn3_4 out4 mean4 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xp3_4 out4 mean4 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4
cw_first4 first4 vss 1f
* PHASE 5, from in1
xn1_5 first5 in1 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1
xp1_5 first5 in1 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=1
xn2_5 mean5 first5 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xp2_5 mean5 first5 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=2
xn3_5 out5 mean5 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xp3_5 out5 mean5 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4
cw_first5 first5 vss 1f
* PHASE 6, from in2
xn1_6 first6 in2 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1
xp1_6 first6 in2 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=1
xn2_6 mean6 first6 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xp2_6 mean6 first6 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=2
xn3_6 out6 mean6 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xp3_6 out6 mean6 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4
cw_first6 first6 vss 1f
* PHASE 7, from in3
xn1_7 first7 in3 vss vss sg13_lv_nmos w=2.7u l=0.13u ng=1
xp1_7 first7 in3 vdd vdd sg13_lv_pmos w=6.75u l=0.13u ng=1
xn2_7 mean7 first7 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xp2_7 mean7 first7 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=2
xn3_7 out7 mean7 vss vss sg13_lv_nmos w=12u l=0.13u ng=4
xp3_7 out7 mean7 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=4
cw_first7 first7 vss 1f
* AVERAGING RING
* 396 ohm: 250 ohm gave no better spacing in hand runs and a slower edge, and a ring at the
* outputs slowed the end's edge to 54 to 64 ps.
xmean0 mean0 mean1 vss rppd w=1u l=1.27u b=0
xmean1 mean1 mean2 vss rppd w=1u l=1.27u b=0
xmean2 mean2 mean3 vss rppd w=1u l=1.27u b=0
xmean3 mean3 mean4 vss rppd w=1u l=1.27u b=0
xmean4 mean4 mean5 vss rppd w=1u l=1.27u b=0
xmean5 mean5 mean6 vss rppd w=1u l=1.27u b=0
xmean6 mean6 mean7 vss rppd w=1u l=1.27u b=0
xmean7 mean7 mean0 vss rppd w=1u l=1.27u b=0
.ends spine_buf
