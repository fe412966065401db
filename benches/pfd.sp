PFD: pulse widths, reset width, output alignment and the wide-pulse flag
* Each case has its own PFD; the pump's switch inputs are not built yet, so each output carries
* an estimated 20 fF, and win an estimated 5 fF logic input.
.param tref=8n
.param t0=1.5n

* SUPPLY AND ENABLE
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 0.2n 0 0.3n {vdd})
voff off 0 0

* REFERENCE
* 125 MHz from 50 ohm, 100 ps edges; every case gets its own source.
.subckt clk50 out delay=0
vs s 0 pulse(0 {vdd} {t0+delay} 100p 100p {tref/2-100p} {tref})
rs s out 50
.ends

.subckt case en vdd fb_delay=0
xr ref clk50
xf fb clk50 delay={fb_delay}
xpfd ref fb en up upb dn dnb win vdd 0 pfd
cup up 0 20f
cupb upb 0 20f
cdn dn 0 20f
cdnb dnb 0 20f
cwin win 0 5f
.ends

* CASES
* fb offset from ref: positive lags.
xc0 en vdd case fb_delay=0
xcp1 en vdd case fb_delay=100p
xcm1 en vdd case fb_delay=-100p
xcp10 en vdd case fb_delay=1n
xcm10 en vdd case fb_delay=-1n
xcp05 en vdd case fb_delay=50p
xcm05 en vdd case fb_delay=-50p
xcp2 en vdd case fb_delay=200p
xcm2 en vdd case fb_delay=-200p
xoff off vdd case fb_delay=1n

.option method=trap
.tran 1p 10.5n 0 20p

.control
set num_threads=1
run
meas tran vsupply find v(vdd) at=0.5n
let half = vsupply/2
* widths in the first cycle after en rose
meas tran up_rise when v(xc0.up)=half rise=1
meas tran up_fall when v(xc0.up)=half fall=1
meas tran dn_rise when v(xc0.dn)=half rise=1
meas tran dn_fall when v(xc0.dn)=half fall=1
meas tran upb_fall when v(xc0.upb)=half fall=1
meas tran upb_rise when v(xc0.upb)=half rise=1
meas tran dnb_fall when v(xc0.dnb)=half fall=1
meas tran dnb_rise when v(xc0.dnb)=half rise=1
meas tran rst_fall when v(xc0.xpfd.rstb)=half fall=1
meas tran rst_rise when v(xc0.xpfd.rstb)=half rise=1 td=rst_fall
meas tran ref_edge when v(xc0.ref)=half rise=2
meas tran upd_rise when v(xcp10.up)=half rise=1
meas tran upd_fall when v(xcp10.up)=half fall=1
meas tran ref_first when v(xc0.ref)=half rise=1
meas tran up_peak max v(xc0.up) from=up_rise to=up_fall
meas tran dn_peak max v(xc0.dn) from=dn_rise to=dn_fall
* +-100 ps: the difference of the two widths must follow the offset (no dead zone)
meas tran lag_up_rise when v(xcp1.up)=half rise=1
meas tran lag_up_fall when v(xcp1.up)=half fall=1
meas tran lag_dn_rise when v(xcp1.dn)=half rise=1
meas tran lag_dn_fall when v(xcp1.dn)=half fall=1
meas tran lead_up_rise when v(xcm1.up)=half rise=1
meas tran lead_up_fall when v(xcm1.up)=half fall=1
meas tran lead_dn_rise when v(xcm1.dn)=half rise=1
meas tran lead_dn_fall when v(xcm1.dn)=half fall=1
let lag100_net_ps = ((lag_up_fall - lag_up_rise) - (lag_dn_fall - lag_dn_rise))/1p
let lead100_net_ps = ((lead_up_fall - lead_up_rise) - (lead_dn_fall - lead_dn_rise))/1p
* width gain: net width over the offset, and its local slope between offsets
meas tran lag50_up_rise when v(xcp05.up)=half rise=1
meas tran lag50_up_fall when v(xcp05.up)=half fall=1
meas tran lag50_dn_rise when v(xcp05.dn)=half rise=1
meas tran lag50_dn_fall when v(xcp05.dn)=half fall=1
meas tran lead50_up_rise when v(xcm05.up)=half rise=1
meas tran lead50_up_fall when v(xcm05.up)=half fall=1
meas tran lead50_dn_rise when v(xcm05.dn)=half rise=1
meas tran lead50_dn_fall when v(xcm05.dn)=half fall=1
meas tran lag200_up_rise when v(xcp2.up)=half rise=1
meas tran lag200_up_fall when v(xcp2.up)=half fall=1
meas tran lag200_dn_rise when v(xcp2.dn)=half rise=1
meas tran lag200_dn_fall when v(xcp2.dn)=half fall=1
meas tran lead200_up_rise when v(xcm2.up)=half rise=1
meas tran lead200_up_fall when v(xcm2.up)=half fall=1
meas tran lead200_dn_rise when v(xcm2.dn)=half rise=1
meas tran lead200_dn_fall when v(xcm2.dn)=half fall=1
let lag50_net_ps = ((lag50_up_fall - lag50_up_rise) - (lag50_dn_fall - lag50_dn_rise))/1p
let lead50_net_ps = ((lead50_up_fall - lead50_up_rise) - (lead50_dn_fall - lead50_dn_rise))/1p
let lag200_net_ps = ((lag200_up_fall - lag200_up_rise) - (lag200_dn_fall - lag200_dn_rise))/1p
let lead200_net_ps = ((lead200_up_fall - lead200_up_rise) - (lead200_dn_fall - lead200_dn_rise))/1p
let width_gain_p50 = lag50_net_ps/50
let width_gain_m50 = lead50_net_ps/(-50)
let width_gain_p100 = lag100_net_ps/100
let width_gain_m100 = lead100_net_ps/(-100)
let width_gain_p200 = lag200_net_ps/200
let width_gain_m200 = lead200_net_ps/(-200)
let width_slope_0 = (lag50_net_ps - lead50_net_ps)/100
let width_slope_p75 = (lag100_net_ps - lag50_net_ps)/50
let width_slope_m75 = (lead100_net_ps - lead50_net_ps)/(-50)
let width_slope_p150 = (lag200_net_ps - lag100_net_ps)/100
let width_slope_m150 = (lead200_net_ps - lead100_net_ps)/(-100)
* reset timing: the late input's lone pulse against two simultaneous pulses
let simultaneous_width_ps = ((up_fall - up_rise) + (dn_fall - dn_rise))/2/1p
let late_lag100_ps = (lag_dn_fall - lag_dn_rise)/1p
let late_lead100_ps = (lead_up_fall - lead_up_rise)/1p
let late_lag200_ps = (lag200_dn_fall - lag200_dn_rise)/1p
let late_lead200_ps = (lead200_up_fall - lead200_up_rise)/1p
let late_shortfall_ps = simultaneous_width_ps - (late_lag100_ps + late_lead100_ps)/2
let pfd_delay_ps = (up_rise - ref_first)/1p
let peak = up_peak
if dn_peak lt peak
  let peak = dn_peak
