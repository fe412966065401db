.subckt cp up upb dn dnb t0 t1 t2 t3 t4 f0 f1 iref vctrl vc1 vbn vbp vdd vss

* MODE LOGIC
xgloop loop f0 f1 vdd vss sg13g2_nor2_1                        ; loop = 1 for f1 f0 = 00
xgforce force loop vdd vss sg13g2_inv_1
xgt0 tb0 t0 vdd vss sg13g2_inv_1
xgt1 tb1 t1 vdd vss sg13g2_inv_1
xgt2 tb2 t2 vdd vss sg13g2_inv_1
xgt3 tb3 t3 vdd vss sg13g2_inv_1
xgt4 tb4 t4 vdd vss sg13g2_inv_1

* SWITCH DRIVERS
* A gate and an inverter for each switch, the same on both sides. The last inverter of a switch
* pair is fast towards on and slow towards off, so each pair makes before it breaks and the
* source nodes never float. Forcing steers both currents into the dump node, and the sources
* keep running.
xgua upfold force vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2       ; nor(upb, force): up and loop
xgub upa upb upfold vdd sg13_lv_pmos w=12u l=0.13u ng=2         ; series pmos 4x the nmos
xguc upa upb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xgud upa force vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xgue upd up vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1              ; nand(up, loop): not up or force
xguf upd loop vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xgug upd up upmid vss sg13_lv_nmos w=6u l=0.13u ng=1            ; series nmos 2x
xguh upmid loop vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xgda dna dn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1              ; nand(dn, loop): not dn or force
xgdb dna loop vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xgdc dna dn dnmid vss sg13_lv_nmos w=6u l=0.13u ng=1
xgdd dnmid loop vss vss sg13_lv_nmos w=6u l=0.13u ng=1
xgde dnfold force vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2       ; nor(dnb, force): dn and loop
xgdf dnd dnb dnfold vdd sg13_lv_pmos w=12u l=0.13u ng=2
xgdg dnd dnb vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xgdh dnd force vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xiua upbi upa vss vss sg13_lv_nmos w=12u l=0.13u ng=2           ; pulls 120 um of pmos on in 30 ps
xiuap upbi upa vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2          ; releases it in about 60 ps
xiub upi upd vss vss sg13_lv_nmos w=12u l=0.13u ng=2            ; as xiua
xiubp upi upd vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
xida dni dna vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2            ; pulls 60 um of nmos on in 30 ps
xidan dni dna vss vss sg13_lv_nmos w=3u l=0.13u ng=1            ; releases it in about 60 ps
xidb dnbi dnd vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2           ; as xida
xidbn dnbi dnd vss vss sg13_lv_nmos w=3u l=0.13u ng=1

* INVERTER LOAD MATCH
* Gate-only dummies give the four gates the same load, so the up and dn paths keep equal delays.
xldna vss dna vss vss sg13_lv_nmos w=9u l=0.13u ng=2            ; 15 um inverter plus 9 as 24
xldnd vss dnd vss vss sg13_lv_nmos w=9u l=0.13u ng=2

* DOWN SOURCES
* Unit of 83 uA, 16 units always on plus 1, 2, 4, 8 and 16 by trim.
xnref iref iref vss vss sg13_lv_nmos w=21u l=0.5u ng=4        ; unit diode, 5% wide for the sinks' ro at mid window
xcngate iref vss cap_cmim w=36u l=36u                          ; 1.9 pF filters the mirror noise
xnbase dnsink iref vss vss sg13_lv_nmos w=20u l=0.5u ng=4 m=16 ; 0.15 V overdrive at ss keeps 0.3 V headroom
xn0 dnsink ngate0 vss vss sg13_lv_nmos w=20u l=0.5u ng=4 m=1
xn1 dnsink ngate1 vss vss sg13_lv_nmos w=20u l=0.5u ng=4 m=2
xn2 dnsink ngate2 vss vss sg13_lv_nmos w=20u l=0.5u ng=4 m=4
xn3 dnsink ngate3 vss vss sg13_lv_nmos w=20u l=0.5u ng=4 m=8
xn4 dnsink ngate4 vss vss sg13_lv_nmos w=20u l=0.5u ng=4 m=16

