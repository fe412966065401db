Direction detector: cw for each rotation sense
* Each phase comes from 50 ohm with 30 ps edges in place of a tap buffer, and cw
* carries an estimated 5 fF logic input.

* SUPPLY AND ENABLE
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.05n {vdd})
voff off 0 0
vhold enh 0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0)

* PHASES
.subckt phase out vdd freq=4g delay=0
vs s 0 pulse(0 {vdd} {0.5n+delay} 30p 30p {0.5/freq-30p} {1/freq})
rs s out 50
.ends

.subckt sense en cw vdd freq=4g lag=62.5p
xa pha vdd phase freq={freq} delay={max(0,-lag)}
xb phb vdd phase freq={freq} delay={max(0,lag)}
xdut pha phb en cw vdd 0 dirdet
ccw cw 0 5f
.ends

* CASES
* lag is ph_b after ph_a: positive is the intended sense. Each cw starts at the wrong value.
* off is never enabled; hold is enabled from 1 to 2.5 ns, then must keep cw with nothing switching.
xf40 en cwf40 vdd sense freq=4g lag=62.5p
xr40 en cwr40 vdd sense freq=4g lag=-62.5p
xf44 en cwf44 vdd sense freq=4.4g lag=56.8p
xr44 en cwr44 vdd sense freq=4.4g lag=-56.8p
xoff off cwoff vdd sense freq=4g lag=62.5p
xhold enh cwhold vdd sense freq=4g lag=62.5p
.ic v(cwf40)=0 v(xf40.xdut.m)={vdd} v(cwr40)={vdd} v(xr40.xdut.m)=0
.ic v(cwf44)=0 v(xf44.xdut.m)={vdd} v(cwr44)={vdd} v(xr44.xdut.m)=0
.ic v(cwoff)=0 v(xoff.xdut.m)={vdd} v(cwhold)=0 v(xhold.xdut.m)={vdd}

.option method=trap
.tran 1p 4n 0 2p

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
meas tran sw max v(xhold.xdut.qs) from=3n to=4n
meas tran swmin min v(xhold.xdut.qs) from=3n to=4n
meas tran swa max v(xhold.xdut.a) from=3n to=4n
meas tran swamin min v(xhold.xdut.a) from=3n to=4n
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
echo "senses_unit = $&senses_unit"
echo "cw_fwd_4g0 = $&cw_fwd_4g0"
echo "cw_rev_4g0 = $&cw_rev_4g0"
echo "cw_fwd_4g4 = $&cw_fwd_4g4"
echo "cw_rev_4g4 = $&cw_rev_4g4"
echo "cw_off = $&cw_off"
echo "cw_held = $&cw_held"
echo "cw_ripple_mv = $&ripple_mv"
echo "stopped_swing_mv = $&stopped_swing_mv"
.endc
.end
