.subckt dirdet ph_a ph_b en cw vdd vss
* INPUT GATES
* en low holds the clock low and the data low, so nothing switches; each tap sees one NAND input.
xma1 dab ph_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2   ; rise matched to the stacked fall
xma2 dab en na vss sg13_lv_nmos w=2u l=0.13u ng=2      ; stack of two, 20 ps fall
xma3 na ph_a vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; stack of two, 20 ps fall
xma4 dab en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; disable, not timed
xma5 da dab vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; drives the sampler input
xma6 da dab vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2   ; drives the sampler input
xmb1 ckb ph_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2   ; same gate as the data side
xmb2 ckb en nb vss sg13_lv_nmos w=2u l=0.13u ng=2      ; same gate as the data side
xmb3 nb ph_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; same gate as the data side
xmb4 ckb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; same gate as the data side
xmb5 ck ckb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; drives four clock gates, 20 ps edge
xmb6 ck ckb vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2   ; drives four clock gates, 20 ps edge

* SAMPLER
* Single-clock flip-flop: a = not da while ck is low, b precharged; on the rising edge b falls
* if a is high, and qs = not b. After the edge a can only fall, once b has already fallen.
xm1 n1 da vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2       ; stack of two charges a in 30 ps at ss
xm2 a ck n1 vdd sg13_lv_pmos w=3u l=0.13u ng=2         ; stack of two charges a in 30 ps at ss
xm3 a da vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1     ; a falls with da, fast enough
xm4 b ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; precharge within the low half cycle
xm5 b a n2 vss sg13_lv_nmos w=2u l=0.13u ng=2          ; b falls within 20 ps of the edge
xm6 n2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=2       ; b falls within 20 ps of the edge
xm7 qs b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; restores qs after the edge
xm8 qs ck n3 vss sg13_lv_nmos w=0.75u l=0.13u ng=1     ; lowers qs, a shallow dip while b falls
xm9 n3 b vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1     ; lowers qs, a shallow dip while b falls

* HOLD LATCH
* Transparent while en is high; cw = not qs. It holds when en is low and the clock has stopped.
xmh1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; static
xmh2 enb en vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  ; static
xmh3 m en qs vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; light load on qs
xmh4 m enb qs vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     ; light load on qs
xmh5 cw m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; drives the logic input
xmh6 cw m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1    ; drives the logic input
xmh7 cwb cw vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; keeper, weak
xmh8 cwb cw vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; keeper, weak
xmh9 m enb cwb vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; keeper gate, weak
xmh10 m en cwb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; keeper gate, weak

* WIRES
cw_dab dab vss 0.6f  ; 3 um
cw_na na vss 0.2f    ; 1 um
cw_da da vss 0.6f    ; 3 um
cw_ckb ckb vss 0.6f  ; 3 um
cw_nb nb vss 0.2f    ; 1 um
cw_ck ck vss 1.4f    ; 7 um
cw_n1 n1 vss 0.2f    ; 1 um
cw_a a vss 0.4f      ; 2 um
cw_b b vss 0.4f      ; 2 um
cw_n2 n2 vss 0.2f    ; 1 um
cw_qs qs vss 0.6f    ; 3 um
cw_n3 n3 vss 0.2f    ; 1 um
cw_enb enb vss 0.6f  ; 3 um
cw_m m vss 0.4f      ; 2 um
cw_cwb cwb vss 0.4f  ; 2 um
.ends
