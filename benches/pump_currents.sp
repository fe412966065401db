pump currents at trim codes 16, 0 and 31
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/pump_core.sp
.param code=16
.param l0=0.3 l1=0.6 l2={vdd-0.3} l3=0.45 l4=0.75

* PUMP
vdd vdd 0 {vdd}
vf0 f0_source 0 0
rf0 f0_source f0 50
vf1 f1_source 0 0
rf1 f1_source f1 50
xside ref fb pfd_en f0 f1 vctrl vc1 vdd pump_side code={code}

* PFD HOLDS UP, THEN DOWN
* ref rises once and up stays high. pfd_en low clears it, then fb rises once and down stays high.
* pfd_en starts low, so the flip-flops leave the operating point cleared.
vref ref_source 0 pwl(0 0 8n 0 8.1n {vdd})
rref ref_source ref 50
vfb fb_source 0 pwl(0 0 790n 0 790.1n {vdd})
rfb fb_source fb 50
vpfd_en pfd_en_source 0 pwl(0 0 3n 0 3.1n {vdd} 770n {vdd} 770.1n 0 780n 0 780.1n {vdd})
rpfd_en pfd_en_source pfd_en 50

* VCTRL LEVELS
* The sources stand in for the filter: vctrl is held at each level and vc1 follows it, so the
* current into vctrl is the pump's alone.
vvctrl vctrl 0 pwl(0 {l0} 20n {l0} 25n {l0} 170n {l0} 175n {l1} 320n {l1} 325n {l2} 470n {l2} 475n {l3}
+ 620n {l3} 625n {l4} 800n {l4} 805n {l0} 950n {l0} 955n {l1} 1100n {l1} 1105n {l2} 1250n {l2} 1255n {l3}
+ 1400n {l3} 1405n {l4})
vvc1 vc1 0 pwl(0 {l0} 20n {l0} 25n {l0} 170n {l0} 175n {l1} 320n {l1} 325n {l2} 470n {l2} 475n {l3}
+ 620n {l3} 625n {l4} 800n {l4} 805n {l0} 950n {l0} 955n {l1} 1100n {l1} 1105n {l2} 1250n {l2} 1255n {l3}
+ 1400n {l3} 1405n {l4})

