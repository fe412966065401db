Direction detector: cw for each rotation sense, taps_ok for live and dead taps
* Each phase comes from 50 ohm with 30 ps edges in place of a tap buffer; cw and taps_ok each
* carry an estimated 5 fF logic input.

* SUPPLY AND ENABLE
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
voff off 0 0
vhold enh 0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0)
* three windows, en low for 0.3 ns between them
vthree en3 0 pwl(0 0 1n 0 1.05n {vdd} 2.8n {vdd} 2.85n 0 3.1n 0 3.15n {vdd} 4.8n {vdd} 4.85n 0 5.1n 0 5.15n {vdd})
* two windows, the second ending before the run does
vtwo en2 0 pwl(0 0 1n 0 1.05n {vdd} 5.2n {vdd} 5.25n 0 5.5n 0 5.55n {vdd} 7.2n {vdd} 7.25n 0)

* PHASES
.subckt phase out vdd freq=4g delay=0
vs s 0 pulse(0 {vdd} {0.5n+delay} 30p 30p {0.5/freq-30p} {1/freq})
rs s out 50
.ends

* a phase while run is high, level while it is low
.subckt gated out run level vdd freq=4g delay=0
vs s 0 pulse(0 {vdd} {0.5n+delay} 30p 30p {0.5/freq-30p} {1/freq})
bs g 0 v=v(s)*v(run)/{vdd}+v(level)*(1-v(run)/{vdd})
rs g out 50
.ends

.subckt probe p0 p1 p2 p3 en cw ok vdd
xdut p0 p2 p0 p1 p2 p3 en cw ok vdd 0 dirdet
ccw cw 0 5f
cok ok 0 5f
.ends

* tap k lags tap 0 by k lag / 2
.subckt sense en cw ok vdd freq=4g lag=62.5p
xp0 p0 vdd phase freq={freq} delay={max(0,-1.5*lag)}
xp1 p1 vdd phase freq={freq} delay={max(0,-1.5*lag)+0.5*lag}
xp2 p2 vdd phase freq={freq} delay={max(0,-1.5*lag)+lag}
xp3 p3 vdd phase freq={freq} delay={max(0,-1.5*lag)+1.5*lag}
xdut p0 p1 p2 p3 en cw ok vdd probe
.ends

* LEVELS AND RUNS
vlow low 0 0
vhigh high 0 {vdd}
vmid mid 0 sin({vdd/2} 10m 4g)
vfirst first 0 pwl(0 0 2.95n 0 3n {vdd})
vsecond second 0 pwl(0 {vdd} 2.95n {vdd} 3n 0 4.95n 0 5n {vdd})
vstop stop 0 pwl(0 {vdd} 2.4n {vdd} 2.43n 0 5n 0 5.03n {vdd})

* SENSE CASES
* lag is ph_b after ph_a: positive is the intended sense. Each cw starts at the wrong value.
* off is never enabled; hold is enabled from 1 to 2.5 ns, then must keep cw with nothing switching.
xf40 en cwf40 okf40 vdd sense freq=4g lag=62.5p
xr40 en cwr40 okr40 vdd sense freq=4g lag=-62.5p
xf44 en cwf44 okf44 vdd sense freq=4.4g lag=56.8p
xr44 en cwr44 okr44 vdd sense freq=4.4g lag=-56.8p
xoff off cwoff okoff vdd sense freq=4g lag=62.5p
xhold enh cwhold okhold vdd sense freq=4g lag=62.5p
.ic v(cwf40)=0 v(xf40.xdut.xdut.m)={vdd} v(cwr40)={vdd} v(xr40.xdut.xdut.m)=0
.ic v(cwf44)=0 v(xf44.xdut.xdut.m)={vdd} v(cwr44)={vdd} v(xr44.xdut.xdut.m)=0
.ic v(cwoff)=0 v(xoff.xdut.xdut.m)={vdd} v(cwhold)=0 v(xhold.xdut.xdut.m)={vdd}

