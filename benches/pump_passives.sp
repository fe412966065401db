filter R and C1 at the corner
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* R from the dc current with C1 shorted; C1 from its admittance at 1 MHz with R bypassed.
vr vctrl 0 dc 0.1
vshort vc1 0 dc 0
xlpf vctrl vc1 0 lpf
vc vc 0 dc 0.6 ac 1
xlpfc vc vc 0 lpf

.control
set num_threads=1
op
let filter_r = -0.1/i(vr)
echo "FIGURE filter_r $&filter_r"
ac lin 1 1meg 1meg
let filter_c1 = imag(-i(vc))/(2*pi*1e6)
echo "FIGURE filter_c1 $&filter_c1"
.endc
.end
