Loop design
===========

The loop is a charge-pump PLL with N = 32 and a passive second-order filter: R from ``vctrl`` to
``vc1`` and C1 from ``vc1`` to ground, both in the kit's passives. No C2 is drawn. The varactors and
the ``vctrl`` wire around the ring put about 6 pF on ``vctrl``, and that is C2. The trim sets Icp to
(16 + code) units of about 83 uA, and the pump's reference is a share of the supply across a resistor
of the filter's own rppd unit, so Icp R holds over process and temperature and the trim only has to
correct the oscillator's gain.

This note records the second sizing, which is the second of three attempts at the specification's
phase margin of 55 degrees.

Second sizing
-------------

The first sizing (R 2.0 kohm, C1 100 pF, code 8) was built for a C2 of 3.0 to 4.2 pF. The ring put
5.8 to 6.3 pF on ``vctrl``, and the divider added 0.7 to 1.3 ns of loop delay, so the margin fell to
53.4 degrees at ff. With C1/C2 near 16 the filter alone cannot give more than about 62 degrees, before
the 5 to 7 degrees that the delay takes at 4 MHz. We doubled C1 and lowered R, which puts the zero at
530 kHz and the pole at about 18 MHz, with the crossover near 3.9 MHz.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Item
     - First sizing
     - Second sizing
   * - R
     - 2.0 kohm, two 1 kohm rppd units, 2 um wide
     - 1.5 kohm, three 500 ohm rppd units (w 4 um, l 7.45 um)
   * - C1
     - 100 pF, 16 cap_cmim plates
     - 200 pF, 32 cap_cmim plates of 64.5 um, about 0.13 mm2
   * - Design point of the trim
     - code 8, 24 units, 2.0 mA
     - code 16, 32 units, 2.6 mA at tt
   * - Pump reference resistor
     - 4 kohm, four 1 kohm units
     - 4 kohm, eight units of the filter's 500 ohm resistor
   * - Replica switches of the matching loop
     - the switch drop of code 8
     - the switch drop of code 16; since the pump's match row (6aa5f44) a replica of four units at the
       switch drop of code 8, as the logic trims to 9 to 11
   * - Force ladder
     - 300 ohm, 4 mA while forcing
     - 150 ohm, 8 mA while forcing

The unit stays at 83 uA, so 32 units give 2.6 mA and the trim still spans 16 to 47 units. The
steering switches already carried 47 units. The ladder is halved because C1 doubled: ``vc1`` now settles
through about 50 ohm with a 10 ns time constant, and the gain count starts 76 ns after a force step.

Trim
----

The logic counts the ring's frequency at the low and high force levels (0.375 and 0.625 of the supply)
and sets the code so that (16 + code) times the counted step stays at its design value. We first took
the design value as 32 units at 215 MHz/V and 1.2 V, a step of 64.5 MHz, rounded to the nearest code and
clamped to 0 to 31; it is now 24 units on the same step (next section). Because the force levels and the pump's reference are both shares of the supply,
trimming on the counted step cancels the supply from Icp R Kvco. 215 MHz/V lies between the gains
measured at the three corners and keeps the design point at code 16 at typical.

Pulse gain and the trim's second centring
-----------------------------------------

The loop sees the pump's net charge a cycle for each second of phase error, not its DC current. The
deck ``benches/model_pump_gain.sp`` measures it: PFD, pump and bias at one code, ``vctrl`` and ``vc1``
held at a voltage, fb 30 ps ahead of ref and then 30 ps behind it; the slope of the mean current into
``vctrl`` is the pulse gain. At code 16 and 0.6 V it is a third above the DC current (hand runs of that
deck on the netlists of the a5668f4 sign-off run, schematic):

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - DC current, mA
     - Pulse gain, mA
     - Ratio
   * - tt
     - 2.610
     - 3.540
     - 1.36
   * - ss
     - 2.143
     - 2.875
     - 1.34
   * - ff
     - 3.190
     - 4.164
     - 1.31

