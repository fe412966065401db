.subckt div2 clk clr q qb vdd vss
* INPUT LATCH
* Transparent while clk is low: a = not x.
xm1 n1 x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2      ; stack of two charges a within half a cycle
xm2 a clk n1 vdd sg13_lv_pmos w=2u l=0.13u ng=2      ; stack of two charges a within half a cycle
xm3 a x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; a falls while clk is high, not timed

* PRECHARGED STAGE
xm4 b clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2     ; 1 um reached 0.8 V from 0 in the first 100 ps low clock at ss
xm5 b a n2 vss sg13_lv_nmos w=2u l=0.13u ng=2        ; b low early in a short high clock, x rises behind it
xm6 n2 clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2    ; b low early in a short high clock, x rises behind it
* Clear holds b low, which keeps x high and q low, with the clock running or stopped in either state.
xm7 b clr vss vss sg13_lv_nmos w=2u l=0.13u ng=2     ; 2.5x the precharge device

* OUTPUT STAGE
xm8 x b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2       ; raises x and its buffer
xm9 x clk n3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1    ; stack of two lowers x
xm10 n3 b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; stack of two lowers x

* BUFFERS
xm11 q x vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; 14 fF of logic, wire and buffer
xm12 q x vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1    ; 14 fF of logic, wire and buffer
xm13 qb q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   ; next stage clock, 10 fF
xm14 qb q vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2   ; next stage clock, 10 fF

* WIRES
cw_n1 n1 vss 0.2f  ; 1 um
cw_a a vss 0.4f    ; 2 um
cw_b b vss 0.4f    ; 2 um
cw_n2 n2 vss 0.2f  ; 1 um
cw_n3 n3 vss 0.2f  ; 1 um
cw_x x vss 0.6f    ; 3 um
.ends
