.subckt div_retime in running clr q3 q4b fb vdd vss
* The ripple's top bit lags the counted edge by 0.5 to 1.3 ns (ff to ss), more than four ring
* cycles apart. Here the count's wrap at 16 and 32 is predicted from a synchronous copy of the two
* low bits and the settled bits 2 and 3, taken on the counted edge itself, and delayed by three
* ring cycles on the free-running input. The delay runs while the divider is frozen, so fb has
* caught up with q4 within a nanosecond of any freeze.

* COUNT CLOCK
* A second gate like div_in's, so the first stage's clock carries no more load.
xmk1 count in k1 vss sg13_lv_nmos w=1u l=0.13u ng=1          ; stack of two, 30 ps into 6 fF
xmk2 k1 running vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; stack of two, 30 ps into 6 fF, light on running
xmk3 count in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; rise matched to the stacked fall
xmk4 count running vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; holds count high while frozen, not timed
xmc1 clockb count vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; 14 fF, the clock driver
xmc2 clockb count vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2   ; 14 fF, the clock driver
xmc3 clock clockb vss vss sg13_lv_nmos w=4u l=0.13u ng=2     ; 50 fF, five flops and the delay
xmc4 clock clockb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3     ; 50 fF, five flops and the delay

* LOW BITS
* A Johnson ring of four on the count clock (0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001),
* cleared to 0000 with the divider's preset of 5, so 1000 comes at counts 6, 14, 22 and 30. Bit 3
* picks 15 and 31 below; it settles eight ring cycles before it is used, where bit 2 took nearly
* four at ss. The flip-flops are div2's core with a data input.
xmlow1_1 low1_n1 low4b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2     ; as div2
xmlow1_2 low1_a clock low1_n1 vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; as div2
xmlow1_3 low1_a low4b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; as div2
xmlow1_4 low1_b clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; as div2
xmlow1_5 low1_b low1_a low1_n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmlow1_6 low1_n2 clock vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; as div2
xmlow1_7 low1_b clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; clear, as div2
xmlow1_8 low1_x low1_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2     ; as div2
xmlow1_9 low1_x clock low1_n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmlow1_10 low1_n3 low1_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmlow1_11 low1 low1_x vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; 7 fF, the next flop and the mark
xmlow1_12 low1 low1_x vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; 7 fF, the next flop and the mark

xmlow2_1 low2_n1 low1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2     ; as div2
xmlow2_2 low2_a clock low2_n1 vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; as div2
xmlow2_3 low2_a low1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; as div2
xmlow2_4 low2_b clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; as div2
xmlow2_5 low2_b low2_a low2_n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmlow2_6 low2_n2 clock vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; as div2
xmlow2_7 low2_b clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; clear, as div2
xmlow2_8 low2_x low2_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2     ; as div2
xmlow2_9 low2_x clock low2_n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmlow2_10 low2_n3 low2_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmlow2_11 low2 low2_x vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1  ; 5 fF, the next flop and an inverter
xmlow2_12 low2 low2_x vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1   ; 5 fF, the next flop and an inverter
xmlow2_13 low2b low2 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1   ; 4 fF, the mark
xmlow2_14 low2b low2 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1    ; 4 fF, the mark

xmlow3_1 low3_n1 low2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2     ; as div2
xmlow3_2 low3_a clock low3_n1 vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; as div2
xmlow3_3 low3_a low2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; as div2
xmlow3_4 low3_b clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; as div2
xmlow3_5 low3_b low3_a low3_n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmlow3_6 low3_n2 clock vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; as div2
xmlow3_7 low3_b clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; clear, as div2
xmlow3_8 low3_x low3_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2     ; as div2
xmlow3_9 low3_x clock low3_n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmlow3_10 low3_n3 low3_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmlow3_11 low3 low3_x vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1  ; 4 fF, the next flop
xmlow3_12 low3 low3_x vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1   ; 4 fF, the next flop