In the whole loop (``cycles``, tt, a5668f4) the up pulse outgrows the dn pulse by about 1.3 ps for each
ps of phase error, and dn is a runt at small errors (it peaks at 0.9 V), so each ps of error moves more
charge than the DC current says. Where in the PFD and pump the extra charge arises is not found.

So the loop ran about a third faster than the model said, and the model's crossover, taken from the
DC current, was low by as much. We now count the pulse gain as Icp: the model bench takes it at the
lock span's ends for the crossover and margin, and the plant's pump unit is its share of the pulse
gain at code 16. The trim's design value falls from 2112 to 1584 (24 units at 66 counts), so that the
pulse gain of 24 units at 215 MHz/V gives the loop of the plan's 32. The trimmed code at tt falls from
18 to 9 in the model bench and from 23 to 13 in the ``cycles`` bench. The trim still spans 16 to 47
units, which now covers secant gains of 110 to 320 MHz/V, off centre; a pump unit a quarter smaller
would centre it again (not done). The pump bench's own loop figures below still take the DC current
at code 16, as a record of the second sizing, and the lock bench keeps its preset code 16, a loop
about a third faster than the trimmed one.

What the bench measures
-----------------------

The pump bench runs five plain decks (``pump_currents``, ``pump_offset``, ``pump_force``,
``pump_bias``, ``pump_passives``) beside the ring, and Python writes only the decks that depend on an
earlier run: the band search, the two ramps in the band it finds, and the spur runs.

- **Pump currents.** Up and down at code 16 with ``vctrl`` held at 0.3, 0.45, 0.6, 0.75 V and
  vdd - 0.3 V, and the same at codes 0 and 31. Icp of one unit along the window is the mean of up
  and down at code 16, over 32.
- **Filter.** R from its dc current and C1 from its admittance at 1 MHz, at the corner's models.
- **C2 and Kvco across the lock span (DR-1, DR-4).** In the lock band a source ramps ``vctrl`` at
  20 mV/ns, once up and once down, across mid-supply -0.18 to +0.18 V after 12 ns of lead. At each
  of mid-supply and its -0.13 V and +0.13 V ends, C2 is the mean current into ``vctrl`` over whole
  cycles between the centre -50 mV and +50 mV, over the ramp rate, and Kvco is the secant of the
  frequencies there. Up and down are averaged. The calibration's gain is the secant between the
  force levels on the same points.
- **Force settling (DR-7).** The force levels are stepped 3/8, 5/8, 3/8, 1/2 on the real filter with
  a 6.0 pF stand-in for C2. The error is ``vctrl`` (and ``vc1``) 76 ns after each step, when the gain
  count starts, against the value it settles to.
- **Static phase error and spur.** As in the first sizing, at code 16: the held-pump deck gives the
  static offset, and the spur runs null the pump's mean current by secant and read the 125 MHz
  ripple on ``vctrl``.
- **Loop as built.** ``eisrot.loop`` on the measured R, C1, Icp at the trimmed code, Kvco and C2,
  with a delay of T_ref/2 plus the PFD's ref-to-up delay from the spur run plus the divider bench's
  delay at the corner. It is worked at mid-supply, at both ends of the lock span with their own Kvco,
  C2 and Icp, and at the gain spread's ends (Kvco 0.8 and 1.2 times the mid-supply value, with C2
  15% above it), R3-1.

Results
-------

