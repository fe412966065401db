pump force settling
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/pump_core.sp

* PUMP AT CODE 16, PFD OFF
vdd vdd 0 {vdd}
vref ref_source 0 0
rref ref_source ref 50
vfb fb_source 0 0
rfb fb_source fb 50
vpfd_en pfd_en_source 0 0
rpfd_en pfd_en_source pfd_en 50
xside ref fb pfd_en f0 f1 vctrl vc1 vdd pump_side code=16

* FORCE STEPS
* f1 f0: 01 (3/8), 11 at 400 ns (5/8), 01 at 800 ns, 10 at 1200 ns (1/2), 00 (loop) at 1400 ns.
vf1 f1_source 0 pwl(0 0 400n 0 400.1n {vdd} 800n {vdd} 800.1n 0 1200n 0 1200.1n {vdd} 1400n {vdd} 1400.1n 0)
rf1 f1_source f1 50
vf0 f0_source 0 pwl(0 {vdd} 1200n {vdd} 1200.1n 0)
rf0 f0_source f0 50

* FILTER AND RING LOAD
xlpf vctrl vc1 0 lpf
xcring vctrl 0 cap_cmim w=63u l=63u    ; 6.0 pF stands in for the ring's measured C2

.option method=trap
.control
set num_threads=1
tran 50p 1600n 0 500p
* The gain count starts 76 ns after a force step.
meas tran early_1 find v(vctrl) at=476.05n
meas tran early_2 find v(vctrl) at=876.05n
meas tran early_3 find v(vctrl) at=1276.05n
meas tran early_c1_1 find v(vc1) at=476.05n
meas tran early_c1_2 find v(vc1) at=876.05n
meas tran early_c1_3 find v(vc1) at=1276.05n
meas tran late_1 find v(vctrl) at=790n
meas tran late_2 find v(vctrl) at=1190n
meas tran late_3 find v(vctrl) at=1390n
meas tran late_c1_1 find v(vc1) at=790n
meas tran late_c1_2 find v(vc1) at=1190n
meas tran late_c1_3 find v(vc1) at=1390n
meas tran supply_forced avg i(vdd) from=300n to=390n
meas tran supply_loop avg i(vdd) from=1500n to=1590n
meas tran iref avg i(v.xside.viref) from=1500n to=1590n
echo "FIGURE early_1 $&early_1"
echo "FIGURE early_2 $&early_2"
echo "FIGURE early_3 $&early_3"
echo "FIGURE early_c1_1 $&early_c1_1"
echo "FIGURE early_c1_2 $&early_c1_2"
echo "FIGURE early_c1_3 $&early_c1_3"
echo "FIGURE late_1 $&late_1"
echo "FIGURE late_2 $&late_2"
echo "FIGURE late_3 $&late_3"
echo "FIGURE late_c1_1 $&late_c1_1"
echo "FIGURE late_c1_2 $&late_c1_2"
echo "FIGURE late_c1_3 $&late_c1_3"
echo "FIGURE supply_forced $&supply_forced"
echo "FIGURE supply_loop $&supply_loop"
echo "FIGURE iref $&iref"
.endc
.end
