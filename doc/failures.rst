Design failures
===============

Each entry is a failure met while designing, with its cause and its fix. Runs are schematic runs of
``signoff sim`` at the corner named.

PFD and direction detector
--------------------------

- **The hand-built PFD's window swallowed short pulses.** The first window was a chain of long-channel
  inverters; at ss it filtered out the aligned pulses, so the flag flip-flop was never clocked and
  ``win`` stayed high after one wide pulse. The flip-flop is now clocked at the end of every pulse and
  only its data is delayed, which may swallow a short pulse without harm.

- **PFD pulses of 434 to 449 ps at tt.** The plain kit flip-flop (``sg13g2_dfrbp_1``) resets through its
  master stage, and the reset chain added four gates and a heavily loaded buffer. We use
  ``sg13g2_sdfbbp_1``, whose reset is three stages, reset it from one gate driven by Q, and split the
  loads. The pulse is now 247 ps.
- **win set at zero offset.** The 0.36 ns delay cell was shorter than the 0.45 ns pulse. Two delay cells
  (0.49 ns at tt) and the narrower pulse fixed it.
- **Bench flags never read 0 or 1.** In an ngspice ``.control`` block, ``let x = a > b`` redirects to a
  file named ``b``. Comparisons use ``gt``.
- **dirdet read the wrong sense.** Its sense amplifier took 66 ps to decide while the data moved, and the
  clock and data paths were skewed. A single-clock TSPC flip-flop, with an inverter and a NAND gate on
  each path, replaced it.
- **Two other dirdet samplers failed.** The dual-rail one had its rails one stage apart (setup and hold
  failed at 4.4 GHz); the pass-gate one opened early on ``ckb``. We kept a single rail followed by a
  static hold latch gated by ``en``.
- **Live taps read dead at 4.4 GHz at ss (fixed).** With 0.6 um stacks in the tap check's Schmitt
  triggers the live taps never toggled them, and ``taps_unit`` read 6 of 13; 1.2 um stacks fixed it.
- **The tap timer read slowly (fixed).** A thin-oxide 0.15/12 um timer put about 27 fF on its node
  and delayed reading 1 by 1 to 1.6 ns; a thick-oxide 0.3/1 um device replaced it.
- **The first combining gate tripped low at cold ss (fixed).** A four-high PMOS stack switched near
  0.25 V, below the timer's ripple; it is now an inverter per tap and a NAND.
- **``en`` low did not clear the timer nodes at once (fixed).** One PMOS per tap now resets them.
- **The PFD's net width is not linear (not fixed).** Its width gain is 1.13 to 1.18 near zero and 1.03
  to 1.23 over +-200 ps, and a lone late pulse is 13 to 24 ps shorter than two simultaneous ones
  (``pfd`` deck, branch ``pump``), against the 5% the architecture asks; listed as
  ``pfd_width_gain``.

Divider
-------

- **The divider miscounted when its clear ended.** ``div_in``'s run flip-flop powers up either way and
  passed input edges in its first input cycles; with the count preset to 5, stage 1 is clocked from
  stage 0's q, and a count just after the clear raised q1 (the ss sweep read 3.2 GHz). The clear now
  outlasts the flip-flop's first input cycles, and the loop ends the clear one reference cycle after
  the kick.
- **The run sampler has a late window.** In a first ss run one ring phase of eight took one extra
  ring cycle (+718 ps) from release to fb. Any synchronizer has such a window; the release offset is
  printed over all eight phases.
- **The release offset misses +-500 ps at ff (not fixed).** The preset of 5 counts puts the first fb
  edge -336 to -118 ps from ref at tt, +218 to +436 at ss and -546 to -327 at ff. The ripple chain's
  delay spreads about 0.74 ns from ss to ff, which with one ring cycle of phase is more than 1 ns, so
  no count preset alone holds +-500 ps everywhere. A last stage retimed on the ring clock would.

- **Second div2 stage stuck at 4.6 GHz at ss.** A 0.5/0.75 um buffer into 14 fF left ``qb0`` swinging
  0.75 V. The buffers are now 1/1.5 um and 1.5/2.2 um.
- **First count lost when run rose with the input high.** The bare NAND of ``div_in`` passed a runt
  pulse. A small flip-flop now passes ``run`` on the input's falling edge. Its first version lost to its
  own keeper at ss, so the stack was widened and the keeper weakened (0.15/1 um).
- **The first fb edge came 4 ns after release.** With every ``q`` cleared low, the last stage's ``q``
  rises on count 16. The divider's output is the last stage's ``qb``, which rises on count 32, so the
  loop closes on the next reference edge.
- **A divider retimed on the ring clock gave no fb at ss (not landed).** A synchronous copy of the
  count's low bits marked the wrap and three ring-clocked flip-flops delayed fb, so that the release
  offset came to +128 to +347 ps at tt and -29 to +190 ps at ff (hand runs). At ss the run
  flip-flop settles 100 to 140 ps after the input falls, later than its 125 ps low half, so the
  first count pulse after release is an 80 ps runt that the ripple counts and the copy misses, and
  fb never toggled. Decoding bits 2 and 3 failed too (bit 2 settles nearly four ring cycles late),
  and so did a latch-gated clock. Kept as b8eada4 and its revert on branch ``divider``.
- **The tap check's load on p0 stopped the divider at ss (fixed).** With ``dirdet``'s tap check on
  p0 to p3, the sign-off run of 2b063bb failed the ``cycles`` bench at ss: in its release run p0
  swung 0.11 to 1.04 V, stage 0 toggled 9 times for 40 input edges, and no fb edge came. The four
  1.2 um Schmitt gates on p0 were enough. Tap 0's activity is now read on p4, its complement (a dead
  tap is dead on both conductors, ``doc/crossings.rst``); a hand run of the same deck then gives 20
  toggles for 41 edges and the first fb edge. The divider's margin at ss against load on p0 is thin
  (pending ``divider_margin_ss``).
- **The shipped ``div_in`` makes the same runt.** A hand run at ss, phase 0, shows an 82 ps pulse on
  the count clock 420 ps after run rises; the first stage ignored it there. Listed with
  ``closure_window_ff``.

Bias, pump and filter
---------------------

- **Bias core dead.** The drain of the 4x core transistor was on an unconnected net. It now goes to
  ``vbp``.
- **Up and down currents 10 to 18% apart.** The matching loop drove a diode-loaded gate, a loop gain of
  about 2. The gate is now a high-impedance node with 15 pF as the dominant pole; mismatch is under 1%.
