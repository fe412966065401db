Loop design
===========

This is the loop's first sizing from measured blocks. The pump bench (``benches/pump.py``) measures
the oscillator's side of the loop with the ring in transistors, the reference spur with the PFD, pump
and filter in transistors, and works out the loop as built with ``eisrot.loop``. The model bench will
own ``bw_mhz`` and ``pm_deg``, after trim and at both ends of the lock span; the figures here are the
loop at trim code 8, at mid-supply, before calibration.

Every figure below comes from ``signoff sim CONFIG pump --corner X`` on the schematic, with ``bias``,
``cp``, ``lpf``, ``pfd``, ``rtwo_cell``, ``tap_buf`` and ``kick`` in the bench's cells, one run at each
of tt, ss and ff. The sign-off run of the committed blocks (``signoff run signoff/eisrot.toml``)
gave the same C2, Kvco, spur and loop figures at all three corners.

What the bench measures
-----------------------

- **Lock band.** The ring runs at vctrl = mid-supply, one band code each 1.5 ns, starting from the last
  band found at the corner and its neighbours. The band whose frequency lies nearest 4.0 GHz is the lock
  band. A neighbour that was not run is taken one step on; it is run only when that guess is a close
  call.
- **C2, vctrl's capacitance with the ring running (DR-1).** In the lock band the ring starts by hold
  and kick, and a source drives vctrl directly with a linear ramp of 20 mV/ns, once up and once down.
  C2 is the mean current into vctrl over whole oscillator cycles, from mid-supply -50 mV to +50 mV,
  over the ramp rate. The mean of the up and down values cancels what flows the same way in both
  (leakage and the ring's start-up drift, ``vctrl_common_ua``).
- **Kvco.** In the same two runs, the frequency of ``p0`` (``eisrot.measure.frequency``) over 2 ns
  centred where the ramp passes mid-supply -50 mV and +50 mV; Kvco is the secant, averaged over both
  runs.
- **Reference spur.** PFD, pump (code 8, force 00), filter and a cap_cmim equal to the measured C2 on
  vctrl, with bias from the bias block; ref and fb at 125 MHz from 50 ohm sources with 100 ps edges,
  14 cycles, the last 8 measured. The fb offset starts from the static phase error of the held-pump
  deck and is corrected by secant until the drift of vctrl, read as offset through the held pump's
  slope, is within 0.25 ps of zero mean current. ``eisrot.spur`` takes the 125 MHz component A1 over
  the last 8 whole cycles and gives the narrow-band FM sideband, 20 log10(Kvco A1 / (2 f_ref)).
- **Loop as built.** R 2.0 kohm, C1 100 pF, Icp at code 8 (mean of up and down at mid-supply), the
  measured Kvco and C2, N = 32, and a delay of T_ref/2 plus the PFD's ref-to-up delay (measured in the
  spur run) plus the divider's delay (``div_delay_ps`` of the divider bench at the same corner, not
  simulated in the pump bench). ``eisrot.loop`` gives the crossover, the phase margin there, the
  closed-loop -3 dB bandwidth and its peaking, and ``size_filter`` proposes R, C1 and Icp (24 units)
  for a 4.0 MHz crossover with the zero at 0.2 of it.

Two findings set the method.

- A branch of the varactor bias (``rtwo_cell`` gate resistors and the ``t0``/``t1`` divider) settles
  with about 4 ns. A ramp started just before the window reads C2 and Kvco low, so the ramp runs 12 ns
  before the window. Checked at tt on the same ring state, 10 mV/ns with 20 ns of lead read C2
  5.93 pF and Kvco 210 MHz/V, 0.7% and 0.9% above the bench. On an earlier state, 8 ns of lead read
  C2 1% and Kvco 3% below 10 mV/ns with 16 ns of lead.