* UP SOURCES
xpbase upsource pgate vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 m=16 ; pmos unit 2.4x the nmos for mobility
xp0 upsource pgate0 vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 m=1
xp1 upsource pgate1 vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 m=2
xp2 upsource pgate2 vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 m=4
xp3 upsource pgate3 vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 m=8
xp4 upsource pgate4 vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 m=16

* TRIM GATE SWITCHES
xtn0a iref t0 ngate0 vss sg13_lv_nmos w=1u l=0.13u ng=1        ; gate switches carry no dc current
xtn0b iref tb0 ngate0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtn0c ngate0 tb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtn1a iref t1 ngate1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xtn1b iref tb1 ngate1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtn1c ngate1 tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtn2a iref t2 ngate2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xtn2b iref tb2 ngate2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtn2c ngate2 tb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtn3a iref t3 ngate3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xtn3b iref tb3 ngate3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtn3c ngate3 tb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtn4a iref t4 ngate4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xtn4b iref tb4 ngate4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtn4c ngate4 tb4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtp0a pgate t0 pgate0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xtp0b pgate tb0 pgate0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtp0c pgate0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xtp1a pgate t1 pgate1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xtp1b pgate tb1 pgate1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtp1c pgate1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xtp2a pgate t2 pgate2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xtp2b pgate tb2 pgate2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtp2c pgate2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xtp3a pgate t3 pgate3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xtp3b pgate tb3 pgate3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtp3c pgate3 t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xtp4a pgate t4 pgate4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xtp4b pgate tb4 pgate4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xtp4c pgate4 t4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* STEERING SWITCHES
xsup vctrl upbi upsource vdd sg13_lv_pmos w=120u l=0.13u ng=24  ; 0.1 V at 3.9 mA
xsud dump upi upsource vdd sg13_lv_pmos w=120u l=0.13u ng=24    ; matches xsup
xsdn vctrl dni dnsink vss sg13_lv_nmos w=60u l=0.13u ng=12      ; 0.1 V at 3.9 mA, 0.3 V from vss
xsdd dump dnbi dnsink vss sg13_lv_nmos w=60u l=0.13u ng=12      ; matches xsdn

* MATCHING REPLICA
* Four units of each source with the switch drop of code 8, next to the logic's trim (9 at tt,
* 10 at ss and ff). The matching amplifier moves pgate until the replica's middle sits at vctrl,
* so up equals down wherever vctrl is. Up over down carries the replica's own mismatch, and four
* units halve it; the shared diode xnref cancels.
xrp repup pgate vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 m=4      ; four up units
xrps replica vss repup vdd sg13_lv_pmos w=20u l=0.13u ng=4      ; xsup over 6, its finger width
xrns replica vdd repdn vss sg13_lv_nmos w=10u l=0.13u ng=2      ; xsdn over 6, its finger width
xrn repdn iref vss vss sg13_lv_nmos w=20u l=0.5u ng=4 m=4      ; four down units

* PMOS BIAS
* pgate is the matching amplifier's high-impedance output and the matching loop's dominant pole.
* The replica's middle is the second pole, so pgate carries 15 pF on top of the sources' gates.
xcpgate vdd pgate cap_cmim w=100u l=100u                        ; 15 pF dominant pole

* CASCODE BIAS
xcbp casp casp vdd vdd sg13_lv_pmos w=2u l=1u ng=1             ; weak diode, vdd - 0.6 V
xcbpn casp vbn vss vss sg13_lv_nmos w=4u l=1u ng=1             ; 10 uA
xcbn casn casn vss vss sg13_lv_nmos w=1u l=2u ng=1             ; weak diode, 0.5 V
xcbnp casn vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2            ; 10 uA