- **Matching amplifier with no output.** Its PMOS cascode gate sat at 0.24 V. A w=2u l=1u bias diode
  moved it to 0.51 V.
- **Static phase offset of 35 to 53 ps in the closed loop.** The pump loaded ``up`` and ``upb``
  unequally and its NAND and NOR drivers switched asymmetrically. Each switch now has a gate and a skewed
  inverter, equal on both sides, making before breaking. The offset is 2 to 11 ps.
- **22 ps runt on the up switch gate.** A kit ``nor2_1`` can't drive 30 fF. The drivers are
  transistor-level gates.
- **Pump currents read zero.** The PFD's flip-flops left the operating point metastable. ``pfd_en``
  starts low for 3 ns in the benches.
- **0.45 to 1.1 mA drawn with the bias off.** The class-AB output gates floated. A detector on ``vbn``
  now holds the output stage and the matching gate off.
- **Force taps 5 to 6 mV off, and 1.11 mV of force error at ss.** The end segments of the ladder were
  over-compensated and the tap switches too weak at ss. End segments 2.0 to 2.4 um, ``vc1`` switches
  doubled.
- **Timestep too small on the slow ramp at ff.** The maximum step of ramp/500 was too coarse for the
  ramp's corner; ramp/1000 runs.
- **The spur's offset search did not converge at tt with the 200 pF filter.** It stayed 0.261 ps from
  zero after 4 runs. With C1 doubled the drift per cycle bends near its zero, and a secant through the
  last two runs oscillated. The secant now goes through the best run and the nearest run across zero,
  up to 6 runs; the final runs needed 2 to 3.
- **Trimming on Kvco in Hz/V left the supply in the loop gain** (2.83 MHz at ss with the gain 0.8x).
  The pump reference is a share of the supply, and so are the force levels that the logic counts
  between. The trim now works on the counted frequency step between the force levels, which cancels
  the supply.
- **The bias block draws 31 to 83 uA with ``en`` low (not fixed).** At tt the V/R amplifier's output
  is held high and its input pair conducts backwards into the mirror diode. An NMOS switch gated by
  ``en`` under the mirror loads is the candidate fix. No row depends on it.
- **The bias leaked 29 to 80 uA with ``en`` low (fixed).** The amplifier's input pair conducted
  backwards into its load mirror; a foot switch on the mirror cuts it (16 to 378 nA left).
- **The bias started slowly (fixed).** The start-up kick stopped at a few percent of the core current
  and the amplifier then needed 10 uA to swing 1.4 pF by 0.5 V. Four core units at the same density,
  a full-swing kick and a preset of the output device bring iref within 5% in 33 to 43 ns. Tries that
  failed: a preset gated by the start-up node barely opened (84 ns at ss); one timed with the kick
  ended after 12 ns (137 ns); released at the threshold with no delay, 77 ns; a 20 to 40 uA
  amplifier tail lost its loop gain at ss for lack of headroom.
- **The pump bench's trim code was overwritten (fixed).** After the trim moved ahead of the band
  loop, the loop's variable overwrote it and the bench printed ``trim_code`` 8 with the loop figures
  of 24 units; the trim has its own name now.
- **The transfer decks' +30 ps point did not settle at ff with a 20 ps step (fixed).** It moved
  2.14 fC in its last cycle against a 2 fC limit; at a 10 ps step it settles within 0.05 fC, and the
  other points move by up to 6.7 fC.

Ring
----

- **The ring ran backwards after the kick.** The second pull-down fired 100 to 150 ps late, because
  1 mm of wire sat on its gate; a sweep with ideal gates works from 30 to 100 ps. Its gate is now
  driven from the one-shot through its own inverter, 38 ps after the first at tt.
- **The timestep collapsed to 0.6 ps at high vctrl.** A ladder of 32 sections with frequency-flat R
  rings at its harmonics. A resistor across each section's inductor stands for skin and substrate
  loss and damps them; ``rloop`` was retuned to keep Q at 11.
- **Stiff runs at ff and high vctrl, with five times the time points.** The kit's RF varactor model
  (non-quasi-static) at l = 0.5 um. The varactors are now l = 0.3 um with the same area.
- **Domed varactor gain, 13 to 27% of spread.** Each group's gain bell is about 0.4 V wide with a long
  upper tail. Each group was simulated alone and the widths and biases solved for: the low group
  largest at 0.47 vdd, the middle at 0.80 vdd, the high at vdd. The spread is now 3 to 6%.
- **The frequency drifted 2 to 3 MHz over 10 ns and broke the first gain ramp.** Varactor bias
  decoupling capacitors and self-biased bank nodes settled slowly. The capacitors are gone, the bias
  resistors are 10 kohm, and the bench averages an up and a down ramp.
- **False gain bumps (18% of spread at ff, really about 6%).** The truncation error shortened the
  timestep unevenly, and the trapezoidal frequency error goes as -1.2 MHz/ps^2. The oscillator bench
  runs a fixed 3 ps step.
- **The kick in band 15 at ss and -40 C leaves taps dead (fixed in the logic).** Tap 2 and its
  complement stay at 20 to 25 mV after the short kick, taps 0, 1, 4 and 5 after the long kick, while p1
  still lags p0 by about 46 degrees (``doc/crossings.rst``). Every kick now fires in band 8, and the
  detector's ``taps_ok`` catches a dead tap.
- **The lag fit failed at ss (fixed).** The vctrl step's edge kicks the ring's phase over its first
  two cycles (rms misfit 7.8%); the fit starts 0.5 ns after the step.
- **The settled gain reads up to 10% above the osc bench's steps (not fixed).** The model bench's
  held runs give 229 MHz/V at ss at the lock voltage and 223 at tt at the span's low end, where the
  ``osc`` bench's 20 mV steps read 211 to 215 and 200 to 206. The start's transient in the held
  runs' 2.5 to 4.5 ns window is a guess, not checked.

Oscillator side of the pump bench
---------------------------------

- **C2 and Kvco read low.** A branch of the varactor bias settles with about 4 ns, and the ramp
  started just before the window. The ramp now starts 12 ns early; a slower ramp agrees within 1%.
- **The spur's zero-current offset did not converge.** The mean pump current is a small difference
  of two charges of about 400 fC a cycle. The spur decks run at reltol 1e-4, and the offset search
  stops at 0.25 ps, above the run-to-run scatter.
- **C2 of 5.8 to 6.3 pF, above the plan's 3.0 to 4.2 pF.** The varactors and the 4 mm vctrl wire
  around the ring. Not fixed yet: the phase margin at ff is 53.4 degrees in the first sizing and the
  row stays pending.

