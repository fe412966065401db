Design failures
===============

Each entry is a failure met while designing, with its cause and its fix. Runs are schematic runs of
``signoff sim`` at the corner named.

PFD and direction detector
--------------------------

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

Divider
-------

- **Second div2 stage stuck at 4.6 GHz at ss.** A 0.5/0.75 um buffer into 14 fF left ``qb0`` swinging
  0.75 V. The buffers are now 1/1.5 um and 1.5/2.2 um.
- **First count lost when run rose with the input high.** The bare NAND of ``div_in`` passed a runt
  pulse. A small flip-flop now passes ``run`` on the input's falling edge. Its first version lost to its
  own keeper at ss, so the stack was widened and the keeper weakened (0.15/1 um).
- **The first fb edge came 4 ns after release.** With every ``q`` cleared low, the last stage's ``q``
  rises on count 16. The divider's output is the last stage's ``qb``, which rises on count 32, so the
  loop closes on the next reference edge.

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
- **A run stopped on "singular matrix".** ngspice prints it as a warning during the operating point
  and recovers by gmin stepping; the runner no longer treats it as a failure.