end
let pulse_peak_mv = peak/1m
let up_width_ps = (up_fall - up_rise)/1p
let dn_width_ps = (dn_fall - dn_rise)/1p
let reset_width_ps = (rst_rise - rst_fall)/1p
let up_lag1ns_width_ps = (upd_fall - upd_rise)/1p
let skew_a = abs(up_rise - upb_fall)
let skew_b = abs(up_fall - upb_rise)
let skew_c = abs(dn_rise - dnb_fall)
let skew_d = abs(dn_fall - dnb_rise)
let skew = skew_a
if skew_b gt skew
  let skew = skew_b
end
if skew_c gt skew
  let skew = skew_c
end
if skew_d gt skew
  let skew = skew_d
end
let out_skew_ps = skew/1p
* win as the logic samples it on the next ref edge
meas tran w0 find v(xc0.win) at=ref_edge
meas tran wp1 find v(xcp1.win) at=ref_edge
meas tran wm1 find v(xcm1.win) at=ref_edge
meas tran wp10 find v(xcp10.win) at=ref_edge
meas tran wm10 find v(xcm10.win) at=ref_edge
let win_0 = w0 gt half
let win_lag100ps = wp1 gt half
let win_lead100ps = wm1 gt half
let win_lag1ns = wp10 gt half
let win_lead1ns = wm10 gt half
* cases read as expected: none at 0 and +-100 ps, win at +-1 ns
let win_correct = 3 - win_0 - win_lag100ps - win_lead100ps + win_lag1ns + win_lead1ns
* en low: both outputs stay off
meas tran off_up max v(xoff.up) from=0.3n to=10.5n
meas tran off_dn max v(xoff.dn) from=0.3n to=10.5n
let off_up_max_mv = off_up/1m
let off_dn_max_mv = off_dn/1m
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "reset_width_ps = $&reset_width_ps"
echo "out_skew_ps = $&out_skew_ps"
echo "up_lag1ns_width_ps = $&up_lag1ns_width_ps"
echo "pulse_peak_mv = $&pulse_peak_mv"
echo "lag100_net_ps = $&lag100_net_ps"
echo "lead100_net_ps = $&lead100_net_ps"
echo "pfd_delay_ps = $&pfd_delay_ps"
echo "lag50_net_ps = $&lag50_net_ps"
echo "lead50_net_ps = $&lead50_net_ps"
echo "lag200_net_ps = $&lag200_net_ps"
echo "lead200_net_ps = $&lead200_net_ps"
echo "width_gain_p50 = $&width_gain_p50"
echo "width_gain_m50 = $&width_gain_m50"
echo "width_gain_p100 = $&width_gain_p100"
echo "width_gain_m100 = $&width_gain_m100"
echo "width_gain_p200 = $&width_gain_p200"
echo "width_gain_m200 = $&width_gain_m200"
echo "width_slope_0 = $&width_slope_0"
echo "width_slope_p75 = $&width_slope_p75"
echo "width_slope_m75 = $&width_slope_m75"
echo "width_slope_p150 = $&width_slope_p150"
echo "width_slope_m150 = $&width_slope_m150"
echo "simultaneous_width_ps = $&simultaneous_width_ps"
echo "late_lag100_ps = $&late_lag100_ps"
echo "late_lead100_ps = $&late_lead100_ps"
echo "late_lag200_ps = $&late_lag200_ps"
echo "late_lead200_ps = $&late_lead200_ps"
echo "late_shortfall_ps = $&late_shortfall_ps"
echo "win_0 = $&win_0"
echo "win_lag100ps = $&win_lag100ps"
echo "win_lead100ps = $&win_lead100ps"
echo "win_lag1ns = $&win_lag1ns"
echo "win_lead1ns = $&win_lead1ns"
echo "win_correct = $&win_correct"
echo "off_up_max_mv = $&off_up_max_mv"
echo "off_dn_max_mv = $&off_dn_max_mv"
.endc
.end