Whole loop
----------

- **The first whole-loop run hit its 60 minute limit at typical.** The ring alone costs about 3 s of
  CPU for each simulated ns; with the PFD (222 transistors of kit flip-flops and delay cells), the pump
  (183) and the divider (92), each Newton iteration costs 7 ms, and the first deck had no KLU, so
  factoring added a third. The deck now uses KLU, closes the loop on the second reference edge after
  the kick, and runs ngspice in pipe mode: it pauses every 5 reference cycles and ends once the last
  20 compared cycles lie within 40 ps, or after 90 cycles.
- **Start errors of 1627 ps and then 382 ps.** The first fb edge follows the divider's release by
  32 input cycles plus two cycles of ``div_in`` retiming and about 0.9 ns through the chain, which the
  first deck did not count. The divider now starts 0.55 ns before the closing edge, for about 0.65 ns.
- **Overshoot of 254 ps from 631 ps with vctrl preset at mid-supply.** At typical the lock point of
  band 7 is near 0.51 V, so the mid force level (0.6 V) starts the ring 19 MHz fast and the loop's
  frequency step adds to its phase step. The low level (0.45 V, 12 MHz slow) starts with the two in
  opposition; from 750 ps the error overshot by about 35 ps.
- **The lock run after the filter's resize had not settled after 50 cycles (89 ps).** Released from the
  low force level, the ring ran 28 MHz slow while the reference step made fb lead, so the two errors
  opposed: ``vctrl`` fell to 0.28 V, the error overshot to 331 ps of lag, and the charge left on C1
  decayed with R C1 (300 ns, about 4% a cycle). The bench now releases from the mid force level, where
  the logic leaves ``vctrl``, so both errors pull the same way, and stops after 50 cycles at the most.
- **The pipe-mode runner kept every vector** (4.4 GB at 178 ns). ``delete all`` removes saves as well
  as breakpoints. The runner now deletes only its stop breakpoints; the lock run peaks at about 100 MB.
- **A run stopped on "singular matrix".** ngspice prints it as a warning during the operating point
  and recovers by gmin stepping; the runner no longer treats it as a failure.
- **63 CPU minutes, over the 40 planned.** From the 0.5 ns step the error overshot to 44 ps, past the
  40 ps end rule, so the run took 39 cycles; and pausing at the close plus n periods compared only
  n - 1 edges. A 0.4 ns step (start 590 ps) peaks at 34 ps and ends at 30 cycles; the run pauses just
  after each stepped edge and checks every cycle once it holds 20; the kick comes on the first edge,
  and reltol 2e-3, vntol 1e-5 and abstol 1e-10 take 10% fewer Newton iterations, moving p0's edges by
  0.02 ps over 20 ns. The run took 44 CPU minutes (2652 s) on a loaded machine. ``bypass=1`` does
  nothing: the kit's compact models ignore it.
- **CI took 122 minutes with the model-row fault.** The sign-off runs each fault two corners at a
  time, so the fault that reruns the model bench at every corner added about 47 minutes to 71 of
  rows. The fault now runs with ``--release`` until the model bench is near 10 CPU minutes a corner.

Start-up benches
----------------

- **The kick bench crashed under its fault instead of failing the row.** The wrong-way state was made
  by the ring's dummy kick fired in mirror order, so the planted fault reversed it too. That state is
  now seeded from initial conditions (line voltages and inductor currents), and a state that cannot
  be made counts as a failed start.
- **Seeded runs stopped at ff on "timestep too small" at ``vctrl``.** Initial conditions left the
  supply, ``vctrl`` and the controls at 0 V under the varactors. They now start at their levels.
- **A start later than 5.5 ns could not be seen.** The first window ran 8 ns after the kick. It is
  13 ns, the 10 ns limit plus ten settled periods.
- **Slow start at ss in band 15 (6.8 ns, not fixed).** After the kick a standing wave with a node at
  tap 2 lasts about 4 ns before the intended sense takes over. By hand at ss, a pull-down delay of
  11 ps gave 6.5 ns, 29 ps gave 5.7 ns, the built 55 ps about 7 ns, and 109 or 195 ps started the
  wrong way. We kept 55 ps, which is inside the limit at every corner.

Control logic
-------------

- **The 128-cycle gain count wrapped.** At 4 GHz the window holds 128 fb edges, one more than a 7-bit
  count. The gain difference read -4031 and set ``cal_fail`` at tt. The count is 8 bits and the
  values 13 bits.
- **The band search went the wrong way.** The frequency falls as the band code rises (more bank
  capacitance), and the first search assumed the opposite. The comparison is flipped.
- **Band counts read 5 high.** The divider's clear now presets its count to 5 to offset its latency,
  so the logic subtracts 5 from every count.
- **The model bench's own plant tables failed the band override case (not taken).** Written by the
  model bench at f12738c, they give every band the lock band's curve shape, and at tt band 6 then
  needs 0.288 V, below the control window, after a -1 override. The logic bench's tables keep the
  osc bench's per-band curves and take only the pump unit (the pulse gain) from the model bench.
- **Lock was declared on a cycle with a slip (fixed).** A slip or ``win`` on the 256th clean cycle
  cleared the count but still set ``lock``, and ``lol`` then never rose. A ``lol`` clear also won
  over a slip on the same edge, the trim override skipped the trim's computation and check (a stale
  16 against a calibrated 9), ``win`` crossed into the reference domain through one flip-flop, and a
  restart cut the bias wait short. Each is fixed, with a logic-bench case that failed on the old RTL.
- **Restarts and overrides kicked outside band 8, and dead taps went unseen (fixed).** Every kick now
  fires in band 8, overrides wait for the start check, and ``taps_ok`` low counts as a failed start.
- **Every retry read a dead tap at 125 C with typical and fast transistors (fixed).** ``det_en`` rose
  on the kick's own edge, so the tap timers ran while the long kick (2.5 ns) held taps 0 and 1. The
  timers saw every tap alive, then timed out on the held taps and latched the fault until ``det_en``
  fell: ``taps_ok`` rose 0.97 ns and fell 1.84 ns after the kick at tt, 125 C and 1.2 V (0.76 and
  1.43 ns at ff, 125 C, 1.26 V; 0.87 and 1.68 ns at 1.14 V), read 0 at all four of READ's samples,
  and the logic held the ring again, so any start that needed a retry would end in ``sense_fail``.
  The ring turned the intended sense in every run. The short kick, the logic bench (its plant had
  no tap timers) and the detect bench (``det_en`` 3 ns after a short kick) could not show it. The
  sequencer now raises ``det_en`` on the edge after the kick: ``taps_ok`` rises 8.7 to 8.9 ns after
  the kick, READ reads 4 of 4 and the band search starts at all three conditions (``retry`` bench,
  rows ``retry_*``). The plant now reads a long kick under the detector as a dead tap at every
  corner, so the logic bench fails on the old RTL (29 failed checks), and the planted fault
  ``detector_on_kick`` puts the old timing back.

