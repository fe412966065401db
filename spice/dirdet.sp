.subckt dirdet ph_a ph_b p0 p1 p2 p3 en cw taps_ok vdd vss
* INPUT GATES
* en low holds the clock low and dab high, so nothing switches; ph_a and ph_b see one NAND input each.
* The sampler reads dab, so data takes one gate and the clock two: that gate centres the two
* edges' apertures on ph_b's edge. The hold latch inverts once more.
xma1 dab ph_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2   ; pin load on p0 as before
xma2 dab en na vss sg13_lv_nmos w=2u l=0.13u ng=2      ; stack of two, pin load on p0 as before
xma3 na ph_a vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; stack of two, pin load on p0 as before
xma4 dab en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; disable, not timed
xmb1 ckb ph_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2   ; same gate as the data side
xmb2 ckb en nb vss sg13_lv_nmos w=2u l=0.13u ng=2      ; same gate as the data side
xmb3 nb ph_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; same gate as the data side
xmb4 ckb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; same gate as the data side
xmb5 ck ckb vss vss sg13_lv_nmos w=3u l=0.13u ng=2     ; drives the wide stack
xmb6 ck ckb vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2   ; drives the wide stack

* SAMPLER
* Single-clock flip-flop: a = not dab (= ph_a) while ck is low, b precharged; on the rising edge b
* falls if a is high, and qs = not b. After the edge a can only fall, once b has already fallen.
* A falling ph_a lowers a through xm3 against the wide stack, a rising one raises a through the
* stack: xm3's width sets the falling edge's aperture against the rising one's (0.6 and 0.7 um put
* it about 4.5 ps later and sooner, sampler_match bench at tt).
xm1 n1 dab vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4      ; wide, a rises before the edge
xm2 a ck n1 vdd sg13_lv_pmos w=6u l=0.13u ng=4         ; wide, a rises before the edge
xm3 a dab vss vss sg13_lv_nmos w=0.65u l=0.13u ng=1    ; aligns the two edges' apertures
xm4 b ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; precharge within the low half cycle
xm5 b a n2 vss sg13_lv_nmos w=2u l=0.13u ng=2          ; b falls within 20 ps of the edge
xm6 n2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=2       ; b falls within 20 ps of the edge
xm7 qs b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; restores qs after the edge
xm8 qs ck n3 vss sg13_lv_nmos w=0.75u l=0.13u ng=1     ; lowers qs, a shallow dip while b falls
xm9 n3 b vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1     ; lowers qs, a shallow dip while b falls

* HOLD LATCH
* Transparent while en is high; cw = not m = ql = qs. It holds when en is low and the clock has stopped.
* m keeps its name and cw = not m, as the dirdet bench sets both before it starts.
xmh1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; static
xmh2 enb en vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  ; static
xmh3 ql en qs vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; light load on qs
xmh4 ql enb qs vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    ; light load on qs
xmh5 m ql vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; static
xmh6 m ql vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1    ; static
xmh7 cw m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; drives the logic input
xmh8 cw m vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1    ; drives the logic input
xmh9 ql enb cw vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; keeper gate, weak
xmh10 ql en cw vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; keeper gate, weak

