.subckt rtwo_cell a b vctrl b0 b1 b2 b3 hold vdd vss
* PAIR
xna b a vss vss sg13_lv_nmos w=12u l=0.13u ng=8     ; gain well above line loss, C within budget
xpa b a vdd vdd sg13_lv_pmos w=30u l=0.13u ng=16    ; 2.5x nmos, trip point near mid-supply
xnb a b vss vss sg13_lv_nmos w=12u l=0.13u ng=8     ; as xna
xpb a b vdd vdd sg13_lv_pmos w=30u l=0.13u ng=16    ; as xpa
* HOLD
xnh a hold b vss sg13_lv_nmos w=48u l=0.13u ng=16   ; 3x the pair's gain at mid-supply, quiet within 8 ns
* PADDING
xpada a vss cap_cmim w=11.4u l=11.4u                ; 195 fF, Z0 near 24 ohm; band 7 holds 4.0 GHz mid-window with the drawn wiring
xpadb b vss cap_cmim w=11.4u l=11.4u                ; as xpada
* BANK
xca0 a ka0 cap_cmim w=3.45u l=3.45u                 ; 18 fF, one step of 43 MHz over 16 cells
xsa0 ka0 b0 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=2 ; Q about 15 at 4 GHz
xca1 a ka1 cap_cmim w=4.85u l=4.85u                 ; 2x bit 0
xsa1 ka1 b1 vss vss sg13_lv_nmos w=11u l=0.13u ng=4 ; 2x bit 0
xca2 a ka2 cap_cmim w=6.85u l=6.85u                 ; 4x bit 0
xsa2 ka2 b2 vss vss sg13_lv_nmos w=22u l=0.13u ng=8 ; 4x bit 0
xca3 a ka3 cap_cmim w=9.7u l=9.7u                   ; 8x bit 0
xsa3 ka3 b3 vss vss sg13_lv_nmos w=44u l=0.13u ng=16 ; 8x bit 0
xcb0 b kb0 cap_cmim w=3.45u l=3.45u                 ; as xca0
xsb0 kb0 b0 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=2 ; as xsa0
xcb1 b kb1 cap_cmim w=4.85u l=4.85u                 ; as xca1
xsb1 kb1 b1 vss vss sg13_lv_nmos w=11u l=0.13u ng=4 ; as xsa1
xcb2 b kb2 cap_cmim w=6.85u l=6.85u                 ; as xca2
xsb2 kb2 b2 vss vss sg13_lv_nmos w=22u l=0.13u ng=8 ; as xsa2
xcb3 b kb3 cap_cmim w=9.7u l=9.7u                   ; as xca3
xsb3 kb3 b3 vss vss sg13_lv_nmos w=44u l=0.13u ng=16 ; as xsa3
* VARACTOR BIAS
xrd2 vdd t1 vss rppd w=0.5u l=15.1u b=0               ; 8k, t1 at 0.80 vdd
xrd1 t1 t0 vss rppd w=0.5u l=25.3u b=0                ; 13.3k, t0 at 0.47 vdd
xrd0 t0 vss vss rppd w=0.5u l=35.7u b=0               ; 18.7k, 30 uA in the divider
* VARACTORS
* l=0.3u keeps the RF model's channel delay small at 4 GHz and its transient unstiff
xcva0 a ga0 cap_cmim w=11.3u l=11.3u                ; 190 fF, gate swing about 0.4 V
xrva0 ga0 t0 vss rppd w=0.5u l=19u b=0               ; 10k, 1 ns bias settling
xva0 vctrl ga0 vctrl vss sg13_lv_nmos w=43u l=0.3u ng=8 rfmode=1 ; low group, largest: each group's gain tails off upwards
xcva1 a ga1 cap_cmim w=4.3u l=4.3u                  ; 28 fF, as xcva0
xrva1 ga1 t1 vss rppd w=0.5u l=19u b=0               ; as xrva0
xva1 vctrl ga1 vctrl vss sg13_lv_nmos w=6.2u l=0.3u ng=2 rfmode=1 ; middle group, fills the dip between the others
xcva2 a ga2 cap_cmim w=8.7u l=8.7u                  ; 115 fF, as xcva0
xrva2 ga2 vdd vss rppd w=0.5u l=19u b=0              ; as xrva0, biased at vdd
xva2 vctrl ga2 vctrl vss sg13_lv_nmos w=25u l=0.3u ng=4 rfmode=1 ; high group, gain above mid-window
xcvb0 b gb0 cap_cmim w=11.3u l=11.3u                ; as xcva0
xrvb0 gb0 t0 vss rppd w=0.5u l=19u b=0               ; as xrva0
xvb0 vctrl gb0 vctrl vss sg13_lv_nmos w=43u l=0.3u ng=8 rfmode=1 ; as xva0
xcvb1 b gb1 cap_cmim w=4.3u l=4.3u                  ; as xcva1
xrvb1 gb1 t1 vss rppd w=0.5u l=19u b=0               ; as xrva0
xvb1 vctrl gb1 vctrl vss sg13_lv_nmos w=6.2u l=0.3u ng=2 rfmode=1 ; as xva1
xcvb2 b gb2 cap_cmim w=8.7u l=8.7u                  ; as xcva2
xrvb2 gb2 vdd vss rppd w=0.5u l=19u b=0              ; as xrva0
xvb2 vctrl gb2 vctrl vss sg13_lv_nmos w=25u l=0.3u ng=4 rfmode=1 ; as xva2
.ends rtwo_cell