Settling on the fitted ring
---------------------------

- **The band search looped between bands 5 and 6 at ss.** Neighbouring bands were estimated from one
  segment each, just after the kick, and the curve was extrapolated 10 to 20 MHz off. A band deck at
  mid-supply, as in the oscillator bench, replaced it.
- **ss did not settle in 120 cycles.** The loop has a slow tail of about 28 cycles and a static error
  of about 35 ps (fb lagging) at ss. The force level sits below the lock point while the phase step
  pushes ``vctrl`` down, so the two add. The run now allows 150 cycles and settles at cycle 125.
- **A 200 ps maximum step moved the error sequence by up to 84 ps** against a 50 ps step, so the
  bench keeps 50 ps.
- **vctrl left the control window after the 700 ps start** (0.267 V at tt). The fit spans 0.25 V to
  vdd - 0.25 V and the bench fails if ``vctrl`` leaves the fitted span.

Model bench
-----------

- **The ring stopped on "timestep too small" at low vctrl.** A ramp from 0.06 V stalled at 0.5 ps.
  Ramps start no lower than 0.14 V.
- **Seeded random states stalled within 50 ps on the RF varactors** with the ring held from t = 0.
  The sense decks use gear, and each random seed is the state before the hold, which starts at
  0.5 ns. Seed 3 still stalled at 58 ps and was replaced by seed 8 (since undone, below).
- **Seeded states stalled the time step at ss and ff, whatever the seed.** An ``.ic`` on the line
  nodes without ``uic`` made the operating point hold the seeded levels through the line's
  inductors: 0.2 to 9 A at t = 0, which slammed the varactor gates. Each state is now the operating
  point of the cells with the line nodes held by sources, then ``.ic`` on every node with ``uic``;
  the inductors start at zero, or at the travelling wave's current for ``running_ccw``. Seeds 1 to 7
  all run, seed 3 included.
- **The divider's latency read -3.8 ns at ss.** It was found from two input periods, assuming both
  runs released on the same counted edge; at ss the run sampler took one cycle less at the slower
  input, and the estimate put the first fb edge after count 47. The bench now takes the 27th counted
  edge of one run, which the clear's preset of 5 fixes.
- **The first ramp stopped at ff at 0.4 ps on vctrl.** It started at 0.14 V from an ideal source.
  A 50 ohm source alone did not cure it; ramps now start no lower than 0.2 V, through 50 ohm (the
  source's current is still the ring's own).
- **Sense runs cost 150 CPU s each at ff.** Gear took 0.65 ps steps on the running ring; ``trtol=30``
  takes a third of the points with the same outcome.
- **A 1.2 ns band segment read "none"** at the slowest band: its 0.6 ns settled part held too few
  edges. Segments stay 1.5 ns.
- **C2 read from too few cycles at ss.** 0.1 V of ramp at 40 mV/ns holds 9 cycles there; the check
  asks for 8 edges.
- **A 100 ps maximum step left the quiet ring unstarted at ss (not kept).** Tried to cut the sense
  runs' CPU: gear with large steps damped the ring's growth out of the hold (0.2 V of swing after the
  kick), and every sense run read "none". The sense decks keep their 20 ps maximum.
- **Trap stopped the sense decks on "timestep too small" on vctrl** at ``trtol=60`` or
  ``reltol=3e-3`` (running_ccw and random_1 states): the RF varactors make the run stiff. The sense
  decks stay on gear.
- **The model's bandwidth was low by a third (fixed).** It took the pump's DC current; the loop
  sees its pulse gain, 1.31 to 1.36 times as much (``model_pump_gain.sp``). With the pulse gain and
  the old trim the crossover at ff would have been about 5.8 MHz (4.43 MHz scaled by the ratio, not
  run), over the 5 MHz limit; the trim's
  design value is now 1584, and the bench reads 3.68 to 4.28 MHz.

Whole loop started in lock
--------------------------

- **No operating point with the XSPICE bridges in the deck.** Gmin and source stepping failed, also
  from node sets of a bridge-free operating point. The run starts from a 1 ns supply ramp with
  ``uic``.
- **C1 started at 0 V under an initial condition on vc1.** The kit's ``cap_cmim`` has a 55 mohm series
  resistor, so the plate is an inner node; the bench sets it too.
- **The pump dumped charge onto vctrl while it powered up** (0.9 V). A bench force holds vctrl at the
  lock voltage and opens 1 ns before the close.
- **trtol fell to 1 with XSPICE devices in the deck**, about three times the CPU and other steps than
  the ring decks. ``.option xtrtol=30`` restores it.
- **d_cosim outputs 0 at the operating point** and switches one logic delay (200 ps) in. Start pulses
  OR'd into the lines that the preloaded state holds high cover it.
- **The error drifted after the step at ss and ff (fixed below).** Over ten cycles the lag grows
  (error drop -34 ps at ss, -72.6 ps at ff), and ``vctrl`` steps down at each PFD event. The bench's
  lock voltage at tt, 0.580 V, lies 50 mV above the 0.52 to 0.53 V that the oscillator and model
  benches find for band 7, so the run may start off its lock point; the up and dn pulses (130 to
  300 ps, peaking 0.93 to 1.0 V) are runts that never reach the rail. The cause was the bias
  (next two entries).
- **The bias had not settled when the step came.** A hand run of the bias, pump and PFD from the
  1 ns supply ramp at tt shows ``iref`` rising from 0.07 to 0.37 V and ``vbn`` from 0.16 to 0.33 V over
  240 ns, with the pump's gate still moving; the net charge a cycle at zero phase error wandered
  from -197 to +650 fC. The drifting errors above come at least partly from this.
- **A start from the loop's operating point with uic knocked the bias over.** With ``.ic`` on every
  node of a bridge-free operating point and ``uic``, the compact models' inner nodes (named with
  ``#``, which take no ``.ic``) started at 0 V, and the bias core fell into its slow start: ``iref``
  0.26 V in place of 0.37 V, the pump's sinks nearly off. The first PFD event after the close then
  lifted ``vctrl`` by 240 mV (about 1.4 pC) at tt, and ``step_error_pct`` read 304 (tt) and 677 (ss).
  The bench now gives the same ``.ic`` lines without ``uic``: the operating point, solved with every
  node held, converges with the bridges in the deck, ``iref`` stays at 0.365 V and the first PFD event
  moves ``vctrl`` by about 17 mV (16 ns hand run at tt). The error now falls after the step at
  every corner (error drop 134, 152 and 123 ps at tt, ss and ff).
