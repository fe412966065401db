bias deck's measures on a bias that never starts
.param vdd=1.2
.param ramp=100u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
rpump vdd 0 4meg
vbias_supply vdd bias_vdd 0
ibias bias_vdd 0 20u
isignal 0 iref 0
viref iref 0 0
vvbn vbn 0 0
vvbp vbp 0 1.2
