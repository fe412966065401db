.subckt bias en iref vbn vbp vdd vss

* ENABLE
xmie enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; min logic inverter
xmiep enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; 2x n for equal edges

* CONSTANT-GM CORE
* The core runs in weak inversion, so its current is set by n*kT/q*ln(4) over rcore.
* Four copies of the first core, at its current density, keep vbn and vbp and charge the pump's
* gate load on vbp four times faster.
xm1 vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1 m=4            ; unit, long for ro and matching
xm2 vbp vbn nsrc vss sg13_lv_nmos w=4u l=1u ng=1 m=16          ; 4x unit sets the ln(4) step
xrcore nsrc vss vss rppd w=1u l=36u b=0 m=4                    ; 9.4 kohm units for 9 to 11 uA each
xm3 vbn vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=4           ; 0.45 to 0.66 V gate drive
xm4 vbp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=4           ; matches xm3

* START-UP
* st sits high while the core is dead. Two inverters make it a full-swing kick, which pulls vbp
* down and vbn up until one core unit outruns the pull-up, and then hold xmkick's gate at vss.
xmstp st enb vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1             ; 2.6 (ss) to 6 uA (ff), under one core unit
xmstn st vbn vss vss sg13_lv_nmos w=4u l=1u ng=1               ; one core unit, 9 to 11 uA
xmsto st enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; keeps st low when disabled
xmsbn kickb st vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; min logic inverter
xmsbp kickb st vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; 2x n for equal edges
xmskn kick kickb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; min logic inverter
xmskp kick kickb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; 2x n for equal edges
xmkick vbp kick vbn vss sg13_lv_nmos w=2u l=0.13u ng=1         ; short and wide, moves the pump's gate load on vbp in ns

* PRESET
* With its 10 uA tail the V/R amplifier takes over 100 ns at ss to slew nouta down from vdd.
* While iref is below four core units (36 to 61% of iref over corners), preset ties nouta to vrref,
* so that the pass device runs as a diode into rref at 1.25 to 1.4 times iref, and the amplifier
* takes the rest. ready is low from the enable until the copy of the pass current outruns xmrn.
xmrp ready nouta vdd vdd sg13_lv_pmos w=3u l=1u ng=1           ; xmpass over 8
xmrn ready vbn vss vss sg13_lv_nmos w=2u l=1u ng=1             ; half a core unit
xmrh ready enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; holds ready low when disabled
xmpn preset ready vss vss sg13_lv_nmos w=0.5u l=8u ng=1        ; long, so preset holds about 5 ns past ready
xmpe preset enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1       ; nor(ready, enb): off when disabled
xmpp presettop ready vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; series pmos 2x
xmpq preset enb presettop vdd sg13_lv_pmos w=2u l=0.13u ng=1    ; as xmpp
xcpreset preset vss cap_cmim w=5u l=5u                         ; 37 fF for the same delay
xmpre nouta preset vrref vss sg13_lv_nmos w=2u l=0.13u ng=1    ; ties the pass device as a diode

* SHUTDOWN
xmoffn vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1          ; holds vbn at vss
xmoffp vbp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1           ; holds vbp at vdd

xcvbn vbn vss cap_cmim w=15u l=15u                             ; 0.34 pF holds vbn against pump coupling
xcvbp vdd vbp cap_cmim w=15u l=15u                             ; 0.34 pF holds vbp against pump coupling

* SUPPLY FRACTION
* vdd*5/18 across rref (4 kohm) gives iref = vdd*5/(18*4 kohm), 83.3 uA at 1.2 V.
xmdiv dtop enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1          ; under 0.05% of the tap at 180 kohm
xrd1 dtop d1 vss rppd w=1u l=38u b=0                           ; 18 equal 10 kohm units
xrd2 d1 d2 vss rppd w=1u l=38u b=0
xrd3 d2 d3 vss rppd w=1u l=38u b=0
xrd4 d3 d4 vss rppd w=1u l=38u b=0
xrd5 d4 d5 vss rppd w=1u l=38u b=0
xrd6 d5 d6 vss rppd w=1u l=38u b=0
xrd7 d6 d7 vss rppd w=1u l=38u b=0
xrd8 d7 d8 vss rppd w=1u l=38u b=0
xrd9 d8 d9 vss rppd w=1u l=38u b=0
xrd10 d9 d10 vss rppd w=1u l=38u b=0
xrd11 d10 d11 vss rppd w=1u l=38u b=0
xrd12 d11 d12 vss rppd w=1u l=38u b=0
xrd13 d12 vfrac vss rppd w=1u l=38u b=0
xrd14 vfrac d14 vss rppd w=1u l=38u b=0
xrd15 d14 d15 vss rppd w=1u l=38u b=0
xrd16 d15 d16 vss rppd w=1u l=38u b=0
xrd17 d16 d17 vss rppd w=1u l=38u b=0
xrd18 d17 vss vss rppd w=1u l=38u b=0
xcfrac vfrac vss cap_cmim w=10u l=10u                          ; 0.15 pF filters supply noise on the tap

