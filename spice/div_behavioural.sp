.subckt div_behavioural phase clr run out vdd vss n=32 lead=0.5 f_nominal=4e9
* Bench model of the divider, not an IP block. It counts the oscillator's cycles, f_nominal*time
* plus phase, and rises first n - lead cycles after run when started from a clear.

* COUNT START
* While run is low, held follows the cycle count within 1 ps; once run is high it keeps its value.
bhold vss held i = 0.5 * (1 - tanh((v(run, vss) - 0.5*v(vdd, vss)) / 0.02))
+ * (f_nominal*time + v(phase, vss) - v(held))
chold held vss 1p

* CLEARED STATE
* A clear sets the count to the state that falls half a period before the first rising edge.
* Before any clear the state is zero and the output low.
bstate vss state i = 0.5 * (1 + tanh((v(clr, vss) - 0.5*v(vdd, vss)) / 0.02)) * (0.25 + lead/n - v(state))
cstate state vss 1p
rstate state vss 1e13

* OUTPUT
* High while sin is negative. tanh of 70 sin gives 10-90% edges of about 40 ps at 125 MHz.
bout drive vss v = v(vdd, vss) * 0.5 * (1 - tanh(70 * sin(2*pi*((f_nominal*time + v(phase, vss)
+ - v(held)) / n + 0.25 + v(state)))))
rout drive out 100
.ends div_behavioural