xmlow4_1 low4_n1 low3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2     ; as div2
xmlow4_2 low4_a clock low4_n1 vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; as div2
xmlow4_3 low4_a low3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; as div2
xmlow4_4 low4_b clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; as div2
xmlow4_5 low4_b low4_a low4_n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmlow4_6 low4_n2 clock vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; as div2
xmlow4_7 low4_b clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; clear, as div2
xmlow4_8 low4_x low4_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2     ; as div2
xmlow4_9 low4_x clock low4_n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmlow4_10 low4_n3 low4_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmlow4_11 low4 low4_x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; 3 fF, an inverter
xmlow4_12 low4 low4_x vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  ; 3 fF, an inverter
xmlow4_13 low4b low4 vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1   ; 4 fF, the first flop
xmlow4_14 low4b low4 vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1    ; 4 fF, the first flop

* MARK
* mark is high through counts 7, 15, 23 and 31: taken on the edge that leaves 1000 (count 6 mod
* 8), through a NAND in the input latch. Otherwise div2's core.
xmm1 mark_n1 low1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2      ; as div2, either input charges a
xmm2 mark_n1 low2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2     ; as div2, either input charges a
xmm3 mark_a clock mark_n1 vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; as div2
xmm4 mark_a low1 mark_n4 vss sg13_lv_nmos w=1u l=0.13u ng=1   ; stack of two, a falls while the clock is high
xmm5 mark_n4 low2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1     ; stack of two, a falls while the clock is high
xmm6 mark_b clock vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; as div2
xmm7 mark_b mark_a mark_n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmm8 mark_n2 clock vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; as div2
xmm9 mark_b clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; clear, as div2
xmm10 mark_x mark_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2    ; as div2
xmm11 mark_x clock mark_n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmm12 mark_n3 mark_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmm13 mark mark_x vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1   ; 4 fF, the gate
xmm14 mark mark_x vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1    ; 4 fF, the gate

* CLOCK GATE
* mark changes a flip-flop delay after the count clock, so wrap is gated on a copy of the clock
* delayed by six inverters: it rises after mark has settled and falls before mark changes again,
* and wrap rises only on the edges that leave counts 15 and 31 (bit 3 settled eight cycles before).
xml1 late1 clock vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; delay
xml2 late1 clock vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1    ; delay
xml3 late2 late1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; delay
xml4 late2 late1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1    ; delay
xml5 late3 late2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; delay
xml6 late3 late2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1    ; delay
xml7 late4 late3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; delay
xml8 late4 late3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1    ; delay
xml9 late5 late4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; delay
xml10 late5 late4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1   ; delay
xml11 late late5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; 4 fF, the gate
xml12 late late5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     ; 4 fF, the gate
xmg1 wrap_b late g1 vss sg13_lv_nmos w=2u l=0.13u ng=2        ; stack of three, 35 ps fall
xmg2 g1 mark g2 vss sg13_lv_nmos w=2u l=0.13u ng=2            ; stack of three, 35 ps fall
xmg3 g2 q3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2             ; stack of three, 35 ps fall
xmg4 wrap_b late vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     ; ends wrap, 35 ps rise
xmg5 wrap_b mark vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     ; holds wrap low, not timed
xmg6 wrap_b q3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       ; holds wrap low, not timed
xmg7 wrap wrap_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; 7 fF, one flop's clock
xmg8 wrap wrap_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1     ; 7 fF, one flop's clock

* TURN
* Takes not q4 on each wrap; turn_x is then the top bit's new value inverted, cleared high.
xmt1 turn_n1 q4b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2       ; as div2, q4b has settled long before
xmt2 turn_a wrap turn_n1 vdd sg13_lv_pmos w=2u l=0.13u ng=2   ; as div2
xmt3 turn_a q4b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; as div2
xmt4 turn_b wrap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       ; as div2
xmt5 turn_b turn_a turn_n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmt6 turn_n2 wrap vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1    ; as div2
xmt7 turn_b clr vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; clear, as div2
xmt8 turn_x turn_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2     ; as div2
xmt9 turn_x wrap turn_n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmt10 turn_n3 turn_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xmt11 turn turn_x vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1   ; 4 fF, the first delay flop
xmt12 turn turn_x vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1    ; 4 fF, the first delay flop

