Direction detector's sampler: cw against ph_b's edge near either edge of ph_a
* Phases come from 50 ohm with 30 ps edges, as in the dirdet bench; cw and taps_ok each carry an
* estimated 5 fF logic input. Each detector is wired as in the loop (tap 0's activity on p4).
.param period=250p edge=30p start=0.5n span=45p step=3p warm=3 centre=0

* SUPPLY AND ENABLE
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 0.4n 0 0.45n {vdd})

* RING PHASES
vp0 s0 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vp1 s1 0 pulse(0 {vdd} {start+period/8} {edge} {edge} {period/2-edge} {period})
vp3 s3 0 pulse(0 {vdd} {start+3*period/8} {edge} {edge} {period/2-edge} {period})
vp4 s4 0 pulse(0 {vdd} {start+period/2} {edge} {edge} {period/2-edge} {period})
rp0 s0 p0 50
rp1 s1 p1 50
rp3 s3 p3 50
rp4 s4 p4 50

* SWEPT CLOCKS
* ph_b's lag behind its edge of p0 steps by 3 ps a cycle from +45 to -45 ps and back up, so that
* a reading that depends on the last one shows. The lag steps while the clock is low. centre moves
* the falling edge's sweep; since the sampler reads dab (attempt 3) both apertures lie on the edge.
.func cycle(t) {floor((t - start + 48p)/period) - warm}
.func lag(m) {m < 0 ? span : (m <= 2*span/step ? span - step*m : min(span, -span + step*(m - 2*span/step - 1)))}
.func phase(t) {t - start - lag(cycle(t)) - period*floor((t - start - lag(cycle(t)))/period)}
.func wave(u) {min(1, max(0, min(u/edge, (period/2 + edge - u)/edge)))}
* near p0's rising edge
brise_lag lag_rise 0 v=lag(cycle(time))/1p
brise srise 0 v={vdd}*wave(phase(time))
rrise srise clk_rise 50
* near p0's falling edge
bfall_lag lag_fall 0 v=(centre + lag(cycle(time - period/2 - centre)))/1p
bfall sfall 0 v={vdd}*wave(phase(time - period/2 - centre))
rfall sfall clk_fall 50

* DETECTORS
xrise p0 clk_rise p4 p1 clk_rise p3 en cw_rise ok_rise vdd 0 dirdet
xfall p0 clk_fall p4 p1 clk_fall p3 en cw_fall ok_fall vdd 0 dirdet
ccw_rise cw_rise 0 5f
cok_rise ok_rise 0 5f
ccw_fall cw_fall 0 5f
cok_fall ok_fall 0 5f

* A 5 ps step, 50 a cycle, as the other ring benches.
.option method=trap
.tran 1p 17.25n 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata sampler.txt v(p0) v(clk_rise) v(cw_rise) v(lag_rise) v(clk_fall) v(cw_fall) v(lag_fall)
.endc
.end
