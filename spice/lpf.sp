.subckt lpf vctrl vc1 vss

* R
* Two units of the bias block's reference resistor, so Icp*R tracks.
xr1 vctrl rmid vss rppd w=2u l=7.4u b=0     ; 1 kohm unit, 2 um wide for 4 mA peaks
xr2 rmid vc1 vss rppd w=2u l=7.4u b=0       ; 1 kohm unit

* C1
* 100 pF as 16 plates of 64.5 um square.
xc1 vc1 vss cap_cmim w=64.5u l=64.5u m=16   ; 6.2 pF each, under 70 um a side

* WIRE LOAD
cw_rmid rmid vss 2f     ; 10 um
.ends lpf