- **The count read 321 at tt and ss (fixed).** The loop made up 134 to 152 ps of the 100 ps step and
  its overshoot within the ten counted cycles, over half a ring cycle, so the interpolated count
  rounded to 321. The step is now 75 ps, and the loop runs at its planned speed (next entry): the
  count reads 320 with an error drop of 101 ps at tt.
- **The transistors corrected a third faster than the model (fixed at tt and ss).** ``step_error_pct`` read 32.9,
  45.8 and 22.4% with the transistors ahead from the first cycle on. Three causes, found from the
  saved ``vctrl``, ``vc1``, up and dn of the tt run: the pump's net charge per ps of phase error is
  1.31 to 1.36 times its DC current (the up pulse outgrows the dn pulse by 1.3 ps a ps, and dn is a
  runt near zero error); the model spread each edge's charge over a cycle behind a T_ref/2 delay,
  where the pump delivers it at once; and it took the secant gain. The model now takes the pulse
  gain, measured by its own deck, the sampled step response and the ring's gain on a ramp at the
  lock voltage, and the trim's design value falls to 1584 so that the real loop keeps the planned
  crossover. The agreement is 4.6% at tt and 18.4% at ss (``cycles``, f12738c); the delay reading
  on the same runs gives 28.5 and 46.6%.
- **At ff the model now runs ahead of the transistors (not fixed).** ``step_error_pct`` 37.1%
  (f12738c): in that run the pump moves only 0.7 to 0.8 of the pulse gain's charge for errors of 20
  to 100 ps (the pulse gain is the slope at +-30 ps, where the runt dn pulse counts most), and the
  ring's gain on the ramp, 251 MHz/V, lies above the loop's own frequency against vctrl, about 230.
  At tt the two errors cancel. A pump gain taken over the step's range of errors, and a gain read
  where the loop's vctrl swings, are the next try.

Drawn core
----------

- **M1.b notches, TM1.b and an open drain (fixed).** The via-stack pads stuck out of 0.3 um bars
  beside the fingers (M1.b): the bars are now as tall as the pads. The bridge to each capacitor plate
  was narrower than the PCell's plate (TM1.b): it is now as wide as the plate. xna's drain via stack
  lay past the end of its drain bar, which LVS showed as an open drain: the bar now runs to the stack.
- **The extracted cell held 4.0 GHz in band 6 at tt (fixed).** The drawn wiring moved the ring down
  (3.618 to 4.387 GHz, band 6 at 0.481 V). The padding went from 205 to 195 fF in schematic and
  layout; band 7 then holds 4.0 GHz at 0.538 V (osc, tt, extracted).
- **Magic's netlist ran the ring eight times slower (worked round).** It has one device a finger (152
  against 19); one band sweep took over 13 CPU minutes at tt. ``layout/rtwo_cell_netlist.py`` merges
  fingers that share all four nets into the drawn device, and signoff's pex check matches it against
  the schematic. In a hand AC run at 4 GHz eight single fingers gave 14% more varactor capacitance
  than one ng=8 device and a quarter of its series resistance; which form the drawn gate follows more
  closely was not settled (``layout/README.md``).
- **The core bench stopped at 0.4 ps on the extracted cell at ff (worked round).** With vctrl at
  0.3 V from the start the run stopped with "timestep too small" at vctrl; the cause was not found.
  vctrl now starts at mid-supply and moves to the case's end while the ring is held.
- **KLU found no operating point of the held loop on the extracted cell (worked round).** The lock
  bench failed at its first step: gmin and source stepping failed with KLU, with any of the tried
  tolerances, node sets and gmin; the default solver finds it (and the cycles bench, whose operating
  point deck has no KLU, was not hit). The lock bench runs without KLU: a 2 ns run took 14.8 s
  against 10.8. Its vntol=1e-5 and abstol=1e-10 had already stopped the schematic loop's operating
  point once the spine hung on the held taps, and are back at their defaults.

Spine
-----

- **Phase spacing 4.2 to 10.8 degrees over 20 samples at tt (attempt 1, not met).** The tap buffers
  give 0.9 ps rms and the first spine buffer 1.4 ps on rising edges (1.8 on falling, mostly opposite);
  the kit draws one length error of 2 nm an instance whatever its width and fingers, so width alone
  buys little, and four times the area read worse (3.5 ps) as the heavier input slowed the tap
  buffer's edge. Without mismatch the spine ends read 0.35 degrees.
