bias deck's measures on known currents: overshoot, then dip
* iref: 0 at the ramp's end, 110 uA 50 ns later, 100 uA at 70 ns, 90 uA at 100 ns, 100 uA at 140 ns,
* off 1.5 us after the ramp. Half (50 uA) at ramp + 22.727 ns; the last entry into the 5% band
* (95 uA on the way back up) at ramp + 120 ns; the first at ramp + 60 ns.
.param vdd=1.2
.param ramp=100u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
rpump vdd 0 4meg
vbias_supply vdd bias_vdd 0
ibias bias_vdd 0 pwl(0 20u {ramp+1.5u} 20u {ramp+1.5u+100p} 70n)
isignal 0 iref pwl(0 0 {ramp} 0 {ramp+50n} 110u {ramp+70n} 100u {ramp+100n} 90u {ramp+140n} 100u
+ {ramp+1.5u} 100u {ramp+1.5u+100p} 3n)
viref iref 0 0
vvbn vbn 0 0.35
vvbp vbp 0 0.75
