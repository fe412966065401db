ring start from hold and kick, intended sense
.param vdd=1.2 metal_r=1.0 metal_c=1.0
.include ../spice/line.sp
.include ../spice/ring.sp

* SUPPLY AND CONTROL
* hold one reference cycle, release it with the kick on one edge; run; hold the
* running ring again for 8 ns and kick it once more
vdd vdd 0 {vdd}
vctrl vctrl_source 0 {vdd/2}
rctrl vctrl_source vctrl 50
vb0 b0_source 0 {vdd}
rb0 b0_source b0 50
vb1 b1_source 0 {vdd}
rb1 b1_source b1 50
vb2 b2_source 0 {vdd}
rb2 b2_source b2 50
vb3 b3_source 0 0
rb3 b3_source b3 50
vhold hold_source 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 16n 0 16.1n {vdd} 24n {vdd} 24.1n 0)
rhold hold_source hold 50
vkick kick_source 0 pwl(0 0 8n 0 8.1n {vdd} 16n {vdd} 16.1n 0 24n 0 24.1n {vdd})
rkick kick_source kick 50
vlong long_source 0 0
rlong long_source long 50

* RING AND LOADS
xring p0 p1 p2 p3 p4 p5 p6 p7 vctrl b0 b1 b2 b3 hold kick long vdd 0 ring
cload0 p0 0 10f  ; divider input
cload1 p1 0 17.1f  ; spine buffer input, switched charge in the spine bench at tt (5f9ffd4)
cload2 p2 0 10f  ; direction detector input
cload3 p3 0 17.1f  ; spine buffer input
cload4 p4 0 17.1f  ; spine buffer input
cload5 p5 0 17.1f  ; spine buffer input
cload6 p6 0 17.1f  ; spine buffer input
cload7 p7 0 17.1f  ; spine buffer input

.option method=trap klu
.csparam supply={vdd}
.tran 3p 32n 0 3p
.control
run
let level = supply / 2
* sense after each kick: phase of p1 after p0 from 2 to 7 ns after the kick
foreach start 10n 12n 15n 26n 28n 31n
  meas tran edge0 when v(p0)=level rise=1 td=$start
  meas tran edge0b when v(p0)=level rise=2 td=$start
  meas tran edge1 when v(p1)=level rise=1 td=$&edge0
  let lag = (edge1 - edge0) / (edge0b - edge0) * 360
  let freq = 1e-9 / (edge0b - edge0)
  echo "lag_deg_at_$start = $&lag"
  echo "frequency_ghz_at_$start = $&freq"
end
* quiet after one reference cycle of hold: differential swing in its last nanosecond
let swing = abs(v(xring.la0) - v(xring.lb0))
meas tran held max swing from=23n to=24n
let held_mv = held * 1000
echo "held_swing_mv = $&held_mv"
meas tran running max swing from=14n to=16n
let running_mv = running * 1000
echo "running_swing_mv = $&running_mv"
meas tran hold_current avg i(vdd) from=20n to=24n
meas tran run_current avg i(vdd) from=12n to=16n
let hold_mw = -hold_current * supply * 1000
let run_mw = -run_current * supply * 1000
echo "hold_power_mw = $&hold_mw"
echo "running_power_mw = $&run_mw"
.endc
.end