- **Phase spacing 2.8 to 6.1 degrees (attempt 2, not met).** Back-to-back inverters between each
  phase and its complement did not narrow the spread (the latch's own mismatch cancels the gain). A
  396 ohm rppd ring between the buffers' second stages, with each phase driven from its complement's
  tap through three stages, took the spread to 2.77 to 6.06 degrees (mean 4.21) at 15.3 mW, with the
  end edge at 44 to 47 ps. A ring at the outputs slowed the edge to 54 to 64 ps; a 0.2 um first
  stage was too weak for the second. The rest is a smooth pattern around the ring that averaging
  between neighbours cannot remove, and the tap buffers alone read 1.56 degrees rms: meeting 3
  degrees needs the tap buffers changed too.
- **Phase spacing 2.1 to 5.3 degrees (attempt 3, not met).** A 500 ohm ring between the drivers and a
  0.15 um driver (18/45 um) took the spread to 2.11 to 5.27 degrees, mean 3.23, 10 of 20 within 3,
  at 18.4 mW. With mismatch in the tap buffers alone the phases spread 0.86 degrees rms, in the spine
  alone 0.97; the row needs about 0.7 in all. The kit's 2 nm length error a device sets both, and a
  tap buffer at 0.2 um and twice the width (0.71 ps) took 2.3 times the input and 27 ps more delay on
  the falling edge. Longer channels along the whole path, at several times the area, are left.
- **The spine's ends did not swing at ss (fixed; spacing paid for it).** At ss the ends of attempts 2
  and 3 swung 0.34 to 1.12 V with sine-like edges, and the spine post script found no edge through
  20% of the supply; the bench ran only at tt, so no row saw it. The rings pull each node toward
  neighbours 45 degrees away, and at ss the chain is too slow at 4 GHz to restore the swing. The fix
  drops the second-stage ring, puts 1 kohm between the drivers and widens the second stage; a new
  row, ``spine_swing`` (at least 90% of the supply, every corner), reads 91.2% at ss. The spacing is
  then 2.77 to 9.33 degrees over 20 samples (``signoff sim`` of 439d014).

Logic flow
----------

- **The router stuck on one Metal3 spacing violation (fixed).** Between the ``fb_clk`` pin and VDD at
  the die's edge, for over 15 iterations: at the default core margin the power ring's outer vias sit
  at the pins. Fix: CORE_MARGIN 20 (the same rerun changed the SDC, so the margin alone was not
  isolated).
- **Asynchronous inputs untimed (fixed).** ``set_max_delay`` from unclocked ports was not timed:
  check_setup found 8 inputs with no delay and 3 unconstrained endpoints. They now launch on the
  reference edge, and the flow bench fails on any check_setup finding.
- **Synthesis read the clock period as 0 (fixed).** ABC ran with ``-D 0``, because the platform reads
  a literal ``-period`` and the SDC uses a variable. Fix: ABC_CLOCK_PERIOD_IN_PS 8000.
- **The bound on q[4:0] was too tight (fixed).** 2 ns missed by 0.45 ns at slow in synthesis, as
  ``q`` feeds the count arithmetic. It is now one reference period: ``q`` is read only while the
  divider is frozen.

Matching
--------

- **The pump's match missed in one of 20 samples (fixed).** 5.52% at tt against 5%: a one-unit
  replica set at code 16's switch drop, with the trim at 9 to 11, left -1.9% nominal under the
  replica's single-device mismatch (sigma 2.1%). A four-unit replica at code 8's drop reads 0.02 to
  2.32% over 20 samples (pump_match, tt).
- **The sampler needs 42 ps of lead (attempt 1, not met).** A falling tap 0 must lead tap 2's edge by
  42.1 ps (60 ps at ss, -40 C) before the sampler reads 0, against 31 ps: node ``a`` charges only
  while the clock is low, through a two-high PMOS stack.
- **A band override while locked skipped the tap check (fixed).** It stepped the running ring into the
  new band with no new ``taps_ok`` read, so a step that left dead taps went unflagged. The band is
  now held from the final band's tap read on; a change opens the loop, reads ``taps_ok`` in the new
  band, runs the trim, clears and closes, and a dead tap counts as a retry.
- **The sampler's lead, attempt 2 (not met, reverted).** A sense amplifier on ``da`` against ``dab``
  with a set-reset latch read 1 at every lag from -45 to +45 ps at tt: it decided 30 to 40 ps after
  the clock, while its input still moved, and its outputs were not back at vdd by the next edge. The
  flip-flop kept with a stack twice as wide, doubled drivers, a slower fall of ``a`` and 12 fF on the
  clock NAND's output read 24.0 to 30.0 ps over 20 samples (met by 1 ps), but ``detect_taps`` read 1
  of 2 at ss (``taps_ok`` stayed low 2 ns after ``det_en``, cause not found), and with 17 fF the
  clock NAND did not swing fully at ss, 125 C and 4.4 GHz (``dirdet_unit`` 3 of 4). ``dirdet`` is
  back at attempt 1; attempt 2 stays in history (c5632b5).

Extracted cell at ff
--------------------

- **Two benches stopped at ff on the extracted cell (fixed, sign-off run of 15c6cdb).** The model
  bench's ramp from 0.2 V stopped at 0.38 ps, and the kick bench's reverse-running state at 1.05 ns,
  each with "timestep too small" (at vctrl and at hold). Cause not found: the failure moved with
  parameters that do not change the circuit, so the runs sat on a numerical edge. The ramps now start
  at mid-supply and move to their start while the ring is held (as the core bench does), and the kick
  bench takes ngspice's default truncation (trtol 7), which ran the failing deck in the same 95 s.
- **The tap check read a live ring as dead at ss (fixed).** On the extracted ring with the spine
  buffer's 17.1 fF on every tap, ``detect_taps`` read 1 of 2 at ss (sign-off run of 15c6cdb):
  tap 2, which also clocks the sampler, gave its Schmitt trigger's output pulses of only 0.75 V, so
  the switch that shares idle with the bucket barely opened and idle2 rippled between 0.40 and
  0.58 V against act's 0.5 V. Doubling the buckets, a slower timer and wider emptying switches did
  not help. The Schmitt stacks went from 1.2 to 2.4 um (feedback 0.3 to 0.6 um): idle2 then ripples
  between 0.02 and 0.45 V, and ``detect_taps`` reads 2 of 2 at tt, ss and ff, ``dirdet_unit`` 4 and
  ``dirdet_taps`` 13 at every corner, ``kick_sense`` 3 at ss (``signoff sim`` of each). The margin to
  act's threshold at ss stays thin (0.45 against 0.5 V).
- **With p0 loaded as in the loop, the detector misreads the reverse sense at ss (not mended).** The
  kick and detect benches loaded p0 with the divider's 10 fF only, though p0 also feeds a spine
  buffer; with one load list for both benches (27.1 fF on p0, 17.1 fF elsewhere) ``detector`` reads
  1 of 2 at ss: the ring turning the reverse way reads as the intended sense. The sampler already
  needs 39 to 45 ps of the ring's 62.5 ps of lead (``sampler_lead``), and p0's slower edge takes
  the rest at ss. The mend is the sampler's set-up; listed.
- **The sampler's lead, attempt 3 (met).** In the flip-flop of attempts 1 and 2 the two data edges'
  apertures lay about 50 ps apart at tt (nominal, ``sampler_match`` deck): a falling tap 0 raised
  ``a`` through the clocked PMOS stack, which stops once the clock rises, while a rising one lowered
  ``a`` through one NMOS that carries on after the edge. Attempt 2 (c5632b5) brought the two
  within 4 ps of each other at tt, but both needed tap 0 to lead by 17 to 21 ps, and at ss and -40 C
  they lay 33 ps apart (hand runs of that deck, with the 2.4 um tap check). The sampler now reads ``dab``,
  the data NAND's output, through attempt 2's 6 um stack, so data takes one gate and the clock two;
  xm3 (0.65 um) places the falling edge's aperture on the rising one's, and the hold latch inverts
  once more. Both NANDs are as before, so the pins load p0 and p2 as before (hand run at tt: 24.5 fC a
  rising edge on p2 against 24.6 in attempt 1). ``sampler_least_ps`` reads 9.2 ps nominal and 9.2 to
  15.2 over 20 samples at tt (``signoff sim`` of 3fdeb3f); in hand runs of the deck over +-72 ps,
  12.2 at ss, 17.8 at ss and -40 C, 8.7 at ff, 12.3 at ff, 125 C and 1.14 V. ``detector`` reads 2 of 2
  at tt, ss and ff: at ss the ring turning the reverse way puts tap 2's edge 55 to 58 ps after tap
  0's fall, against the 12 ps this sampler needs. Over the 20 samples the falling edge's wrong
  readings reach 11.8 ps before tap 0's fall, and 17.8 ps at ss and -40 C, while the deck's falling
  sweep, centred 30 ps late for the old sampler, started only 15 ps before it. Both sweeps are now
  centred on the edge; the 20 samples read the same 9.22 to 15.23 ps (``signoff sim`` of 39a57c7).
- **The model bench stopped at ss on the pump transfer's settling (fixed).** The transfer deck steps
  fb's offset every three cycles from -150 ps and reads the last two of each; from the idle start
  the first group's charge still moved 2.04 fC in its last cycle at ss against the 2 fC allowed
  (``signoff sim`` of 39a57c7, after the ramp and p0 load changes moved the lock voltage). A lead-in
  group at the first offset, neither read nor judged, now comes first, in the pump bench too; the
  model bench at ss then reads bw 3.64 MHz and margin 59.9 degrees.
- **The model's agreement, attempt 4 (met).** The cycles bench now runs the whole loop twice from
  one start, with and without the step, and compares the difference with the model's difference
  through the pump's transfer (R4-4, R5-2): 10.62, 6.04 and 2.76% at tt, ss and ff. A first version
  took the ring's gain from held runs at the loop's 5 ps step, which read 244.6, 228.0 and
  269.5 MHz/V at tt, ss and ff against 206.2, 228.6 and 188.4 at the osc bench's 3 ps: the
  trapezoidal error steepens the slope, and at ff the model ran ahead (20.76%). The held runs use
  3 ps now; the tt figure grew from 3.16 to 10.62% with it, kept as the circuit's gain.
- **The held loop's operating point fails under KLU (fixed).** The lock bench ran without KLU at
  4180 CPU s for 40 cycles. A deck without KLU now solves the operating point (12 s) and the KLU
  transient starts from it through ``.ic``: 1795 s, the same start (581.5 ps) and residual (38.06 ps).
- **A paused run does not resume under KLU (worked round).** Every resume after about 50 ns stopped at
  once with "timestep too small, trouble with node hold", with ``.ic`` or ``.nodeset`` and with either
  stop condition; resumes at 10 to 50 ns worked, and the same run without a pause went through 70 ns.
  The cause was not found. The lock bench now runs the transient in one go and reads its binary raw
  file as ngspice writes it, stopping the run once it has settled.
- **settle-full could not run past 40 cycles (fixed).** The lock deck's length was fixed at 40 cycles
  whatever ``--cycles`` asked; it now follows it, and settle-full writes to its own folder.

Review after the drawn core
---------------------------

Runs are ``signoff sim`` runs on the helper branches named, on the extracted cell before the strap
band's change unless said otherwise.

- **Summed junctions on the varactors (R6-6, fixed).** Magic puts a net's whole diffusion on one
  finger (xva0: 75 um2 and 587 um), and the merge summed the fingers, so C2 read 1.03 to 1.10 pF
  high. The merge now drops ad, as, pd and ps and the kit computes them. C2 at tt in the model bench:
  7.435 pF before, 5.654 pF on the new cell (the rest of the drop is the lock point, which moved from
  0.536 to 0.637 V).
- **Unequal supply paths in the pair (R6-7, fixed).** One strap per supply on the band's edges: each
  inverter reached one supply nearby and the other across the band (pmos source 8.37 against
  16.22 ohm, by our GDS reader). The band is now vdd, vss, signals, vss, vdd on Metal2; both halves
  read 4.61 ohm (nmos) and 4.62 ohm (pmos), and ``tests/test_layout_paths.py`` holds them equal.
- **Current density in the pair's wiring (R6-8, fixed).** At ff (0.713 mA an inverter) the 0.3 um jogs
  carried 2.23 mA/um against 2, and the 0.62 um source bars 1.15 mA/um against 1; the drain bars and
  the 0.16 um finger Metal1 were at the limit too. Bars are 1.5 um, finger Metal1 0.30 um, jogs
  1.11 um; the core bench prints the cell's current (1.427 mA at most, at ff) and the project row
  ``cell_supply`` holds it to 1.7 mA.
- **The merge's "already merged" check could not fire.** ``ng`` was refused as an unknown parameter
  first; the new netlist test found it.
- **The pump bench trimmed with its own gain product (R6-3, fixed).** It held 2112 units x MHz/V where
  the logic holds 1584, so it trimmed to code 16 where the logic reads 9 or 10; its spur and offset
  decks ran at code 16 and mid-supply, and ``pump_match`` at code 9 and 0.576 V from constants. One
  routine (``pump_blocks.calibration``) now finds the logic's trim and the lock voltage from the ring
  of the same run, and every deck runs there: trim 9, 10, 9 at tt, ss, ff.
- **The held ring at ss was still speeding up at 3 ns (fixed).** With a 2.5 ns window the frequency
  moved 6.2 and 4.2 MHz between the window's halves. Ring windows now start 4.5 ns after the kick,
  and a drift over 1 MHz fails the run.
- **A short count window reads the trim four codes high (R6-1, fixed in lock and cycles).** The
  cycles bench counted the force levels 1.2 to 3 ns after each vctrl step and read 54 counts (trim
  13) at tt, where the logic, waiting 16 cycles before its 128-cycle count, sees the settled ring:
  63 counts, trim 9. The window missed the varactors' slow part. ``eisrot.calibration.force_levels``
  holds the ring at each level from the start.
- **The lock at the logic's trim and a converged gain (R6-1, R6-2).** At trim 9 and 3 ps the lock
  bench read 39.88 ps over cycles 20 to 39 (band 7, 15.5 MHz fast at mid-supply). The same bench
  at 1.5 ps picks band 8 (19.5 MHz slow at mid-supply; band 7 is then 21.9 MHz fast) and reads
  299.7 ps: the loop closes with vc1 at mid-supply, and while C1 travels to the lock voltage through
  R, fb is off by about T dV/(Icp R), some 190 ps for 0.1 V. A frequency offset that opposes the
  reference step makes the residual. In the loop model no R, C1 or trim design value inside
  loop_bw and phase_margin brings the slow-band start under 50 ps (best 145 ps). Open: close the
  loop with C1 preset near the lock voltage (pending ``lock_start_offset``).
- **C2 at the lock point only (R6-4, fixed).** Each end of the lock span now takes its own C2 from
  the ramps: 8.16 and 6.52 pF at tt against 7.43 at the lock point (old cell); ``pm_deg`` at tt went
  from 57.31 to 56.08 degrees.
- **Flicker cancelled between devices (R6-5, fixed).** One amplitude summed over a cell's devices let
  NMOS and PMOS cancel where h changes sign. Each device's (mean of h times its amplitude) squared is
  now summed; the ring at the output rose 8.6 dB at 10 kHz; the jitter stays 0.281 ps at tt (pump
  dominated).
- **A noise test passed on pytest's absolute tolerance (fixed).** ``approx`` allows 1e-12 absolute by
  default, below every PSD compared; the flicker table read a tenth of the value asserted.
  ``tests/test_noise.py`` sets ``abs=0``.
- **The model-row fault ran only under --release (R6-9, fixed).** The ``loop`` bench runs the model
  bench's lock point, trim, transfer, settled gain, lag, C2, filter and delay through the same
  routines (``eisrot.blocks``) in 11 to 13 CPU minutes a corner; the pump-unit fault reads
  2.42, 2.16 and 2.45 MHz there at tt, ss and ff.
- **The divider through the tap buffer at ss (R6-10).** Driven as in the ring, p0 swung 10.6 to 89.3%
  at ss, and with the tap check's 1.2 um stack 13.5 to 86.3%, where the first stage miscounts (the
  failure of 2b063bb reproduced). A 4.2/12.6 um second stage in the tap buffer gives 5.65 to 93.75%,
  and 7.69 to 91.28% with the stack. The same bench then read ``div_fmax_ghz`` 4.0 GHz at ss against
  the 50 ohm drive's 5.0.