.option method=trap
.control
set num_threads=1
* CODE 16
tran 20p 1550n 0 200p
meas tran up0_c16 avg i(vvctrl) from=120n to=165n
meas tran leak_up0_c16 avg i(vvc1) from=120n to=165n
meas tran up1_c16 avg i(vvctrl) from=270n to=315n
meas tran leak_up1_c16 avg i(vvc1) from=270n to=315n
meas tran up2_c16 avg i(vvctrl) from=420n to=465n
meas tran leak_up2_c16 avg i(vvc1) from=420n to=465n
meas tran up3_c16 avg i(vvctrl) from=570n to=615n
meas tran leak_up3_c16 avg i(vvc1) from=570n to=615n
meas tran up4_c16 avg i(vvctrl) from=720n to=765n
meas tran leak_up4_c16 avg i(vvc1) from=720n to=765n
meas tran dn0_c16 avg i(vvctrl) from=900n to=945n
meas tran leak_dn0_c16 avg i(vvc1) from=900n to=945n
meas tran dn1_c16 avg i(vvctrl) from=1050n to=1095n
meas tran leak_dn1_c16 avg i(vvc1) from=1050n to=1095n
meas tran dn2_c16 avg i(vvctrl) from=1200n to=1245n
meas tran leak_dn2_c16 avg i(vvc1) from=1200n to=1245n
meas tran dn3_c16 avg i(vvctrl) from=1350n to=1395n
meas tran leak_dn3_c16 avg i(vvc1) from=1350n to=1395n
meas tran dn4_c16 avg i(vvctrl) from=1500n to=1545n
meas tran leak_dn4_c16 avg i(vvc1) from=1500n to=1545n
meas tran iref_c16 avg i(v.xside.viref) from=120n to=165n
echo "FIGURE up0_c16 $&up0_c16"
echo "FIGURE up1_c16 $&up1_c16"
echo "FIGURE up2_c16 $&up2_c16"
echo "FIGURE up3_c16 $&up3_c16"
echo "FIGURE up4_c16 $&up4_c16"
echo "FIGURE dn0_c16 $&dn0_c16"
echo "FIGURE dn1_c16 $&dn1_c16"
echo "FIGURE dn2_c16 $&dn2_c16"
echo "FIGURE dn3_c16 $&dn3_c16"
echo "FIGURE dn4_c16 $&dn4_c16"
echo "FIGURE leak_up0_c16 $&leak_up0_c16"
echo "FIGURE leak_up1_c16 $&leak_up1_c16"
echo "FIGURE leak_up2_c16 $&leak_up2_c16"
echo "FIGURE leak_up3_c16 $&leak_up3_c16"
echo "FIGURE leak_up4_c16 $&leak_up4_c16"
echo "FIGURE leak_dn0_c16 $&leak_dn0_c16"
echo "FIGURE leak_dn1_c16 $&leak_dn1_c16"
echo "FIGURE leak_dn2_c16 $&leak_dn2_c16"
echo "FIGURE leak_dn3_c16 $&leak_dn3_c16"
echo "FIGURE leak_dn4_c16 $&leak_dn4_c16"
echo "FIGURE iref_c16 $&iref_c16"
alterparam code=0
reset
* CODE 0
tran 20p 1550n 0 200p
meas tran up0_c0 avg i(vvctrl) from=120n to=165n
meas tran leak_up0_c0 avg i(vvc1) from=120n to=165n
meas tran up1_c0 avg i(vvctrl) from=270n to=315n
meas tran leak_up1_c0 avg i(vvc1) from=270n to=315n
meas tran up2_c0 avg i(vvctrl) from=420n to=465n
meas tran leak_up2_c0 avg i(vvc1) from=420n to=465n
meas tran up3_c0 avg i(vvctrl) from=570n to=615n
meas tran leak_up3_c0 avg i(vvc1) from=570n to=615n
meas tran up4_c0 avg i(vvctrl) from=720n to=765n
meas tran leak_up4_c0 avg i(vvc1) from=720n to=765n
meas tran dn0_c0 avg i(vvctrl) from=900n to=945n
meas tran leak_dn0_c0 avg i(vvc1) from=900n to=945n
meas tran dn1_c0 avg i(vvctrl) from=1050n to=1095n
meas tran leak_dn1_c0 avg i(vvc1) from=1050n to=1095n
meas tran dn2_c0 avg i(vvctrl) from=1200n to=1245n
meas tran leak_dn2_c0 avg i(vvc1) from=1200n to=1245n
meas tran dn3_c0 avg i(vvctrl) from=1350n to=1395n
meas tran leak_dn3_c0 avg i(vvc1) from=1350n to=1395n
meas tran dn4_c0 avg i(vvctrl) from=1500n to=1545n
meas tran leak_dn4_c0 avg i(vvc1) from=1500n to=1545n
meas tran iref_c0 avg i(v.xside.viref) from=120n to=165n
echo "FIGURE up0_c0 $&up0_c0"
echo "FIGURE up1_c0 $&up1_c0"
echo "FIGURE up2_c0 $&up2_c0"
echo "FIGURE up3_c0 $&up3_c0"
echo "FIGURE up4_c0 $&up4_c0"
echo "FIGURE dn0_c0 $&dn0_c0"
echo "FIGURE dn1_c0 $&dn1_c0"
echo "FIGURE dn2_c0 $&dn2_c0"
echo "FIGURE dn3_c0 $&dn3_c0"
echo "FIGURE dn4_c0 $&dn4_c0"
echo "FIGURE leak_up0_c0 $&leak_up0_c0"
echo "FIGURE leak_up1_c0 $&leak_up1_c0"
echo "FIGURE leak_up2_c0 $&leak_up2_c0"
echo "FIGURE leak_up3_c0 $&leak_up3_c0"
echo "FIGURE leak_up4_c0 $&leak_up4_c0"
echo "FIGURE leak_dn0_c0 $&leak_dn0_c0"
echo "FIGURE leak_dn1_c0 $&leak_dn1_c0"
echo "FIGURE leak_dn2_c0 $&leak_dn2_c0"
echo "FIGURE leak_dn3_c0 $&leak_dn3_c0"
echo "FIGURE leak_dn4_c0 $&leak_dn4_c0"
echo "FIGURE iref_c0 $&iref_c0"
alterparam code=31
reset
* CODE 31
tran 20p 1550n 0 200p
meas tran up0_c31 avg i(vvctrl) from=120n to=165n
meas tran leak_up0_c31 avg i(vvc1) from=120n to=165n
meas tran up1_c31 avg i(vvctrl) from=270n to=315n
meas tran leak_up1_c31 avg i(vvc1) from=270n to=315n
meas tran up2_c31 avg i(vvctrl) from=420n to=465n
meas tran leak_up2_c31 avg i(vvc1) from=420n to=465n
meas tran up3_c31 avg i(vvctrl) from=570n to=615n
meas tran leak_up3_c31 avg i(vvc1) from=570n to=615n
meas tran up4_c31 avg i(vvctrl) from=720n to=765n
meas tran leak_up4_c31 avg i(vvc1) from=720n to=765n
meas tran dn0_c31 avg i(vvctrl) from=900n to=945n
meas tran leak_dn0_c31 avg i(vvc1) from=900n to=945n
meas tran dn1_c31 avg i(vvctrl) from=1050n to=1095n
meas tran leak_dn1_c31 avg i(vvc1) from=1050n to=1095n
meas tran dn2_c31 avg i(vvctrl) from=1200n to=1245n
meas tran leak_dn2_c31 avg i(vvc1) from=1200n to=1245n
meas tran dn3_c31 avg i(vvctrl) from=1350n to=1395n
meas tran leak_dn3_c31 avg i(vvc1) from=1350n to=1395n
meas tran dn4_c31 avg i(vvctrl) from=1500n to=1545n
meas tran leak_dn4_c31 avg i(vvc1) from=1500n to=1545n
meas tran iref_c31 avg i(v.xside.viref) from=120n to=165n
echo "FIGURE up0_c31 $&up0_c31"
echo "FIGURE up1_c31 $&up1_c31"
echo "FIGURE up2_c31 $&up2_c31"
echo "FIGURE up3_c31 $&up3_c31"
echo "FIGURE up4_c31 $&up4_c31"
echo "FIGURE dn0_c31 $&dn0_c31"
echo "FIGURE dn1_c31 $&dn1_c31"
echo "FIGURE dn2_c31 $&dn2_c31"
echo "FIGURE dn3_c31 $&dn3_c31"
echo "FIGURE dn4_c31 $&dn4_c31"
echo "FIGURE leak_up0_c31 $&leak_up0_c31"
echo "FIGURE leak_up1_c31 $&leak_up1_c31"
echo "FIGURE leak_up2_c31 $&leak_up2_c31"
echo "FIGURE leak_up3_c31 $&leak_up3_c31"
echo "FIGURE leak_up4_c31 $&leak_up4_c31"
echo "FIGURE leak_dn0_c31 $&leak_dn0_c31"
echo "FIGURE leak_dn1_c31 $&leak_dn1_c31"
echo "FIGURE leak_dn2_c31 $&leak_dn2_c31"
echo "FIGURE leak_dn3_c31 $&leak_dn3_c31"
echo "FIGURE leak_dn4_c31 $&leak_dn4_c31"
echo "FIGURE iref_c31 $&iref_c31"
.endc
.end