* RING CLOCK
* Free-running, rising as in falls. Its eleven stages stand for the count path (gate, count clock,
* delay, wrap), so turn changes mid-cycle of the delay flops' clock at every corner.
xmr1 ring1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; 1.3 fF on the tap buffer
xmr2 ring1 in vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1       ; 1.3 fF on the tap buffer
xmr3 ring2 ring1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; delay
xmr4 ring2 ring1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  ; delay
xmr5 ring3 ring2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; delay
xmr6 ring3 ring2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  ; delay
xmr7 ring4 ring3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; delay
xmr8 ring4 ring3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  ; delay
xmr9 ring5 ring4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; delay
xmr10 ring5 ring4 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  ; delay
xmr11 ring6 ring5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; delay
xmr12 ring6 ring5 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  ; delay
xmr13 ring7 ring6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; delay
xmr14 ring7 ring6 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  ; delay
xmr15 ring8 ring7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; delay
xmr16 ring8 ring7 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  ; delay
xmr17 ring9 ring8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; delay
xmr18 ring9 ring8 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1  ; delay
xmr19 ring10 ring9 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; tapered, 5 fF
xmr20 ring10 ring9 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  ; tapered, 5 fF
xmr21 ring ring10 vss vss sg13_lv_nmos w=2u l=0.13u ng=2      ; 21 fF, three flops' clocks
xmr22 ring ring10 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2      ; 21 fF, three flops' clocks

* DELAY
* Three flip-flops on the ring clock, div2's core without the clear: the delay flushes within three
* cycles of a clear with the ring running.
xme1 delay1_n1 turn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2    ; as div2
xme2 delay1_a ring delay1_n1 vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; as div2
xme3 delay1_a turn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as div2
xme4 delay1_b ring vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; as div2
xme5 delay1_b delay1_a delay1_n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xme6 delay1_n2 ring vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xme7 delay1_x delay1_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; as div2
xme8 delay1_x ring delay1_n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xme9 delay1_n3 delay1_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xme10 delay1 delay1_x vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1  ; 4 fF, the next flop
xme11 delay1 delay1_x vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1   ; 4 fF, the next flop

xme12 delay2_n1 delay1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; as div2
xme13 delay2_a ring delay2_n1 vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; as div2
xme14 delay2_a delay1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; as div2
xme15 delay2_b ring vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as div2
xme16 delay2_b delay2_a delay2_n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xme17 delay2_n2 ring vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xme18 delay2_x delay2_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; as div2
xme19 delay2_x ring delay2_n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xme20 delay2_n3 delay2_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xme21 delay2 delay2_x vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1  ; 4 fF, the next flop
xme22 delay2 delay2_x vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1   ; 4 fF, the next flop

xme23 delay3_n1 delay2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; as div2
xme24 delay3_a ring delay3_n1 vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; as div2
xme25 delay3_a delay2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; as div2
xme26 delay3_b ring vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; as div2
xme27 delay3_b delay3_a delay3_n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xme28 delay3_n2 ring vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xme29 delay3_x delay3_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  ; as div2
xme30 delay3_x ring delay3_n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2
xme31 delay3_n3 delay3_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; as div2

* OUTPUT
xmo1 fbb delay3_x vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; tapered, 7 fF
xmo2 fbb delay3_x vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1    ; tapered, 7 fF
xmo3 fb fbb vss vss sg13_lv_nmos w=2u l=0.13u ng=2            ; 25 fF of PFD input and wire, 30 ps edges
xmo4 fb fbb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2            ; 25 fF of PFD input and wire, 30 ps edges

