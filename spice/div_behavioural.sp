.subckt div_behavioural phase out run vdd vss n=32
* Bench model, to be fitted per corner. It divides the oscillator's phase (radians) by n.

* FREEZE
* While run is low, held follows phase within 1 ps and the output stays low. Once run is high,
* held keeps its value, so the output rises 3/8 of a period later, as from a cleared count.
bhold vss held i = 1 * (1 - tanh((v(run, vss) - 0.5*v(vdd, vss)) / 0.02)) * (v(phase) - v(held)) / 2
chold held vss 1p

* OUTPUT
* tanh of 70 sin gives 10-90% edges of about 40 ps at 125 MHz; the pi/4 offset holds it low
* while frozen.
bout drive vss v = v(vdd, vss) * 0.5 * (1 - tanh(70 * sin((v(phase) - v(held)) / {n} + pi/4)))
rout drive out 100
.ends div_behavioural
