* rtwo_cell, extracted by hand in Magic's form for the merge's tests
.subckt rtwo_cell a b vctrl hold vdd vss
X0 vctrl ga0 vctrl vss sg13_lv_nmos ad=1.02125p pd=5.755u as=75.16579p ps=0.58728m w=5.375u l=0.3u pre_layout=0 rfmode=1
X1 vctrl ga0 vctrl vss sg13_lv_nmos ad=1.02125p pd=5.755u as=0 ps=0 w=5.375u l=0.3u pre_layout=0 rfmode=1
X2 vctrl ga0 vctrl vss sg13_lv_nmos ad=1.02125p pd=5.755u as=0 ps=0 w=5.375u l=0.3u
+ pre_layout=0 rfmode=1
X3 vctrl ga0 vctrl vss sg13_lv_nmos ad=2.125p pd=13.18u as=0 ps=0 w=5.375u l=0.3u pre_layout=0 rfmode=1
X4 vss a b vss sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X5 b a vss vss sg13_lv_nmos ad=0.285p pd=1.88u as=0.285p ps=1.88u w=1.5u l=0.13u pre_layout=0
X6 vss a b vss sg13_lv_nmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.13u pre_layout=0
X7 a b vdd vdd sg13_lv_pmos ad=0.35625p pd=2.255u as=0.6375p ps=4.43u w=1.875u l=0.13u pre_layout=0
X8 vdd b a vdd sg13_lv_pmos ad=0.6375p pd=4.43u as=0.35625p ps=2.255u w=1.875u l=0.13u pre_layout=0
X9 a hold b vss sg13_lv_nmos ng=16 ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X10 a vss cap_cmim l=11.4u w=11.4u
Cw0 a b 1.21569e-14
.ends