* TAP ACTIVITY
* Each tap drives a Schmitt trigger gated by en (inv = not p, high while en is low). Its thresholds,
* 0.71 to 0.79 V rising and 0.35 to 0.51 V falling over the corners, keep a tap that stays within
* 0.12 V of mid-supply from toggling it. The 2.4 um stack: with 1.2 um, tap 2 (which also clocks the
* sampler) gave inv2 pulses of 0.75 V at ss on the extracted ring, and its idle never fell under act's
* threshold (detect bench, 15c6cdb). A weak
* timer charges idle, and each cycle empties it into a bucket: while the tap toggles idle ripples
* below 0.25 V, and once the tap stops it rises past act's threshold (about 0.5 V) in 0.9 to 2.3 ns
* stopped high, 2.2 to 5.7 ns stopped low, where idle charges with its bucket. en low sets every
* idle to vdd, so each window starts with no tap seen, and live taps read 1 within 0.65 to 1.2 ns
* (three to five cycles) of en rising. Hand runs at 3.5 to 4.4 GHz, tt, ss and ff at -40 and 125 C.
xt0p1 pu0 p0 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1    ; thresholds with the feedback pair
xt0p2 inv0 p0 pu0 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1   ; thresholds with the feedback pair
xt0n2 inv0 p0 pd0 vss sg13_lv_nmos w=2.4u l=0.13u ng=1   ; thresholds with the feedback pair
xt0n1 pd0 p0 foot0 vss sg13_lv_nmos w=2.4u l=0.13u ng=1  ; thresholds with the feedback pair
xt0n3 vdd inv0 pd0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; feedback, a quarter of the stack
xt0p3 vss inv0 pu0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; feedback, a quarter of the stack
xt0ne foot0 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; enable, wider than the stack
xt0pe inv0 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     ; disable, not timed
xt0n4 tap0 inv0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; drives one switch
xt0p4 tap0 inv0 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1  ; drives one switch
xt0n5 bucket0 tap0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; empties the bucket in 20 ps
xt0n6 idle0 inv0 bucket0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; shares idle with the bucket
xt0c vdd bucket0 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1  ; bucket, gate inverted; near idle's capacitance
xt0r idle0 vss vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1  ; timer, 1.2 to 3.2 uA, thick oxide for a small drain
xt0s idle0 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; en low sets idle within 0.1 ns
xt1p1 pu1 p1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1    ; thresholds with the feedback pair
xt1p2 inv1 p1 pu1 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1   ; thresholds with the feedback pair
xt1n2 inv1 p1 pd1 vss sg13_lv_nmos w=2.4u l=0.13u ng=1   ; thresholds with the feedback pair
xt1n1 pd1 p1 foot1 vss sg13_lv_nmos w=2.4u l=0.13u ng=1  ; thresholds with the feedback pair
xt1n3 vdd inv1 pd1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; feedback, a quarter of the stack
xt1p3 vss inv1 pu1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; feedback, a quarter of the stack
xt1ne foot1 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; enable, wider than the stack
xt1pe inv1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     ; disable, not timed
xt1n4 tap1 inv1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; drives one switch
xt1p4 tap1 inv1 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1  ; drives one switch
xt1n5 bucket1 tap1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; empties the bucket in 20 ps
xt1n6 idle1 inv1 bucket1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; shares idle with the bucket
xt1c vdd bucket1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1  ; bucket, gate inverted; near idle's capacitance
xt1r idle1 vss vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1  ; timer, 1.2 to 3.2 uA, thick oxide for a small drain
xt1s idle1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; en low sets idle within 0.1 ns
xt2p1 pu2 p2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1    ; thresholds with the feedback pair
xt2p2 inv2 p2 pu2 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1   ; thresholds with the feedback pair
xt2n2 inv2 p2 pd2 vss sg13_lv_nmos w=2.4u l=0.13u ng=1   ; thresholds with the feedback pair
xt2n1 pd2 p2 foot2 vss sg13_lv_nmos w=2.4u l=0.13u ng=1  ; thresholds with the feedback pair
xt2n3 vdd inv2 pd2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; feedback, a quarter of the stack
xt2p3 vss inv2 pu2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; feedback, a quarter of the stack
xt2ne foot2 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; enable, wider than the stack
xt2pe inv2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     ; disable, not timed
xt2n4 tap2 inv2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; drives one switch
xt2p4 tap2 inv2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1  ; drives one switch
xt2n5 bucket2 tap2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; empties the bucket in 20 ps
xt2n6 idle2 inv2 bucket2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; shares idle with the bucket
xt2c vdd bucket2 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1  ; bucket, gate inverted; near idle's capacitance
xt2r idle2 vss vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1  ; timer, 1.2 to 3.2 uA, thick oxide for a small drain
xt2s idle2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; en low sets idle within 0.1 ns
xt3p1 pu3 p3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1    ; thresholds with the feedback pair
xt3p2 inv3 p3 pu3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=1   ; thresholds with the feedback pair
xt3n2 inv3 p3 pd3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1   ; thresholds with the feedback pair
xt3n1 pd3 p3 foot3 vss sg13_lv_nmos w=2.4u l=0.13u ng=1  ; thresholds with the feedback pair
xt3n3 vdd inv3 pd3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; feedback, a quarter of the stack
xt3p3 vss inv3 pu3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; feedback, a quarter of the stack
xt3ne foot3 en vss vss sg13_lv_nmos w=2u l=0.13u ng=1      ; enable, wider than the stack
xt3pe inv3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1     ; disable, not timed
xt3n4 tap3 inv3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; drives one switch
xt3p4 tap3 inv3 vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1  ; drives one switch
xt3n5 bucket3 tap3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; empties the bucket in 20 ps
xt3n6 idle3 inv3 bucket3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; shares idle with the bucket
xt3c vdd bucket3 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1  ; bucket, gate inverted; near idle's capacitance
xt3r idle3 vss vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1  ; timer, 1.2 to 3.2 uA, thick oxide for a small drain
xt3s idle3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; en low sets idle within 0.1 ns

* ALL TAPS ALIVE
* dead is high while any idle is above act's threshold.
xa0n act0 idle0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; threshold near 0.5 V, above idle's ripple
xa0p act0 idle0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; threshold near 0.5 V, above idle's ripple
xa1n act1 idle1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; threshold near 0.5 V, above idle's ripple
xa1p act1 idle1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; threshold near 0.5 V, above idle's ripple
xa2n act2 idle2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; threshold near 0.5 V, above idle's ripple
xa2p act2 idle2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; threshold near 0.5 V, above idle's ripple
xa3n act3 idle3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; threshold near 0.5 V, above idle's ripple
xa3p act3 idle3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1   ; threshold near 0.5 V, above idle's ripple
xa4 dead act0 na1 vss sg13_lv_nmos w=1u l=0.13u ng=1    ; stack of four, 0.1 ns fall
xa5 na1 act1 na2 vss sg13_lv_nmos w=1u l=0.13u ng=1     ; stack of four, 0.1 ns fall
xa6 na2 act2 na3 vss sg13_lv_nmos w=1u l=0.13u ng=1     ; stack of four, 0.1 ns fall
xa7 na3 act3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; stack of four, 0.1 ns fall
xa8 dead act0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; static
xa9 dead act1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; static
xa10 dead act2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; static
xa11 dead act3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ; static
xa12 alive dead vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; drives the set switch
xa13 alive dead vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1  ; drives the set switch