* WIRES
cw_count count vss 0.4f      ; 2 um
cw_k1 k1 vss 0.2f            ; 1 um
cw_clockb clockb vss 0.4f    ; 2 um
cw_clock clock vss 3f        ; 15 um
cw_low1 low1 vss 0.4f        ; 2 um
cw_low2 low2 vss 0.6f        ; 3 um
cw_low3 low3 vss 0.4f        ; 2 um
cw_low2b low2b vss 0.4f      ; 2 um
cw_low4 low4 vss 0.2f        ; 1 um
cw_low4b low4b vss 0.6f      ; 3 um, back to the first flop
cw_mark mark vss 0.4f        ; 2 um
cw_late late vss 0.4f        ; 2 um
cw_wrap_b wrap_b vss 0.4f    ; 2 um
cw_wrap wrap vss 0.6f        ; 3 um
cw_turn turn vss 0.6f        ; 3 um
cw_ring10 ring10 vss 0.4f    ; 2 um
cw_ring ring vss 3f          ; 15 um
cw_delay1 delay1 vss 0.4f    ; 2 um
cw_delay2 delay2 vss 0.4f    ; 2 um
cw_fbb fbb vss 0.4f          ; 2 um
cw_low1_n1 low1_n1 vss 0.2f  ; 1 um
cw_low1_a low1_a vss 0.4f    ; 2 um
cw_low1_b low1_b vss 0.4f    ; 2 um
cw_low1_n2 low1_n2 vss 0.2f  ; 1 um
cw_low1_n3 low1_n3 vss 0.2f  ; 1 um
cw_low1_x low1_x vss 0.6f    ; 3 um
cw_low2_n1 low2_n1 vss 0.2f  ; 1 um
cw_low2_a low2_a vss 0.4f    ; 2 um
cw_low2_b low2_b vss 0.4f    ; 2 um
cw_low2_n2 low2_n2 vss 0.2f  ; 1 um
cw_low2_n3 low2_n3 vss 0.2f  ; 1 um
cw_low2_x low2_x vss 0.6f    ; 3 um
cw_low3_n1 low3_n1 vss 0.2f  ; 1 um
cw_low3_a low3_a vss 0.4f    ; 2 um
cw_low3_b low3_b vss 0.4f    ; 2 um
cw_low3_n2 low3_n2 vss 0.2f  ; 1 um
cw_low3_n3 low3_n3 vss 0.2f  ; 1 um
cw_low3_x low3_x vss 0.6f    ; 3 um
cw_low4_n1 low4_n1 vss 0.2f  ; 1 um
cw_low4_a low4_a vss 0.4f    ; 2 um
cw_low4_b low4_b vss 0.4f    ; 2 um
cw_low4_n2 low4_n2 vss 0.2f  ; 1 um
cw_low4_n3 low4_n3 vss 0.2f  ; 1 um
cw_low4_x low4_x vss 0.6f    ; 3 um
cw_mark_n1 mark_n1 vss 0.2f  ; 1 um
cw_mark_a mark_a vss 0.4f    ; 2 um
cw_mark_b mark_b vss 0.4f    ; 2 um
cw_mark_n2 mark_n2 vss 0.2f  ; 1 um
cw_mark_n3 mark_n3 vss 0.2f  ; 1 um
cw_mark_x mark_x vss 0.6f    ; 3 um
cw_turn_n1 turn_n1 vss 0.2f  ; 1 um
cw_turn_a turn_a vss 0.4f    ; 2 um
cw_turn_b turn_b vss 0.4f    ; 2 um
cw_turn_n2 turn_n2 vss 0.2f  ; 1 um
cw_turn_n3 turn_n3 vss 0.2f  ; 1 um
cw_turn_x turn_x vss 0.6f    ; 3 um
cw_delay1_n1 delay1_n1 vss 0.2f  ; 1 um
cw_delay1_a delay1_a vss 0.4f    ; 2 um
cw_delay1_b delay1_b vss 0.4f    ; 2 um
cw_delay1_n2 delay1_n2 vss 0.2f  ; 1 um
cw_delay1_n3 delay1_n3 vss 0.2f  ; 1 um
cw_delay1_x delay1_x vss 0.6f    ; 3 um
cw_delay2_n1 delay2_n1 vss 0.2f  ; 1 um
cw_delay2_a delay2_a vss 0.4f    ; 2 um
cw_delay2_b delay2_b vss 0.4f    ; 2 um
cw_delay2_n2 delay2_n2 vss 0.2f  ; 1 um
cw_delay2_n3 delay2_n3 vss 0.2f  ; 1 um
cw_delay2_x delay2_x vss 0.6f    ; 3 um
cw_delay3_n1 delay3_n1 vss 0.2f  ; 1 um
cw_delay3_a delay3_a vss 0.4f    ; 2 um
cw_delay3_b delay3_b vss 0.4f    ; 2 um
cw_delay3_n2 delay3_n2 vss 0.2f  ; 1 um
cw_delay3_n3 delay3_n3 vss 0.2f  ; 1 um
cw_delay3_x delay3_x vss 0.6f    ; 3 um
.ends
