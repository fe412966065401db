.subckt osc_behavioural vctrl out phase vdd vss f0=4e9 v0=0.6 kvco=200e6 c_in=3.6p
* Bench model, to be fitted per corner. phase is in radians on a 1 pF integrator.

* CONTROL INPUT
cin vctrl vss {c_in}

* PHASE
* The integrator starts at zero: no current at the operating point, and a 10 Tohm leak gives
* the node a dc path (under 1e-6 of the frequency at the end of a 2 us run).
bfrequency vss phase i = {2*pi*1e-12} * max({0.1*f0}, {f0} + {kvco}*(v(vctrl) - {v0})) * (time > 0)
cphase phase vss 1p
rphase phase vss 1e13

* OUTPUT
* tanh of 3.5 sin gives 10-90% edges of about 25 ps at 4 GHz.
bout drive vss v = v(vdd, vss) * 0.5 * (1 + tanh(3.5 * sin(v(phase))))
rout drive out 50
.ends osc_behavioural