* MATCHING AMPLIFIER
* Rail-to-rail input, folded cascode, output current into pgate.
xmtn mtailn vbn vss vss sg13_lv_nmos w=1u l=1u ng=1            ; 2.5 uA keeps the loop slow
xmn1 mtopa replica mtailn vss sg13_lv_nmos w=4u l=1u ng=1       ; weak inversion reaches 0.3 V input
xmn2 mtopb vctrl mtailn vss sg13_lv_nmos w=4u l=1u ng=1
xmtp mtailp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1            ; 2.5 uA keeps the loop slow
xmp1 mbota replica mtailp vdd sg13_lv_pmos w=8u l=1u ng=1       ; covers the low end
xmp2 mbotb vctrl mtailp vdd sg13_lv_pmos w=8u l=1u ng=1
xmt1 mtopa vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1             ; 5 uA
xmt2 mtopb vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1
xmc1 mmirror casp mtopa vdd sg13_lv_pmos w=4u l=0.5u ng=1       ; cascode at the buffer's density
xmc2 pgate casp mtopb vdd sg13_lv_pmos w=4u l=0.5u ng=1
xme1 mmirror casn mbota vss sg13_lv_nmos w=2u l=0.5u ng=1       ; cascode at the buffer's density
xme2 pgate casn mbotb vss sg13_lv_nmos w=2u l=0.5u ng=1
xmb1 mbota mmirror vss vss sg13_lv_nmos w=2u l=1u ng=1          ; 5 uA mirror
xmb2 mbotb mmirror vss vss sg13_lv_nmos w=2u l=1u ng=1

* DUMP BUFFER
* Unity gain from vctrl to dump, rail-to-rail input, class AB output that sources or sinks
* a full Icp while only one switch pair points at vctrl.
xbtn btailn vbn vss vss sg13_lv_nmos w=4u l=1u ng=1            ; 10 uA
xbn1 btopa dump btailn vss sg13_lv_nmos w=10u l=1u ng=2         ; weak inversion reaches 0.3 V input
xbn2 btopb vctrl btailn vss sg13_lv_nmos w=10u l=1u ng=2
xbtp btailp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2           ; 10 uA
xbp1 bbota dump btailp vdd sg13_lv_pmos w=20u l=1u ng=4
xbp2 bbotb vctrl btailp vdd sg13_lv_pmos w=20u l=1u ng=4
xbt1 btopa vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4            ; 20 uA
xbt2 btopb vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4
xbc1 bmirror casp btopa vdd sg13_lv_pmos w=16u l=0.5u ng=2      ; cascode
xbc2 bpgate casp btopb vdd sg13_lv_pmos w=16u l=0.5u ng=2
xbe1 bmirror casn bbota vss sg13_lv_nmos w=8u l=0.5u ng=1       ; cascode
xbe2 bngate casn bbotb vss sg13_lv_nmos w=8u l=0.5u ng=1
xbb1 bbota bmirror vss vss sg13_lv_nmos w=8u l=1u ng=1          ; 20 uA mirror
xbb2 bbotb bmirror vss vss sg13_lv_nmos w=8u l=1u ng=1
xbfp bngate babp bpgate vdd sg13_lv_pmos w=8u l=0.5u ng=1       ; floating class AB pair
xbfn bpgate babn bngate vss sg13_lv_nmos w=4u l=0.5u ng=1
xbop dump bpgate vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24      ; sources 4 mA at 0.3 V headroom
xbon dump bngate vss vss sg13_lv_nmos w=60u l=0.13u ng=12       ; sinks 4 mA at 0.3 V
xbcp dump bpgate cap_cmim w=16u l=16u                           ; 0.38 pF miller
xbcn dump bngate cap_cmim w=16u l=16u                           ; 0.38 pF miller
xcdump dump vss cap_cmim w=36u l=36u                            ; 1.9 pF holds dump while the buffer turns

* CLASS AB BIAS
xbsa babn vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2              ; 10 uA
xbsb babn babn bstackn vss sg13_lv_nmos w=4u l=0.5u ng=1        ; copy of xbfn
xbsc bstackn bstackn vss vss sg13_lv_nmos w=6u l=0.13u ng=1     ; xbon over 10, 100 uA idle
xbsd babp vbn vss vss sg13_lv_nmos w=4u l=1u ng=1               ; 10 uA
xbse babp babp bstackp vdd sg13_lv_pmos w=8u l=0.5u ng=1        ; copy of xbfp
xbsf bstackp bstackp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2    ; xbop over 10

* POWER-DOWN
* With the bias off, vbn falls to vss and off rises, which holds the output stage and the up
* sources off, so nothing conducts from vdd to vss through floating gates.
xpda off vbn vss vss sg13_lv_nmos w=4u l=1u ng=1                ; copy of the bias core, 10 uA when on
xpdb off vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1            ; weak pull-up, under 1 uA
xpdc on off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            ; min inverter
xpdd on off vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpde bngate off vss vss sg13_lv_nmos w=1u l=0.13u ng=1          ; output nmos off
xpdf bpgate on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1           ; output pmos off
xpdg pgate on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1            ; up sources off