* SEEN AND FAULT
* Three states: waiting (from en low), seen (every tap alive) and fault (a tap stopped after
* seen). en low precharges both latches, so taps_ok falls with en and a stopped tap is forgotten.
xs1 unseen en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; precharge, beats the keeper
xs2 unseen alive ns1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1   ; set, beats the keeper
xs3 ns1 en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1         ; no set while en is low
xs4 seen unseen vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; static
xs5 seen unseen vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1   ; static
xs6 unseen seen vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1    ; keeper, weak
xs7 unseen seen vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1    ; keeper, weak
xf1 sound en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; precharge, beats the keeper
xf2 sound seen nf1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1     ; set, beats the keeper
xf3 nf1 dead vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1       ; set, beats the keeper
xf4 fault sound vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; static
xf5 fault sound vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1   ; static
xf6 sound fault vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1    ; keeper, weak
xf7 sound fault vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1    ; keeper, weak
xo1 taps_ok unseen vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; drives the logic input
xo2 taps_ok fault vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; drives the logic input
xo3 no1 unseen vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1         ; stack of two, logic input
xo4 taps_ok fault no1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1      ; stack of two, logic input

* WIRES
cw_dab dab vss 0.6f  ; 3 um
cw_na na vss 0.2f    ; 1 um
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
cw_ql ql vss 0.4f    ; 2 um
cw_m m vss 0.4f      ; 2 um
cw_pu0 pu0 vss 0.2f          ; 1 um
cw_pd0 pd0 vss 0.2f          ; 1 um
cw_foot0 foot0 vss 0.2f      ; 1 um
cw_inv0 inv0 vss 0.4f        ; 2 um
cw_tap0 tap0 vss 0.2f        ; 1 um
cw_bucket0 bucket0 vss 0.2f  ; 1 um
cw_idle0 idle0 vss 0.4f      ; 2 um
cw_act0 act0 vss 0.8f        ; 4 um, to the NAND
cw_pu1 pu1 vss 0.2f          ; 1 um
cw_pd1 pd1 vss 0.2f          ; 1 um
cw_foot1 foot1 vss 0.2f      ; 1 um
cw_inv1 inv1 vss 0.4f        ; 2 um
cw_tap1 tap1 vss 0.2f        ; 1 um
cw_bucket1 bucket1 vss 0.2f  ; 1 um
cw_idle1 idle1 vss 0.4f      ; 2 um
cw_act1 act1 vss 0.8f        ; 4 um, to the NAND
cw_pu2 pu2 vss 0.2f          ; 1 um
cw_pd2 pd2 vss 0.2f          ; 1 um
cw_foot2 foot2 vss 0.2f      ; 1 um
cw_inv2 inv2 vss 0.4f        ; 2 um
cw_tap2 tap2 vss 0.2f        ; 1 um
cw_bucket2 bucket2 vss 0.2f  ; 1 um
cw_idle2 idle2 vss 0.4f      ; 2 um
cw_act2 act2 vss 0.8f        ; 4 um, to the NAND
cw_pu3 pu3 vss 0.2f          ; 1 um
cw_pd3 pd3 vss 0.2f          ; 1 um
cw_foot3 foot3 vss 0.2f      ; 1 um
cw_inv3 inv3 vss 0.4f        ; 2 um
cw_tap3 tap3 vss 0.2f        ; 1 um
cw_bucket3 bucket3 vss 0.2f  ; 1 um
cw_idle3 idle3 vss 0.4f      ; 2 um
cw_act3 act3 vss 0.8f        ; 4 um, to the NAND
cw_na1 na1 vss 0.2f    ; 1 um
cw_na2 na2 vss 0.2f    ; 1 um
cw_na3 na3 vss 0.2f    ; 1 um
cw_alive alive vss 0.4f  ; 2 um
cw_dead dead vss 0.4f    ; 2 um
cw_unseen unseen vss 0.6f  ; 3 um
cw_ns1 ns1 vss 0.2f    ; 1 um
cw_seen seen vss 0.4f    ; 2 um
cw_sound sound vss 0.4f  ; 2 um
cw_nf1 nf1 vss 0.2f    ; 1 um
cw_fault fault vss 0.6f  ; 3 um
cw_no1 no1 vss 0.2f    ; 1 um
.ends
