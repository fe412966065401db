.subckt lpf vctrl vc1 vss

* R
* Three units of the bias block's reference resistor, so Icp*R tracks.
xr1 vctrl r1 vss rppd w=4u l=7.45u b=0    ; 500 ohm unit, 4 um wide for 4 mA peaks
xr2 r1 r2 vss rppd w=4u l=7.45u b=0       ; 500 ohm unit
xr3 r2 vc1 vss rppd w=4u l=7.45u b=0      ; 500 ohm unit

* C1
* 200 pF as 32 plates of 64.5 um square, about 0.13 mm2.
xc1 vc1 vss cap_cmim w=64.5u l=64.5u m=32   ; 6.25 pF each, under 70 um a side

* WIRE LOAD
cw_r1 r1 vss 2f     ; 10 um
cw_r2 r2 vss 2f     ; 10 um
.ends lpf
