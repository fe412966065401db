model bench: noise of one ring cell at points of its cycle
.include @HEADER@
.include @NETLIST@

* CELL
* a and b are held at the cycle's voltages; the noise current into a flows through vprobe, and
* hprobe turns it into a voltage for the noise analysis (1 V per A).
vdd vdd 0 dc {vdd} ac 1
vvctrl vctrl 0 @VCTRL@
vb0 b0 0 @B0@
vb1 b1 0 @B1@
vb2 b2 0 @B2@
vb3 b3 0 @B3@
vhold hold 0 0
va a_source 0 0.6
vprobe a_source a 0
vb b 0 0.6
hprobe probe 0 vprobe 1
xcell a b vctrl b0 b1 b2 b3 hold vdd 0 rtwo_cell

* KLU breaks the noise analysis: the default solver stays.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@POINTS@
.endc
.end