* FORCE LADDER
* About 150 ohm from vdd to vss while forcing (8 mA), so the 200 pF of C1 settles through about 50 ohm
* with a 10 ns time constant. The end segments are short by the header and footer resistance, which
* keeps the taps at 3/8, 1/2 and 5/8.
xgfa force_s loop vdd vss sg13g2_inv_4
xgfb header force_s vdd vss sg13g2_inv_8
xgfc footer header vdd vss sg13g2_inv_8
xlhead ltop header vdd vdd sg13_lv_pmos w=1200u l=0.13u ng=240  ; 2 ohm
xlfoot lbot footer vss vss sg13_lv_nmos w=400u l=0.13u ng=80    ; 2 ohm
xlr1 ltop l1 vss rppd w=40u l=2.6u b=0                          ; 18.5 ohm units
xlr2 l1 l2 vss rppd w=40u l=2.6u b=0
xlr3 l2 tap5 vss rppd w=40u l=2.4u b=0                          ; short by the header
xlr4 tap5 tap4 vss rppd w=40u l=2.6u b=0
xlr5 tap4 tap3 vss rppd w=40u l=2.6u b=0
xlr6 tap3 l6 vss rppd w=40u l=2.4u b=0                          ; short by the footer
xlr7 l6 l7 vss rppd w=40u l=2.6u b=0
xlr8 l7 lbot vss rppd w=40u l=2.6u b=0

* TAP SELECT
xgs3a sel3b f1 f0 vdd vss sg13g2_nand2b_1                       ; 01: 3/8
xgs3b sel3 sel3b vdd vss sg13g2_inv_8
xgs3c sel3bb sel3 vdd vss sg13g2_inv_8
xgs4a sel4b f0 f1 vdd vss sg13g2_nand2b_1                       ; 10: 1/2
xgs4b sel4 sel4b vdd vss sg13g2_inv_8
xgs4c sel4bb sel4 vdd vss sg13g2_inv_8
xgs5a sel5b f0 f1 vdd vss sg13g2_nand2_1                        ; 11: 5/8
xgs5b sel5 sel5b vdd vss sg13g2_inv_8
xgs5c sel5bb sel5 vdd vss sg13g2_inv_8

* FORCE SWITCHES
xf3a vc1 sel3 tap3 vss sg13_lv_nmos w=200u l=0.13u ng=40        ; 15 ohm with the pmos at mid-supply, ss
xf3b vc1 sel3bb tap3 vdd sg13_lv_pmos w=400u l=0.13u ng=80
xf3c vctrl sel3 tap3 vss sg13_lv_nmos w=8u l=0.13u ng=2         ; vctrl carries only C2
xf3d vctrl sel3bb tap3 vdd sg13_lv_pmos w=16u l=0.13u ng=4
xf4a vc1 sel4 tap4 vss sg13_lv_nmos w=200u l=0.13u ng=40
xf4b vc1 sel4bb tap4 vdd sg13_lv_pmos w=400u l=0.13u ng=80
xf4c vctrl sel4 tap4 vss sg13_lv_nmos w=8u l=0.13u ng=2
xf4d vctrl sel4bb tap4 vdd sg13_lv_pmos w=16u l=0.13u ng=4
xf5a vc1 sel5 tap5 vss sg13_lv_nmos w=200u l=0.13u ng=40
xf5b vc1 sel5bb tap5 vdd sg13_lv_pmos w=400u l=0.13u ng=80
xf5c vctrl sel5 tap5 vss sg13_lv_nmos w=8u l=0.13u ng=2
xf5d vctrl sel5bb tap5 vdd sg13_lv_pmos w=16u l=0.13u ng=4

