bias start-up on a supply ramp of 100 us, then of 10 ns
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param ramp=100u

* SUPPLY AND ENABLE
* en follows the supply through 50 ohm, then falls 1.5 us after the ramp. The disabled currents
* are read 10 us later: at ff the pump's nodes still draw 3 uA after 1 us, 0.1 uA after 10 us.
* The bias draws through its own ammeter, so its disabled current reads apart from the pump's.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vbias_supply vdd bias_vdd 0
vbias_en bias_en_source 0 pwl(0 0 {ramp} {vdd} {ramp+1.5u} {vdd} {ramp+1.5u+100p} 0)
rbias_en bias_en_source bias_en 50
xbias bias_en iref_out vbn vbp bias_vdd 0 bias
viref iref_out iref 0

* PUMP AS THE LOAD, CODE 16, LOOP MODE
rup up 0 50
rdn dn 0 50
rf0 f0 0 50
rf1 f1 0 50
rt0 t0 0 50
rt1 t1 0 50
rt2 t2 0 50
rt3 t3 0 50
rt4 vdd t4 50
rupb vdd upb 50
rdnb vdd dnb 50
xcp up upb dn dnb t0 t1 t2 t3 t4 f0 f1 iref vctrl vc1 vbn vbp vdd 0 cp
xlpf vctrl vc1 0 lpf
xcring vctrl 0 cap_cmim w=63u l=63u    ; 6.0 pF stands in for the ring's measured C2

* Times run from the start of the supply ramp. settle is the last entry into iref's 5% band.
* A step of ramp/500 stalls at ff near 0.45 V of supply; ramp/1000 runs.
.option method=gear
.control
set num_threads=1
tran 50n 111.5u 0 100n
meas tran slow_iref_end find i(viref) at=101.49u
let slow_half = slow_iref_end/2
meas tran slow_iref_half when i(viref)=slow_half rise=1
meas tran slow_iref_off find i(viref) at=111.5u
meas tran slow_supply_off find i(vdd) at=111.5u
meas tran slow_bias_supply_off find i(vbias_supply) at=111.5u
echo "FIGURE slow_iref_end $&slow_iref_end"
echo "FIGURE slow_iref_half $&slow_iref_half"
echo "FIGURE slow_iref_off $&slow_iref_off"
echo "FIGURE slow_supply_off $&slow_supply_off"
echo "FIGURE slow_bias_supply_off $&slow_bias_supply_off"
alterparam ramp=10n
reset
tran 5p 11.51u 0 1n
meas tran fast_iref_end find i(viref) at=1.5u
meas tran fast_vbn find v(vbn) at=1.5u
meas tran fast_vbp find v(vbp) at=1.5u
let fast_half = fast_iref_end/2
meas tran fast_iref_half when i(viref)=fast_half rise=1
let fast_error = abs(i(viref)/fast_iref_end - 1)
meas tran fast_iref_settle when fast_error=0.05 fall=last to=1.5u
meas tran fast_iref_off find i(viref) at=11.51u
meas tran fast_supply_off find i(vdd) at=11.51u
meas tran fast_bias_supply_off find i(vbias_supply) at=11.51u
echo "FIGURE fast_iref_end $&fast_iref_end"
echo "FIGURE fast_vbn $&fast_vbn"
echo "FIGURE fast_vbp $&fast_vbp"
echo "FIGURE fast_iref_half $&fast_iref_half"
echo "FIGURE fast_iref_settle $&fast_iref_settle"
echo "FIGURE fast_iref_off $&fast_iref_off"
echo "FIGURE fast_supply_off $&fast_supply_off"
echo "FIGURE fast_bias_supply_off $&fast_bias_supply_off"
.endc
.end