* TAP CASES
* The four live sense cases read taps_ok too. Three windows at 3.5 GHz, below the slowest band,
* where the timer's ripple is largest: tap 0 held low, then tap 1 held high, then all four live.
xa0 a0 first low vdd gated freq=3.5g delay=0
xa1 a1 second high vdd gated freq=3.5g delay=35.7p
xa2 a2 vdd phase freq=3.5g delay=71.4p
xa3 a3 vdd phase freq=3.5g delay=107.1p
xa a0 a1 a2 a3 en3 cwa oka vdd probe
* The same at 4.4 GHz: tap 2 swinging 20 mV about mid-supply, then tap 3 held low, then all live.
xb0 b0 vdd phase freq=4.4g delay=0
xb1 b1 vdd phase freq=4.4g delay=28.4p
xb2 b2 first mid vdd gated freq=4.4g delay=56.8p
xb3 b3 second low vdd gated freq=4.4g delay=85.2p
xb b0 b1 b2 b3 en3 cwb okb vdd probe
* Tap 1 stops high from 2.4 to 5 ns inside one window: taps_ok falls and stays low once it runs.
xc0 c0 vdd phase freq=4g delay=0
xc1 c1 stop high vdd gated freq=4g delay=31.25p
xc2 c2 vdd phase freq=4g delay=62.5p
xc3 c3 vdd phase freq=4g delay=93.75p
xc c0 c1 c2 c3 en cwc okc vdd probe
* Tap 2 stops the same way in the first of two windows; the second reads it running, and
* taps_ok falls with en.
xd0 d0 vdd phase freq=4g delay=0
xd1 d1 vdd phase freq=4g delay=31.25p
xd2 d2 stop high vdd gated freq=4g delay=62.5p
xd3 d3 vdd phase freq=4g delay=93.75p
xd d0 d1 d2 d3 en2 cwd okd vdd probe

* A 5 ps step, 50 a cycle, as the other ring benches.
.option method=trap
.tran 1p 7.5n 0 5p