* V/R AMPLIFIER
* PMOS pair, because its inputs sit near 0.33 V.
xmta ntail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2            ; 10 uA tail from the core
xmpa nouta vfrac ntail vdd sg13_lv_pmos w=16u l=2u ng=2         ; weak inversion for gm and offset
xmpb ndio vrref ntail vdd sg13_lv_pmos w=16u l=2u ng=2          ; matches xmpa
xmla ndio ndio nfoot vss sg13_lv_nmos w=1u l=4u ng=1              ; mirror load, long for offset
xmlb nouta ndio nfoot vss sg13_lv_nmos w=1u l=4u ng=1             ; matches xmla
* xmgoff holds nouta at vdd when disabled, and the input pair, its gates at vss, would carry
* 25 uA backwards from nouta into the mirror; the foot switch cuts that path.
xmfoot nfoot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1          ; common to both, so no offset
xmgoff nouta en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; turns the pass devices off when disabled
xcg vdd nouta cap_cmim w=25u l=25u                              ; 0.94 pF dominant pole

* REFERENCE RESISTOR AND OUTPUT
* rref is eight units of the filter's resistor, so Icp*R holds over process and temperature.
xmpass vrref nouta vdd vdd sg13_lv_pmos w=24u l=1u ng=4        ; 83 uA, long so xmout copies it
xrr1 vrref r1 vss rppd w=4u l=7.45u b=0                         ; filter resistor unit, 500 ohm
xrr2 r1 r2 vss rppd w=4u l=7.45u b=0
xrr3 r2 r3 vss rppd w=4u l=7.45u b=0
xrr4 r3 r4 vss rppd w=4u l=7.45u b=0
xrr5 r4 r5 vss rppd w=4u l=7.45u b=0
xrr6 r5 r6 vss rppd w=4u l=7.45u b=0
xrr7 r6 r7 vss rppd w=4u l=7.45u b=0
xrr8 r7 vss vss rppd w=4u l=7.45u b=0
xmout iref nouta vdd vdd sg13_lv_pmos w=24u l=1u ng=4          ; copy of xmpass, one trim unit out

* WIRE LOAD
cw_enb enb vss 2f      ; 10 um
cw_vbn vbn vss 20f     ; 100 um, runs to the pump
cw_vbp vbp vss 20f     ; 100 um, runs to the pump
cw_nsrc nsrc vss 2f    ; 10 um
cw_st st vss 1f        ; 5 um
cw_kickb kickb vss 1f  ; 5 um
cw_kick kick vss 2f    ; 10 um
cw_ready ready vss 2f  ; 10 um
cw_preset preset vss 4f  ; 20 um
cw_presettop presettop vss 1f  ; 5 um
cw_dtop dtop vss 1f    ; 5 um
cw_vfrac vfrac vss 4f  ; 20 um
cw_d1 d1 vss 1f  ; 5 um
cw_d2 d2 vss 1f  ; 5 um
cw_d3 d3 vss 1f  ; 5 um
cw_d4 d4 vss 1f  ; 5 um
cw_d5 d5 vss 1f  ; 5 um
cw_d6 d6 vss 1f  ; 5 um
cw_d7 d7 vss 1f  ; 5 um
cw_d8 d8 vss 1f  ; 5 um
cw_d9 d9 vss 1f  ; 5 um
cw_d10 d10 vss 1f  ; 5 um
cw_d11 d11 vss 1f  ; 5 um
cw_d12 d12 vss 1f  ; 5 um
cw_d14 d14 vss 1f  ; 5 um
cw_d15 d15 vss 1f  ; 5 um
cw_d16 d16 vss 1f  ; 5 um
cw_d17 d17 vss 1f  ; 5 um
cw_r1 r1 vss 1f  ; 5 um
cw_r2 r2 vss 1f  ; 5 um
cw_r3 r3 vss 1f  ; 5 um
cw_r4 r4 vss 1f  ; 5 um
cw_r5 r5 vss 1f  ; 5 um
cw_r6 r6 vss 1f  ; 5 um
cw_r7 r7 vss 1f  ; 5 um
cw_ntail ntail vss 2f  ; 10 um
cw_nouta nouta vss 4f  ; 20 um
cw_ndio ndio vss 2f    ; 10 um
cw_nfoot nfoot vss 1f  ; 5 um
cw_vrref vrref vss 4f  ; 20 um
cw_iref iref vss 20f   ; 100 um, runs to the pump
.ends bias