- **divider_speed at ss through the tap buffer, attempt 1: 4.0 GHz (fixed at attempt 2).** The run
  flip-flop's 0.5/0.75 um ``mb`` and 1/1.5 um ``mbb`` raised ``runl`` late, so the first count pulse
  was short; div2's 1 um precharge left ``b`` at 0.8 V, so q1 showed a 144 ps runt; from 4.4 GHz the
  NAND on p0 (0.96 V high) left its output low at 0.22 to 0.30 V. Attempt 2 (e8d1089): an input
  buffer gives the NAND and the run flip-flop a full-swing clock, the flip-flop is faster, and div2's
  precharge and discharge are 2 um: 4.6, 5.0 and 7.2 GHz at ss, tt and ff, no margin at ss (4.8
  fails in the input gate). At 4.2 GHz at ss the release still cuts a 49 ps pulse that stage 0
  ignores with its internal node at 0.8 V for 200 ps; a run synchronizer would remove it (not built).
- **The loop decks ran the ring at 1.6 times its gain at ff (R6-2, fixed).** At 5 ps the trapezoidal
  error gave a held gain of 332 MHz/V at ff against 196 at 1.5 ps; at ss 4 ps was 0.64% off. Every
  cycles deck runs at 3 ps (0.36% at ss), and the lock voltage is found at that step. The cycles
  model now carries the varactors' lag, read over pairs of ring cycles because the divider loads p0
  on alternate cycles: ``model_agreement`` 5.82, 2.38 and 1.98% at ss, tt and ff against 6.47, 4.13
  and 3.67% without the lag (7b0f8d2).
