pump up and down currents at the lock voltage
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/pump_core.sp
.param code=16 level=0.6

* PUMP
vdd vdd 0 {vdd}
vf0 f0_source 0 0
rf0 f0_source f0 50
vf1 f1_source 0 0
rf1 f1_source f1 50
xside ref fb pfd_en f0 f1 vctrl vc1 vdd pump_side code={code}

* UP, THEN DOWN
* ref rises once and up stays high; pfd_en low clears it, then fb rises once and down stays high.
vref ref_source 0 pwl(0 0 8n 0 8.1n {vdd})
rref ref_source ref 50
vfb fb_source 0 pwl(0 0 170n 0 170.1n {vdd})
rfb fb_source fb 50
vpfd_en pfd_en_source 0 pwl(0 0 3n 0 3.1n {vdd} 150n {vdd} 150.1n 0 160n 0 160.1n {vdd})
rpfd_en pfd_en_source pfd_en 50

* VCTRL HELD
vvctrl vctrl 0 {level}
vvc1 vc1 0 {level}

.option method=trap
.control
set num_threads=1
tran 20p 310n 0 200p
meas tran up avg i(vvctrl) from=100n to=145n
meas tran dn avg i(vvctrl) from=260n to=305n
meas tran idle avg i(vvc1) from=100n to=145n
echo "FIGURE up $&up"
echo "FIGURE dn $&dn"
echo "FIGURE idle $&idle"
.endc
.end