* WIRE LOAD
cw_loop loop vss 4f          ; 20 um
cw_force force vss 10f       ; 50 um
cw_tb0 tb0 vss 4f            ; 20 um
cw_tb1 tb1 vss 4f            ; 20 um
cw_tb2 tb2 vss 4f            ; 20 um
cw_tb3 tb3 vss 4f            ; 20 um
cw_tb4 tb4 vss 4f            ; 20 um
cw_upbi upbi vss 8f          ; 40 um
cw_upi upi vss 8f            ; 40 um
cw_dnbi dnbi vss 8f          ; 40 um
cw_dni dni vss 8f            ; 40 um
cw_upa upa vss 2f            ; 10 um
cw_upfold upfold vss 1f      ; 5 um
cw_upmid upmid vss 1f        ; 5 um
cw_dnfold dnfold vss 1f      ; 5 um
cw_dnmid dnmid vss 1f        ; 5 um
cw_upd upd vss 2f            ; 10 um
cw_dna dna vss 2f            ; 10 um
cw_dnd dnd vss 2f            ; 10 um
cw_ngate iref vss 20f       ; 100 um along the source array
cw_pgate pgate vss 20f       ; 100 um along the source array
cw_ngate0 ngate0 vss 4f      ; 20 um
cw_ngate1 ngate1 vss 4f      ; 20 um
cw_ngate2 ngate2 vss 6f      ; 30 um
cw_ngate3 ngate3 vss 10f     ; 50 um
cw_ngate4 ngate4 vss 16f     ; 80 um
cw_pgate0 pgate0 vss 4f      ; 20 um
cw_pgate1 pgate1 vss 4f      ; 20 um
cw_pgate2 pgate2 vss 6f      ; 30 um
cw_pgate3 pgate3 vss 10f     ; 50 um
cw_pgate4 pgate4 vss 16f     ; 80 um
cw_dnsink dnsink vss 30f     ; 150 um, wide strap
cw_upsource upsource vss 30f ; 150 um, wide strap
cw_dump dump vss 10f         ; 50 um
cw_repup repup vss 4f        ; 20 um
cw_replica replica vss 4f    ; 20 um
cw_repdn repdn vss 4f        ; 20 um
cw_casp casp vss 6f          ; 30 um
cw_casn casn vss 6f          ; 30 um
cw_mtailn mtailn vss 2f      ; 10 um
cw_mtailp mtailp vss 2f      ; 10 um
cw_mtopa mtopa vss 2f        ; 10 um
cw_mtopb mtopb vss 2f        ; 10 um
cw_mbota mbota vss 2f        ; 10 um
cw_mbotb mbotb vss 2f        ; 10 um
cw_mmirror mmirror vss 2f    ; 10 um
cw_btailn btailn vss 2f      ; 10 um
cw_btailp btailp vss 2f      ; 10 um
cw_btopa btopa vss 2f        ; 10 um
cw_btopb btopb vss 2f        ; 10 um
cw_bbota bbota vss 2f        ; 10 um
cw_bbotb bbotb vss 2f        ; 10 um
cw_bmirror bmirror vss 2f    ; 10 um
cw_bpgate bpgate vss 4f      ; 20 um
cw_bngate bngate vss 4f      ; 20 um
cw_babp babp vss 2f          ; 10 um
cw_babn babn vss 2f          ; 10 um
cw_bstackn bstackn vss 1f    ; 5 um
cw_bstackp bstackp vss 1f    ; 5 um
cw_off off vss 2f            ; 10 um
cw_on on vss 4f              ; 20 um
cw_force_s force_s vss 4f    ; 20 um
cw_header header vss 40f     ; 200 um along the header
cw_footer footer vss 40f     ; 200 um along the footer
cw_ltop ltop vss 4f          ; 20 um
cw_lbot lbot vss 4f          ; 20 um
cw_l1 l1 vss 2f              ; 10 um
cw_l2 l2 vss 2f              ; 10 um
cw_l6 l6 vss 2f              ; 10 um
cw_l7 l7 vss 2f              ; 10 um
cw_tap3 tap3 vss 6f          ; 30 um
cw_tap4 tap4 vss 6f          ; 30 um
cw_tap5 tap5 vss 6f          ; 30 um
cw_sel3b sel3b vss 2f        ; 10 um
cw_sel4b sel4b vss 2f        ; 10 um
cw_sel5b sel5b vss 2f        ; 10 um
cw_sel3 sel3 vss 10f         ; 50 um
cw_sel4 sel4 vss 10f         ; 50 um
cw_sel5 sel5 vss 10f         ; 50 um
cw_sel3bb sel3bb vss 10f     ; 50 um
cw_sel4bb sel4bb vss 10f     ; 50 um
cw_sel5bb sel5bb vss 10f     ; 50 um
.ends cp