- **Three benches failed in the sign-off run of 57c0659 after the merges (mended in 173be46).** The
  pump's spur search stepped along a secant that landed on a run already made, so at ff it stalled
  0.327 ps from the zero, and at ss it judged the ripple's periodicity on a run far from the zero
  (13.8 then 14.9 uV); it now bisects once the zero is bracketed and judges only the accepted run
  (-87.4 and -80.4 dBc at ss and ff). The model bench read the seeded starts 1.5 to 3.5 ns after
  each kick, but the ring now turns in 3.56 ns at ss (kick bench), so four states read "none" four
  times; it reads 4 to 6 ns after the kick (10 of 10 at ss). The detect bench's dead-tap window
  opened 0.6 ns after tap 2's buffer input was held, while the larger second stage's output still
  fell through a whole swing, which the tap check took for a live tap (1 of 2 at tt); the window
  now opens 2.5 ns after the hold (2 of 2 at every corner).
- **The lock at the logic's trim on the new cell (lock_typical, attempt 1: 119.1 ps).** Band 7 at
  3 ps now runs 6.0 MHz slow at mid-supply, so the start's frequency offset opposes the reference
  step: from 716.5 ps the error overshot to about 120 ps by cycle 20 and fell to 62.9 ps at cycle
  40 (sign-off run of 57c0659). This is the 1.5 ps case of the entry above, met on the real cell.
- **The whole loop at ff stopped on its time step.** In the sign-off run of 57c0659 the cycles run
  without the step failed at 33.9 ns ("Timestep too small", node bias_en); the stepped run went
  through. Not run down this session.
- **The spine's ends at ss lost their swing.** 66.8% at ss in the sign-off run of 57c0659 against
  91.2% before; the spine is unchanged, the drawn cell and the tap buffer changed. Not run down.

CI time
-------

- **The landing's CI ran past 120 minutes (open).** The submission of the retry rows was refused
  at 7200 s. On the clean clone of e734671 the spec rows alone took 9613 s: this machine runs the
  lock bench at 148 CPU s a reference cycle against 69 on the machine of 57c0659, and the lock,
  ``cycles`` and ``cold_hot`` benches stopped at their limits. The cause is the sign-off's
  structure (R7-10). Pump transfer decks ran 438 ns where the loop reads only the slope near the
  static error, ``osc`` ran a lag that fed no row, and the whole-loop lock runs its full 40 cycles
  because it never settles from mid-supply. The first two are cut (11169d0: 145 minutes on the
  same machine). The lock bench still stops at 27 of 40 cycles there, and waits for the preset
  start (R7-1, R7-2).
- **Two decks a bench starved the lock bench (fixed).** Signoff counts each command bench as one
  core, but ``model``, ``loop``, ``kick`` and ``cycles`` ran two ngspice each, so the sign-off ran
  14 on 8 cores and the lock bench, the longest run, got 64% of a core. Every bench now runs one
  deck at a time. On the clean clone of 97d1879 the lock bench ran at a full core (3505 CPU s in 59
  minutes) and CI took 89 minutes.