- The pump's mean current is a small difference of two charges of about 400 fC per cycle. With the
  default reltol and a 50 ps step limit the fb offset that nulls it moved by 1.3 ps at tt against
  reltol 1e-4, and by 2.2 ps against a 10 ps step limit (reltol 1e-4 and the 10 ps limit still differ
  by 0.9 ps). The spur decks run at reltol 1e-4, which costs half of the 10 ps limit's time. A1 at the
  zero is less sensitive: 0.163, 0.145 and 0.142 mV for the three settings (earlier ring state, C2
  4.2 pF).

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Lock band (``lock_band``)
     - 7
     - 6
     - 9
   * - Frequency at mid-supply in the lock band, GHz (``f_mid_ghz``)
     - 4.020
     - 3.988
     - 4.008
   * - C2, pF (``vctrl_cap_pf``), ramp up / down
     - 5.89 (6.08 / 5.70)
     - 5.80 (5.99 / 5.62)
     - 6.30 (6.56 / 6.05)
   * - Kvco, MHz/V (``kvco_mhz_per_v``)
     - 208.2
     - 215.9
     - 206.3
   * - Icp at code 8, mA (``icp_ma``)
     - 1.988
     - 1.628
     - 2.425
   * - PFD ref-to-up delay, ps (``pfd_delay_ps``)
     - 386
     - 530
     - 284
   * - Divider delay, ps (divider bench)
     - 932
     - 1300
     - 684
   * - Loop delay, ns (``loop_delay_ns``)
     - 5.32
     - 5.83
     - 4.96
   * - Crossover, MHz (``loop_fc_mhz``)
     - 3.84
     - 3.31
     - 4.51
   * - Phase margin, degrees (``loop_pm_deg``)
     - 55.9
     - 56.7
     - 53.4
   * - Closed-loop -3 dB bandwidth, MHz (``loop_f3db_mhz``)
     - 6.84
     - 5.78
     - 8.25
   * - Peaking, dB (``loop_peaking_db``)
     - 1.56
     - 1.70
     - 1.49
   * - fb offset at zero mean current, ps (``spur_offset_ps``); held-pump deck
     - 7.78; 6.33
     - 13.78; 11.31
     - 5.92; 1.98
   * - Ripple A1 at 125 MHz, mV (``spur_ripple_mv``)
     - 0.105
     - 0.068
     - 0.097
   * - Reference spur, dBc (``spur_dbc``), limit -40
     - -81.2
     - -84.6
     - -82.0
   * - ``size_filter``, 4.0 MHz, zero at 0.2: R kohm, C1 pF, Icp mA, margin
     - 2.11, 94.5, 1.99, 54.7
     - 2.01, 98.7, 1.99, 54.8
     - 2.15, 92.5, 1.99, 53.8
   * - Bench CPU time, s (``cpu_s``)
     - 425
     - 452
     - 460

What the figures say
--------------------

- **C2 is 5.8 to 6.3 pF, above the plan's 3.0 to 4.2 pF (DR-1 is open again).** The filter pole
  moves from about 23 MHz to about 14 MHz. The loop as built keeps 53.4 degrees at ff, below the
  55-degree limit, before any spread.
- **The loop delay is about 1 ns longer than the plan's T_ref/2 + 0.4 ns.** The divider adds 0.7 to
  1.3 ns and the PFD 0.3 to 0.5 ns. Over gain +-21% and R and C1 +-10% with the plan's 2.0 mA and
  200 MHz/V, ``eisrot.loop`` gives a worst margin of about 51 degrees at each corner with the measured
  C2 and delay. With the ss delay (5.83 ns) the same spread keeps 55 degrees only for C2 up to
  4.2 pF.
- **``size_filter`` cannot restore the margin at 4 MHz.** It keeps R near 2.1 kohm and C1 near
  95 pF, with 53.8 to 54.8 degrees nominal. A lower zero helps little: at 0.1 of the crossover
  (C1 190 pF) the worst case rises by 4 degrees. C2 has to come down toward the plan's range, or the
  crossover or the delay has to.
- **Kvco is 206 to 216 MHz/V**, within the plan's "about 200", so the gain side of the budget holds.
- **The spur is -81 to -85 dBc**, far below the -40 dBc limit and the -55 dBc aim. Below about
  -75 dBc the figure rests on a residual of about 0.5 fC per cycle, so it is good to a few dB only.
- **The zero-current fb offset in the loop is 1.5 to 4 ps later than the held-pump deck reads**, mostly
  from that deck's default tolerance; ``static_error_ps`` (held pump) reads 11.3 ps at ss where the
  loop's offset is 13.8 ps, under the 20 ps limit either way.

Run time
--------

The bench takes 7 to 8 CPU minutes a corner, against 3 in the plan's bench table: about 150 s for the
pump decks that were there before, 30 s for the band search, 150 s for the two ramps and 85 to 110 s
for three or four spur runs. A lead of 8 ns saves 30 s and reads Kvco about 3% low; a 0.5 ps spur
tolerance saves one spur run and moves A1 by up to about 15%.

Not run
-------

- The model bench: ``bw_mhz`` and ``pm_deg`` after trim, at both ends of the lock span, with the
  bandwidth error budget. The figures here are at code 8 and mid-supply only.
- C2 and Kvco at the ends of the lock span; C2 falls from about 4.4 to 3.9 pF over 0.55 to 0.65 V on
  the earlier ring state, so it moves along the window.
- Leakage in lock: the spur run nulls the pump's mean current, while in a loop the pump supplies the
  ring's leakage into vctrl; that leakage was not separated from the start-up drift.
- Layout: all runs are schematic; an extracted ring changes both C2 and Kvco.
- Mismatch samples, supply ripple, and the closed loop in transistors.
