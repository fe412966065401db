.subckt osc_behavioural vctrl phase vss centre=0.6 f0=4e9 k1=200e6 k2=0 k3=0 f_nominal=4e9 c_in=6p
* Bench model of the ring, not an IP block: frequency against vctrl as a polynomial about centre,
* fitted to the ring's transistors at the corner. phase holds the oscillator's cycles ahead of a
* clock at f_nominal, so the node stays small and keeps its precision over a long run.

* CONTROL INPUT
* The ring's own vctrl capacitance (C2), as a kit capacitor of that value.
.param side = '(sqrt(2.56e-32 + 4*cap_carea*c_in) - 1.6e-16)/(2*cap_carea)'
xcin vctrl vss cap_cmim w={side*1e-6} l={side*1e-6}

* PHASE
* No current at the operating point, and a 10 Tohm leak gives the node a dc path.
bfrequency vss phase i = 1e-12 * (max(0.1*f0, f0 + k1*(v(vctrl, vss) - centre)
+ + k2*(v(vctrl, vss) - centre)^2 + k3*(v(vctrl, vss) - centre)^3) - f_nominal) * (time > 0)
cphase phase vss 1p
rphase phase vss 1e13
.ends osc_behavioural
