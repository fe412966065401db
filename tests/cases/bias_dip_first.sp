bias deck's measures on known currents: dip, then overshoot
* iref: 0 at the ramp's end, 100 uA 40 ns later, 90 uA at 60 ns, 100 uA at 80 ns, 110 uA at 120 ns,
* 100 uA at 160 ns, off 1.5 us after the ramp. Half (50 uA) at ramp + 20 ns; the last entry into
* the 5% band (105 uA on the way back down) at ramp + 140 ns.
.param vdd=1.2
.param ramp=100u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
rpump vdd 0 4meg
vbias_supply vdd bias_vdd 0
ibias bias_vdd 0 pwl(0 20u {ramp+1.5u} 20u {ramp+1.5u+100p} 70n)
isignal 0 iref pwl(0 0 {ramp} 0 {ramp+40n} 100u {ramp+60n} 90u {ramp+80n} 100u {ramp+120n} 110u
+ {ramp+160n} 100u {ramp+1.5u} 100u {ramp+1.5u+100p} 3n)
viref iref 0 0
vvbn vbn 0 0.35
vvbp vbp 0 0.75