.control
set num_threads=1
run
meas tran vsupply find v(vdd) at=0.5n
let half = vsupply/2
meas tran f40 find v(cwf40) at=4n
meas tran r40 find v(cwr40) at=4n
meas tran f44 find v(cwf44) at=4n
meas tran r44 find v(cwr44) at=4n
meas tran off find v(cwoff) at=4n
meas tran fmin min v(cwf40) from=2n to=4n
meas tran rmax max v(cwr40) from=2n to=4n
meas tran hold find v(cwhold) at=4n
meas tran sw max v(xhold.xdut.xdut.qs) from=3n to=4n
meas tran swmin min v(xhold.xdut.xdut.qs) from=3n to=4n
meas tran swa max v(xhold.xdut.xdut.a) from=3n to=4n
meas tran swamin min v(xhold.xdut.xdut.a) from=3n to=4n
let cw_fwd_4g0 = f40 gt half
let cw_rev_4g0 = r40 gt half
let cw_fwd_4g4 = f44 gt half
let cw_rev_4g4 = r44 gt half
let cw_off = off gt half
let cw_held = hold gt half
let ripple_mv = max(vsupply - fmin, rmax)/1m
* intended sense reads 1, reverse reads 0, at 4.0 and 4.4 GHz
let senses_unit = cw_fwd_4g0 - cw_rev_4g0 + cw_fwd_4g4 - cw_rev_4g4 + 2
let stopped_swing_mv = max(sw - swmin, swa - swamin)/1m
* taps_ok reads 1 above 0.9 vdd, 0 below 0.1 vdd. Live taps read 1 from 2 ns after en rises to
* the end of the window; a dead tap reads 0 through its window.
let one = 0.9*vsupply
let zero = 0.1*vsupply
meas tran lf40 min v(okf40) from=3.05n to=7.5n
meas tran lr40 min v(okr40) from=3.05n to=7.5n
meas tran lf44 min v(okf44) from=3.05n to=7.5n
meas tran lr44 min v(okr44) from=3.05n to=7.5n
meas tran hoff max v(okoff) from=0 to=7.5n
meas tran ha0 max v(oka) from=1n to=2.8n
meas tran ha1 max v(oka) from=2.8n to=4.8n
meas tran la min v(oka) from=7.15n to=7.5n
meas tran hb2 max v(okb) from=1n to=2.8n
meas tran hb3 max v(okb) from=2.8n to=4.8n
meas tran lb min v(okb) from=7.15n to=7.5n
meas tran rise40 when v(okf40)=half rise=1
meas tran rise35 when v(oka)=half rise=1
meas tran lc min v(okc) from=2.3n to=2.4n
meas tran fallc when v(okc)=half fall=1
meas tran hc max v(okc) from=fallc+0.1n to=7.5n
meas tran ld1 min v(okd) from=2.3n to=2.4n
meas tran hd1 max v(okd) from=5n to=5.55n
meas tran ld2 min v(okd) from=7.05n to=7.2n
meas tran falld when v(okd)=half fall=2
meas tran hd2 max v(okd) from=falld+0.1n to=7.5n
let taps_live_fwd_4g0 = lf40 gt one
let taps_live_rev_4g0 = lr40 gt one
let taps_live_fwd_4g4 = lf44 gt one
let taps_live_rev_4g4 = lr44 gt one
let taps_live_3g5 = la gt one
let taps_live_4g4 = lb gt one
let taps_dead0_low = ha0 lt zero
let taps_dead1_high = ha1 lt zero
let taps_dead2_mid = hb2 lt zero
let taps_dead3_low = hb3 lt zero
let taps_off = hoff lt zero
let stop_ns = (fallc - 2.4n)/1n
* a stop reads 1 before, falls within one reference cycle and stays low after tap 1 runs again
let taps_stopped = (lc gt one) * (stop_ns lt 8) * (hc lt zero)
* the fault is forgotten in the next window, and taps_ok falls within 0.2 ns of en's midpoint
let clear_ns = (falld - 7.225n)/1n
let taps_cleared = (ld1 gt one) * (hd1 lt zero) * (ld2 gt one) * (clear_ns lt 0.2) * (hd2 lt zero)
let rise_ns = max(rise40 - 1.05n, rise35 - 5.15n)/1n
let live = taps_live_fwd_4g0 + taps_live_rev_4g0 + taps_live_fwd_4g4 + taps_live_rev_4g4
let live = live + taps_live_3g5 + taps_live_4g4
let dead = taps_dead0_low + taps_dead1_high + taps_dead2_mid + taps_dead3_low + taps_off
let taps_unit = live + dead + taps_stopped + taps_cleared
echo "senses_unit = $&senses_unit"
echo "cw_fwd_4g0 = $&cw_fwd_4g0"
echo "cw_rev_4g0 = $&cw_rev_4g0"
echo "cw_fwd_4g4 = $&cw_fwd_4g4"
echo "cw_rev_4g4 = $&cw_rev_4g4"
echo "cw_off = $&cw_off"
echo "cw_held = $&cw_held"
echo "cw_ripple_mv = $&ripple_mv"
echo "stopped_swing_mv = $&stopped_swing_mv"
echo "taps_unit = $&taps_unit"
echo "taps_live_fwd_4g0 = $&taps_live_fwd_4g0"
echo "taps_live_rev_4g0 = $&taps_live_rev_4g0"
echo "taps_live_fwd_4g4 = $&taps_live_fwd_4g4"
echo "taps_live_rev_4g4 = $&taps_live_rev_4g4"
echo "taps_live_3g5 = $&taps_live_3g5"
echo "taps_live_4g4 = $&taps_live_4g4"
echo "taps_dead0_low = $&taps_dead0_low"
echo "taps_dead1_high = $&taps_dead1_high"
echo "taps_dead2_mid = $&taps_dead2_mid"
echo "taps_dead3_low = $&taps_dead3_low"
echo "taps_off = $&taps_off"
echo "taps_stopped = $&taps_stopped"
echo "taps_cleared = $&taps_cleared"
echo "taps_rise_ns = $&rise_ns"
echo "taps_stop_ns = $&stop_ns"
echo "taps_clear_ns = $&clear_ns"
.endc
.end
