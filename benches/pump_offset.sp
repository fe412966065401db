pump static phase error
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/pump_core.sp
.param fb_delay=-30p
.param code=16 level=0.6

* PUMP AT THE TRIM, LOOP MODE
vdd vdd 0 {vdd}
vf0 f0_source 0 0
rf0 f0_source f0 50
vf1 f1_source 0 0
rf1 f1_source f1 50
xside ref fb pfd_en f0 f1 vctrl vc1 vdd pump_side code={code}

* REF AND FB AT 125 MHZ
vref ref_source 0 pulse(0 {vdd} 1.95n 100p 100p 3.9n 8n)
rref ref_source ref 50
vfb fb_source 0 pulse(0 {vdd} {1.95n+fb_delay} 100p 100p 3.9n 8n)
rfb fb_source fb 100           ; divider output
vpfd_en pfd_en_source 0 pwl(0 0 1n 0 1.1n {vdd})
rpfd_en pfd_en_source pfd_en 50

* FILTER HELD AT THE LOCK VOLTAGE
* The mean current into vctrl and vc1 is the net charge per cycle; it is zero at the static error.
vvctrl vctrl 0 {level}
vvc1 vc1 0 {level}

.option method=trap
.control
set num_threads=1
tran 5p 120n 0 50p
meas tran net_0 avg i(vvctrl) from=40n to=120n
meas tran leak_0 avg i(vvc1) from=40n to=120n
echo "FIGURE net_0 $&net_0"
echo "FIGURE leak_0 $&leak_0"
alterparam fb_delay=30p
reset
tran 5p 120n 0 50p
meas tran net_1 avg i(vvctrl) from=40n to=120n
meas tran leak_1 avg i(vvc1) from=40n to=120n
echo "FIGURE net_1 $&net_1"
echo "FIGURE leak_1 $&leak_1"
.endc
.end
