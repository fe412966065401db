model bench: filter R, C1 and the noise of R
.include @HEADER@
.include @NETLIST@

* R FROM A DC CURRENT
vr_top r_top 0 @R_TOP@
vr_bottom r_bottom 0 @R_BOTTOM@
xlpf_r r_top r_bottom 0 lpf

* C1 FROM AN AC CURRENT
* vctrl of this copy is left open, so the source at vc1 drives C1 alone.
vc_drive c_drive 0 dc @HALF@ ac 1
xlpf_c c_open c_drive 0 lpf

* NOISE OF R
* Both ends held: R's noise current flows through vprobe, 1 V per A at probe.
vn_top n_top 0 dc @HALF@ ac 1
vn_bottom n_source 0 @HALF@
vprobe n_source n_bottom 0
hprobe probe 0 vprobe 1
xlpf_n n_top n_bottom 0 lpf

.control
set num_threads=1
op
let r_measured = (@R_TOP@ - @R_BOTTOM@)/abs(i(vr_top))
echo "FIGURE r_ohm $&r_measured"
ac lin 1 1meg 1meg
let c1_measured = abs(imag(i(vc_drive)))/(2*pi*1e6)
echo "FIGURE c1_f $&c1_measured"
noise v(probe) vn_top dec 10 1k 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata @DATA@ onoise_spectrum
.endc
.end