Every figure comes from ``signoff sim signoff/eisrot.toml pump --corner X`` on the schematic (bias,
cp, lpf, pfd, rtwo_cell, tap_buf and kick in the bench's cells, on the PFD in its final form),
one run at each of tt, ss and ff on the second sizing.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - ff
   * - Filter R, kohm (``filter_r_kohm``), and C1, pF (``filter_c1_pf``)
     - 1.501, 200.0
     - 1.674, 220.1
     - 1.347, 180.0
   * - Icp at code 16, mA (``icp_ma``), and Icp R, V (``icp_r_v``)
     - 2.601, 3.903
     - 2.129, 3.563
     - 3.181, 4.285
   * - Lock band, and frequency at mid-supply, GHz
     - 7, 4.016
     - 6, 3.986
     - 9, 4.004
   * - C2, pF, at mid-supply -0.13 V / mid / +0.13 V
     - 7.18 / 5.98 / 5.19
     - 6.96 / 5.87 / 5.11
     - 7.63 / 6.39 / 5.35
   * - Kvco, MHz/V, at mid-supply -0.13 V / mid / +0.13 V
     - 218.5 / 212.9 / 209.5
     - 233.8 / 220.8 / 216.2
     - 190.8 / 210.1 / 206.0
   * - Calibration gain, MHz/V, and counted step, MHz
     - 213.1, 63.94
     - 222.7, 63.48
     - 203.1, 63.98
   * - Trim code, and Icp there, mA
     - 16, 2.601
     - 17, 2.196
     - 16, 3.181
   * - PFD ref-to-up delay, ps, and loop delay, ns
     - 159, 5.09
     - 211, 5.51
     - 120, 4.80
   * - Crossover, MHz, and margin, degrees, at mid-supply
     - 3.96, 62.9
     - 3.85, 62.9
     - 4.27, 61.3
   * - The same at mid-supply -0.13 V
     - 3.89, 60.9
     - 3.92, 60.4
     - 3.73, 60.6
   * - The same at mid-supply +0.13 V
     - 3.98, 64.4
     - 3.86, 64.5
     - 4.31, 63.2
   * - The same at gain 0.8, C2 +15%
     - 3.18, 63.4
     - 3.09, 63.9
     - 3.43, 61.7
   * - The same at gain 1.2, C2 +15%
     - 4.63, 58.8
     - 4.51, 58.3
     - 4.99, 57.3
   * - Closed-loop -3 dB bandwidth, MHz, and peaking, dB, at mid-supply
     - 6.68, 0.96
     - 6.59, 0.82
     - 7.32, 1.10
   * - Reference spur, dBc (``spur_dbc``), limit -40
     - -93.4
     - -80.7
     - -89.3
   * - Static phase error, ps (``static_error_ps``), limit 20 (stretch)
     - 5.1
     - 11.1
     - 3.3
   * - Force error when the count starts, mV, ``vctrl`` / ``vc1``
     - 0.23 / 0.25
     - 1.44 / 1.56
     - 0.018 / 0.020
   * - Up and down mismatch, %, code 16 over the window; codes 0 and 31 over the window
     - 1.83; 3.87
     - 2.15; 4.08
     - 1.49; 5.12
   * - Supply current in loop mode and while forcing, mA
     - 3.13, 11.0
     - 2.64, 9.42
     - 3.78, 12.9
   * - Bench CPU time, s (``cpu_s``), and wall time, min
     - 1108, 11.3
     - 1063, 12.1
     - 1296, 14.2

What the figures say
--------------------

- **The loop meets the plan's targets at every corner after trim.** The crossover stays within
  3.09 to 4.99 MHz and the margin at 57.3 degrees or more over both ends of the lock span and
  the gain spread's ends. The tightest figure is the crossover at ff with the gain 20% high, 4.99 MHz
  against 5.0. Attempt 1 gave 53.4 degrees at ff at code 8 and mid-supply alone.
- **Icp R tracks the supply, but the pump's copy of ``iref`` does not hold exactly.** Icp at code 16
  is 30.7 units of ``iref`` at ss, 31.3 at tt and 32.4 at ff, because the sinks and their diode see
  different drain voltages, and ``iref`` R over the supply moves by -1.8% (ss) and +1.0% (ff). After
  trim the crossover at mid-supply is 3% below typical at ss and 8% above it at ff. The counted
  steps at ss and ff differ by under 1%, so the trim cannot tell the two apart, and that spread uses
  most of the room between 3.0 and 5.0 MHz.
- **C2 moves by 40% across the lock span**, from 7.0 to 7.6 pF at the low end to 5.1 to 5.4 pF at the
  high end, and Kvco moves by up to 9% (ff, low end). The margin at the low end is the lower of the
  two, 60.4 degrees at worst.
- **The new PFD is faster**: 120 to 211 ps of ref-to-up delay against 284 to 530 ps before, which
  shortens the loop delay by about 0.3 ns.
- **The force ladder settles ``vctrl`` to within 1.44 mV (ss)** when the count starts, 0.5% of a
  0.3 V step and 0.3 MHz of frequency, under the count's 0.98 MHz resolution, and 0.23 mV at tt.
- **Up and down match within 2.2% at code 16 over the window, but at codes 0 and 31 over the window
  they differ by up to 5.1% at ff** (3.9% at tt, 4.1% at ss), just past the 5% that the plan allows.
  After trim the codes are 16 and 17 at these corners, far from the ends.
- **The bias block draws 31 to 83 uA with ``en`` low** (``supply_slow_off_ua``), at every corner. The
  operating point at tt with ``en`` low shows ``nouta`` at 1.10 V and ``ndio`` at 0.99 V: ``xmgoff``
  holds ``nouta`` high, and the V/R amplifier's input pair conducts backwards from ``nouta`` into its
  mirror diode. It is not fixed in this sizing.
- **The spur is -81 to -93 dBc and the static phase error 3 to 11 ps**, as in the first sizing. Below
  about -75 dBc the spur rests on a residual of about 0.5 fC a cycle, so it is good to a few dB only.

Attempts at the phase margin
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Attempt
     - Sizing
     - Measured C2, Kvco and delay (schematic, pump bench)
     - Loop figures
   * - 1
     - R 2.0 kohm, C1 100 pF, code 8
     - 5.8 to 6.3 pF, 206 to 216 MHz/V, 4.96 to 5.83 ns
     - 53.4 degrees at ff, mid-supply, no trim or spread; 3.31 to 4.51 MHz
   * - 2
     - R 1.5 kohm, C1 200 pF, code 16, trim on the counted step
     - 5.1 to 7.6 pF across the lock span, 191 to 234 MHz/V, 4.80 to 5.51 ns
     - 57.3 degrees or more and 3.09 to 4.99 MHz at every corner, after trim, over both ends of the
       lock span and the gain spread's ends

Run time
--------

The bench takes 1060 to 1300 CPU seconds a corner (11 to 15 minutes of wall time on a shared machine),
against 425 to 460 s for the first sizing's bench. Timed by hand at tt, one thread each, two decks at
once: 290 s for each
31 ns ramp, 202 s for the currents deck (three trim codes across the window), 74 s for the static
error deck, 30 s for force settling, 26 s for the bias start-up, 46 s for each of two or three spur
runs, and about 60 s for the band search. The ramps cost most. They now reach the lock span's ends
and cost 9 s of CPU a simulated ns, against about 4 s for the first sizing's 18 ns ramps. The bench's
time limit is 35 minutes.

Not run
-------

- The loop with the logic's own trim: the code here is the bench's rounding of the counted step, not
  the 128-cycle count, and the current is the DC one. The logic holds (16 + code) times its
  128-cycle count difference at 1584 (24 units at 66 counts, above). The model bench owns
  ``bw_mhz`` and ``pm_deg`` after the logic's trim: since the review at the corners (R4-2, R4-3,
  R5-1) on the ring's settled gain, the varactors' lag as a pole on its slow share, and the pump's
  charge per ps of error at the static error (the transfer's slope there), each measured in its own
  run. The trim's design value, 1584, still holds the pulse gain of the first model runs; the
  transfer's slope at the static error lies within a few percent of it, since the PFD is unchanged
  (pending ``pfd_width_gain``).
- Mismatch samples, supply ripple, the crossings of the specification's ranges, and the closed loop
  in transistors on this sizing.
- Layout: every run is schematic; an extracted ring changes both C2 and Kvco.
