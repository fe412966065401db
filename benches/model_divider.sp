model bench: divider latency
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/divider.sp

* SUPPLY AND CONTROLS
* Cleared until 3 ns, released at 5 ns as by a reference edge.
vdd vdd 0 {vdd}
vclr clr_source 0 pwl(0 {vdd} 2.95n {vdd} 3.05n 0)
rclr clr_source clr 50
vrun run_source 0 pwl(0 0 4.95n 0 5.05n {vdd})
rrun run_source run 50

* INPUT
* A 50 ohm source and a tap buffer, as the ring drives the divider.
vin in_source 0 pulse(0 {vdd} 0.2n 100p 100p @HIGH@ @PERIOD@)
rin in_source in 50
xbuf in p0 vdd 0 tap_buf
cp0 p0 0 20f  ; detector and spine buffer inputs beside the divider, as the loop

* DIVIDER AND LOADS
xdiv p0 run clr fb q0 q1 q2 q3 q4 vdd 0 divider
cq0 q0 0 5f  ; logic input, estimated
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cfb fb 0 25f  ; PFD input and 100 um, as the loop

.option method=trap
.tran 2p 24n 0 5p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(p0) v(xdiv.c0) v(fb) v(run)
.endc
.end
