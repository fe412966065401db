Design review
=============

The plan was reviewed by reading before any design work. Each finding below was worked from the plan's
own numbers. The table keeps the failing case, its severity, the fix, and the test or run that covers
it. Where the covering part is not built yet, the row names that part and the item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Phase margin falls to 53 degrees nominal, 47 worst, once vctrl's own capacitance (2.6 to 3.4 pF)
       and the half-cycle sampling delay are counted; a model that reads C2 from the kit reports 62.
     - serious
     - No drawn C2; vctrl's measured capacitance is C2. R 2.0 kohm, C1 100 pF, Icp 2.0 mA,
       Kvco about 200 MHz/V. The loop is sized from measured C2 and Kvco with the delay counted.
     - ``tests/test_model.py`` and ``tests/test_loop.py`` (known loop: 3.95 MHz, 62.7 degrees, 57.0
       with 4 ns). The first sizing gave 53.4 degrees at ff (C2 5.8 to 6.3 pF); the second (R 1.5
       kohm, C1 200 pF, code 16) gives 57.3 degrees or more at every corner in the ``pump`` bench,
       over both ends of the lock span and the gain spread, and ``model.pm_deg`` holds the row
       after the logic's trim (``doc/loop_design.rst``).
   * - DR-2
     - A DC-coupled varactor follows its raw C-V step, so the local gain runs from 1.2 to 0.26 of the
       secant over the lock span, and the loop can run out of window.
     - serious
     - Varactor groups with staggered bias, coupled through cap_cmim and biased through rppd.
     - ``osc`` bench prints the local gain in 20 mV steps and ``gain_spread_pct`` over mid
       +-0.15 V at every corner. The ``model`` bench reads the local gain at both ends of the lock
       span (lock point +-0.13 V): 207 and 210 MHz/V (tt), 213 and 202 (ss), 187 and 197 (ff).
   * - DR-3
     - With no enable, the ring starts from noise in either sense long before the kick, and each retry
       meets a running wave.
     - serious
     - ``hold`` on ``rtwo_cell`` stops the pairs; it is released with the kick on one edge.
     - ``kick`` bench: a one-front wave seeded running the wrong way before the hold starts in the
       intended sense at tt, ss and ff (rows ``kick_sense``, ``kick_time``); the logic bench's
       ``backwards_start`` case takes the retry.
   * - DR-4
     - A four-count binary search can leave 48 MHz at ss where half the window pulls in only 38 MHz.
     - serious
     - One extra count of the neighbouring band; Kvco about 200 MHz/V for 2.5 steps of fine range.
     - ``osc`` bench prints each band's fine range and the least overlap; the logic bench runs the
       target at 5, 50 and 95% of a band step on both sides at every corner's table, printing the
       locked vctrl (all lock inside the window).
   * - DR-5
     - The lock counter reads 31, 32 or 33 with aligned edges, and accepts a 14 MHz error.
     - serious
     - Counter on the falling edge of ``fb_clk``; ``win`` from the PFD; 256 clean cycles.
     - ``pfd`` bench checks ``win`` for 1 ns of lead and of lag and none at 0 and +-100 ps
       (row ``pfd_win``); the logic bench sweeps fb -200 to +200 ps with dither (no ``lol``), rails
       the loop 14 MHz off (never locks) and slips once (``lol``).
   * - DR-6
     - The loop closed from a frozen divider state starts up to 8 ns off and from a rail.
     - moderate
     - ``div2`` has ``clr``; ``div_run`` and ``pfd_en`` release together.
     - ``lock``, ``settle`` and ``cycles`` close the loop on one edge; the logic bench starts from
       frozen states 0, 8, 16, 24 and 31 at every corner (all lock).
   * - DR-7
     - Force steps settle through R and C1 (247 ns against 76 ns of waiting), biasing the gain count.
     - moderate
     - Force switches drive both ``vctrl`` and ``vc1`` from a stiff ladder.
     - ``pump`` bench prints vctrl's error 76 ns after a force step.
   * - DR-8
     - "Loop bandwidth" read as crossover or as closed-loop -3 dB (6.0 to 6.8 MHz).
     - moderate
     - ``bw_mhz`` is the open-loop crossover; the -3 dB bandwidth and peaking go in the datasheet.
     - ``tests/test_loop.py`` checks that the -3 dB bandwidth exceeds the crossover and that both
       are in Hz.
   * - DR-9
     - CI time undercounted (``agree`` 17 to 25 minutes a corner).
     - moderate
     - ``agree`` starts in lock and compares 20 to 40 cycles; ``minutes`` set on long benches.
     - Bench CPU times recorded in the README. ``agree`` became part of ``cycles`` (R3-2).
   * - DR-10
     - A reversed three-front mode reads as the intended sense.
     - moderate
     - The first band count must fall between 3.3 and 4.8 GHz, else hold and kick again.
     - ``kick`` bench seeds a reversed three-front state at ff (it breaks up and the kick starts
       the intended sense); the logic bench's ``mode3_start`` case holds and kicks again.
   * - DR-11
     - Calibration end cases undefined (code 0 unmeasured, zero gain difference, trim wrap).
     - moderate
     - Final-band distance check, clamped trim, ``cal_fail``.
     - Logic bench: no band reaching 4.0 GHz, a gain three times and 0.3 times the design, and a
       zero difference each end in ``cal_fail`` without hanging.
   * - DR-12
     - The first TSPC stage at the top band at ss was not shown.
     - moderate
     - The first stage must divide 4.6 GHz at ss.
     - ``divider`` bench prints ``div_fmax_ghz`` at every corner (row ``divider_speed``).

Second review
-------------

A second reading of the plan and the specification found two more cases. Each was checked with the
shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - A loop calibrated at -40 C at the slow corner has about 28 MHz of window left, and heating the
       junction to 125 C moves the ring by about 51 MHz, so lock is lost in operation. Every row
       calibrates and measures at one temperature.
     - serious in the plan; does not hold for the ring as built
     - None needed so far. The rotary ring's frequency is set by the line's L and C, not by gate
       delay, and drifts far less than the plan assumed. At the slow corner (ss, 1.14 V) band 6 holds
       4.0 GHz at vctrl 0.587 V at -40 C and at 0.642 V at 125 C, a drift of about 12 MHz at
       212 MHz/V, so a loop calibrated at either extreme stays inside the 0.3 to 0.84 V window at the
       other. The line's R and C do not change with temperature in the model (``metal_r`` and
       ``metal_c`` are process scalings), which this figure leaves out.
     - ``osc`` bench at ss with ``--at temp=-40,125`` (schematic). The closed-loop run calibrated at
       each extreme that holds lock at the other needs the logic and the model, and is pending
       (``cold_hot_calibration``).
   * - R2-2
     - A PFD that flags a wide pulse only while the pulse lasts shows ``win`` low at the next
       reference edge for lags from 0.5 ns to nearly a cycle, so lock is declared on a loop that is
       not settled.
     - serious
     - Fixed in the PFD. Two flip-flops sample up and dn 0.5 ns after each rises, so ``win`` is a
       level held for one full cycle, across the reference edge at which the logic samples it.
     - ``pfd`` bench, transistors, at every corner: ``win`` read at the next reference edge is 1 for
       1 ns of lead and of lag and 0 at 0 and +-100 ps (row ``pfd_win``, 5 of 5).

Review of the revision after the first loop
-------------------------------------------

The plan was revised with the first loop's measurements and read again. The loop was resized and the
benches were rearranged as below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - At 0.8 of the gain a 3.6 MHz crossover falls to 2.9 MHz, below 3.0, leaving no room for
       the bandwidth error budget.
     - serious
     - C1 200 pF, R 1.5 kohm, Icp 2.6 mA at trim code 16, crossover centred near 3.9 MHz. The
       pump's pulse gain is a third above its DC current, so the trim now holds 24 units (not 32)
       at 66 counts of the 128-cycle step (215 MHz/V at 1.2 V).
     - ``pump`` bench: 3.09 to 4.99 MHz and at least 57.3 degrees over the lock span's ends and the
       gain at 0.8 and 1.2 with C2 +15%, at tt, ss and ff (schematic). ``model`` bench (model on
       blocks simulated at each corner, the pump taken at its pulse gain) after the logic's trim, worst
       over the lock span, ``signoff sim`` on f12738c: 4.16, 3.68 and 4.28 MHz, 61.1, 63.4 and 61.2
       degrees at tt, ss and ff; at the gain spread's ends 3.15 to 4.68 MHz and at least 57.7
       degrees. The fault ``cp_unit_halved`` (pump unit halved) took ``bw_mhz`` to 2.08 MHz at tt in
       the a5668f4 sign-off run, since the trim counts the ring's gain and not the pump; it now runs
       with ``--release`` only, and a ``signoff sim`` of the model bench at tt with the patch on
       583943b gives 2.17 MHz.
   * - R3-2
     - The sign-off does not fit CI's 120 minutes on a smaller machine.
     - serious
     - ``agree`` merged into ``cycles``; the runner keeps only the saved vectors (100 MB against
       4.4 GB); the PFD has 58 hand-sized devices instead of 222 in kit cells; the lock bench runs
       a 5 ps step with ``trtol=30`` and starts from the mid force level, a 0.4 ns step and an end
       check every cycle (30 cycles, 44 CPU minutes, from 63); the model bench's seeded states,
       ramps and kicks were shortened (21 to 29 CPU minutes a corner, from about 36); the kick
       bench runs two decks at once, so its fault reruns it in 11 minutes.
     - The README's CPU table and CI time from the sign-off run: 87 minutes on a clean clone of
       1b0ec43 on 8 cores. Not met: the whole is over 6 CPU hours, the ``lock``, ``model`` and
       ``cycles`` benches are over their plans (pending ``bench_cpu``), and the model-row fault
       runs with ``--release`` only. Not run on a machine with fewer cores.
   * - R3-3
     - With hold quenching the ring, no seeded state can honestly need a retry.
     - serious
     - None found. The ``model`` bench kicks ten seeded states in transistors (quiet, running each
       way before the hold, random line voltages); hold leaves under 1.1 uV of swing, and every
       first kick starts the intended sense. No transistor failure (early release, slow kick,
       mismatch) was found that needs the retry, at tt, ss or ff.
     - ``model.sense_retries`` is 0 and ``sequencer_retry`` stays pending with this analysis. The
       retry itself is shown by the logic bench's ``backwards_start`` and ``mode3_start`` cases.
   * - R3-4
     - Over ten cycles the agreement row hardly tells one sampling model from another.
     - moderate
     - ``cycles`` compares its ten cycles and prints the crossover and damping fitted to the
       transistor error sequence beside the model's. The T_ref/2 reading did not hold: with it,
       the secant gain and the DC current the model lagged the transistors by a third (32.9, 45.8
       and 22.4% at a5668f4). The step response is now the sampled loop (each edge's charge at
       once, after the PFD delay and the divider's latency), on the pump's pulse gain and the
       ring's gain on a ramp at the lock voltage. Crossover and margin keep T_ref/2 as delay.
     - ``cycles.step_error_pct``, ``signoff sim`` on f12738c: 4.6, 18.4 and 37.1% at tt,
       ss and ff (the delay reading on the same runs: 28.5, 46.6 and 13.6%). Fitted to
       the transistors 3.63, 4.38 and 2.78 MHz with damping 0.51, 0.43 and 0.38,
       the model's 3.75, 4.04 and 5.68 MHz with 0.69, 0.72 and 0.86. At ff the model runs ahead:
       in that run the pump moves 0.7 to 0.8 of the pulse gain's charge for errors of 20 to 100 ps,
       and the ramp's gain (251 MHz/V) lies above the loop's own frequency against vctrl (about
       230). The row stays pending at ff (attempt 3).
   * - R3-5
     - The loop closes with 1.3 to 1.7 ns of lag, and the first pulses leave the window.
     - moderate
     - The divider's clear presets its count to 5, so the first fb edge comes 27 counts after
       release; the logic subtracts the preset from its counts.
     - ``divider`` bench prints the release offset over eight ring phases: -336 to -118 ps (tt),
       +218 to +436 ps (ss), -546 to -327 ps (ff), so ff misses 0.5 ns by 46 ps. The logic bench's
       closure cases keep vctrl in the window at tt and ss; ff is a listed miss
       (``closure_window_ff`` in ``signoff/pending``).

Review at the corners
---------------------

The loop at every corner was read again and rerun outside CI (R4), and the revised plan was read
once more (R5). Figures below are schematic, from ``signoff sim`` runs on the branches named, unless
the sign-off run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4-1
     - At ss and -40 C a kick in band 14 or 15 leaves taps dead; ``dirdet`` keeps a stale reading and
       nothing flags it.
     - serious
     - Every kick (cold start, restart, each retry) fires in band 8, and band overrides wait for the
       start check. ``dirdet`` gains ``taps_ok``: a gated Schmitt trigger, a timer and a
       seen/fault latch pair per tap, cleared by ``en`` low; a dead tap is a failed start, and
       ``taps_ok`` is read again in the final band before the loop closes.
     - ``doc/crossings.rst``: band 8 starts cleanly at ss and -40 C and at ff, 125 C and 1.14 V;
       band 15 at ss and -40 C reproduces the dead taps. ``dirdet`` deck ``taps_unit`` 13 of 13 at
       tt, ss, ff and ss at -40 C (row ``dirdet_taps``); ``detect`` reads ``taps_ok`` 1 on the
       running ring and 0 with tap 2's buffer held at mid-supply, 2 of 2 at tt, ss and ff (row
       ``detect_taps``); logic-bench cases ``dead_tap_retry``, ``dead_taps_always``,
       ``final_band_dead``.
   * - R4-2
     - The ring's gain was read three ways, up to 32% apart.
     - serious
     - ``eisrot.measure.settled_gain``: the slope at a voltage from settled points. The ``osc``
       bench's local gain and the ``model`` bench's Kvco (held runs at +-30 mV about the lock
       voltage and the lock span's ends) use it; the model bench prints the ramp's gain beside it.
     - Unit tests on a known parabola. ``model`` at tt, ss, ff (sign-off run of 2b063bb): settled 203.9,
       229.3, 177.8 MHz/V at the lock voltage against the ramp's 200.8, 215.2, 184.4. At ss the
       settled runs read up to 10% above the ``osc`` bench's steps (211 to 215), cause not found.
       The ``cycles`` bench takes it from held runs at +-30 mV at the osc bench's 3 ps step
       (``signoff sim`` of ada2d40: 206.2, 228.5, 188.0 MHz/V); the ``pump`` bench still takes a
       ramp's (pending ``ring_gain_one_routine``).
   * - R4-3
     - The pump's charge is not linear in the phase error.
     - serious
     - The ``pump`` and ``model`` benches measure the charge per cycle against phase error over
       +-150 ps (``eisrot.pump_measure``); ``bw_mhz`` and ``pm_deg`` take its slope at the static
       error, and the model has a step response through the table
       (``Loop.transfer_step_errors``). The PFD was not made linear.
     - ``pump`` at tt, ss, ff (sign-off run of 2b063bb): net charge per ps of error at the
       bench's trim code 0.419, 0.352, 0.508 uA/ps at zero and 0.29 to 0.38 at +-100 ps; ``pfd`` width gain 1.13 to 1.18
       at zero and 1.03 to 1.23 over +-200 ps, against the 5% asked (pending
       ``pfd_width_gain``).
   * - R4-4
     - The agreement row compares a step response with a loop that was not settled.
     - serious
     - The ``cycles`` bench runs the whole loop twice from one operating point, with and without the
       75 ps step, and the model runs both cases through the pump's transfer from the
       transistors' close error; ``step_error_pct`` compares the two differences (attempt 4).
     - ``model_agreement`` met: 10.62, 6.04, 2.76% at tt, ss, ff (``signoff sim`` of ada2d40); a single
       run against its model reads 18.0, 33.0, 7.1%. ``doc/agreement.png`` shows both runs, the model
       and the differences at the corner that agrees worst.
   * - R4-5
     - Lock on a cycle with a slip; a slip lost under a ``lol`` clear; the trim override skips the
       trim's check; ``win`` through one flip-flop; a restart cuts the bias wait.
     - serious
     - Fixed in ``rtl/eisrot_lock_detect.sv``, ``eisrot_sequencer.sv`` and ``eisrot_ctrl.sv`` as
       the architecture's Logic section says.
     - Logic-bench cases ``win_on_256th_cycle``, ``slip_on_256th_cycle``, ``slip_with_lol_clear``,
       ``win_synchronizer``, ``trim_override_reversed``, ``trim_override_zero_gain``,
       ``trim_override_cleared``, ``restart_in_bias``; each failed on the old RTL and passes now.
   * - R4-6
     - The divider's release misses +-500 ps at ff (-546 ps).
     - moderate
     - Tried, not landed: a synchronous copy of the count's low bits marks the wrap and three
       ring-clocked flip-flops delay fb (+128 to +347 ps at tt, -29 to +190 ps at ff by hand), but
       at ss the first count pulse after release is an 80 ps runt that the ripple counts and the
       copy misses, so fb never toggled. Kept in the history of branch ``divider`` (b8eada4,
       reverted).
     - Pending ``closure_window_ff`` with the runt in ``div_in`` noted.
   * - R4-7
     - The bias starts slowly and leaks when disabled.
     - moderate
     - Four core units at the same density, a full-swing start-up kick, a preset of the output
       device released at four core units, and a foot switch on the amplifier's load mirror.
     - ``pump`` bench (``bias_fast_half_us``, ``bias_fast_settle_us``, disabled current): half
       current at 14.0, 16.4, 11.8 ns and within 5% at 38.3, 43.1, 32.7 ns (tt, ss, ff, sign-off
       run of 2b063bb), 31, 378 and 16 nA with ``en`` low; iref within 0.17% of before.
   * - R5-1
     - The varactors' lag is a loop pole that the margin leaves out.
     - serious
     - The ``osc`` and ``model`` benches step vctrl by 30 mV in the lock band and fit a fast and a
       slow part; ``model.Loop`` takes the slow part as a pole on that share of the gain.
     - ``osc`` (sign-off run of 2b063bb): 80, 85, 78% of the change within 1 ns, slow share 0.20
       to 0.25 with 2.4 to 4.4 ns. ``pm_deg`` 59.1, 62.4, 59.4 degrees with the lag; ``pm_no_lag_deg`` 60.8, 63.4, 60.9: the lag costs 1.0 to 1.7 degrees.
   * - R5-2
     - A second twenty-cycle whole-loop run breaks the CPU budget.
     - serious
     - Two runs of ten cycles after the step, run at once (two ngspice), and the model through the
       pump's transfer on the same two cases (see R4-4).
     - ``cycles`` CPU 1367, 1581 and 2552 s at ss, tt and ff in ``signoff sim`` runs on a busy machine;
       the README gives the figures of the quiet sign-off run.
   * - R5-3
     - Making the PFD linear lowers the loop gain by a third unless the trim follows.
     - serious
     - The PFD was not changed, so the trim's design value (24 units at 66 counts) still holds the
       measured slope within a few percent; the model takes the slope at the static error.
     - ``model.bw_mhz`` after trim at both ends of the lock span; pending ``pfd_width_gain``.
   * - R5-4
     - The middle-band kick guarded only a cold start.
     - serious
     - Restarts and retries kick in band 8, overrides wait for the start check, ``taps_ok`` is read
       again in the final band.
     - Logic-bench cases ``restart_kick_band`` and ``override_15_kick_band`` (kicks in band 8, then
       reads in band 15); the running ring stepped from band 8 into band 15 at ss and -40 C keeps
       every tap at full swing (``doc/crossings.rst``).

Review after the drawn core
---------------------------

A review of the landed sign-off (ba9b733) found the faults below (R6). Figures are from ``signoff
sim`` runs on the branches merged at 59f0c01, on the extracted cell before the strap band's change
unless the sign-off run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R6-1
     - ``lock`` ran at trim 16 while the logic trims to code 10 at tt; the model gave 49.8 to 54.5 ps
       there against 50.
     - serious
     - The lock bench finds the band (nearest 4.0 GHz at mid-supply) and the trim from its own ring
       at its own step, the trim from the ring held at each force level from the start, as the
       logic counts after its wait (``eisrot.calibration``); ``cycles`` uses the same routines.
       The release run's short windows had read 54 counts (trim 13) against the settled 63 (trim 9).
     - ``lock`` prints ``lock_band``, ``gain_count_difference``, ``trim_code``: band 7, 63 counts,
       trim 9, 39.88 ps over cycles 20 to 39 at 3 ps (9af6893). At 1.5 ps the band becomes 8 and
       the residual 299.7 ps: pending ``lock_start_offset``. Sign-off run of 57c0659 on the new cell:
       band 7 (6.0 MHz slow at mid-supply), 62 counts, trim 10, 119.08 ps (pending
       ``lock_typical``, attempt 1).
   * - R6-2
     - Every whole-loop deck ran at 5 ps, where the ring's held gain at ff read 1.58 times its
       converged value.
     - serious
     - ``lock`` and every ``cycles`` deck run at 3 ps, the longest step within 0.5% of the 1.5 ps
       gain at every corner (held gain 238.30, 213.66, 196.12 MHz/V at 3 ps against 239.15,
       213.66, 196.33 at 1.5 ps at ss, tt, ff; 4 ps reads -0.64% at ss); both print
       ``time_step_ps``.
     - ``cycles`` at 3 ps (7b0f8d2): 320 cycles, ``error_drop_ps`` 123.5, 97.5, 90.1,
       ``step_error_pct`` 5.82, 2.38, 1.98 at ss, tt, ff.
   * - R6-3
     - ``pump`` held 2112 units x MHz/V against the logic's 1584; spur, offset and match decks did
       not run at the trim and lock voltage; ``pump_match`` took code 9 and 0.576 V from constants.
     - moderate
     - One routine (``pump_blocks.calibration``) gives the logic's trim and the lock voltage from the
       ring of the run; ``pump_match`` runs it on each sample's own ring. The lock span's loop
       figures left the pump bench for ``loop``.
     - ``pump`` (ce214ca): trim 9, 10, 9; spur -89.9, -81.9, -87.6 dBc; static error 6.53, 7.22,
       4.23 ps; ``pump_match`` 0.02 to 2.24% over 20 samples, trim 9 in each.
   * - R6-4
     - C2 taken at the lock point only; the model compared in ``cycles`` had no varactor lag.
     - moderate
     - Each span end's loop takes its own C2 from the ramps; ``cycles`` measures the lag in its
       own held decks and its model carries it (``step.LaggedLoop``).
     - ``model`` at tt: ``pm_deg`` 57.31 to 56.08 degrees (9b412e0, old cell); ``cycles``
       prints the lag and ``step_error_no_lag_pct`` beside ``step_error_pct``.
   * - R6-5
     - Flicker summed as one amplitude over devices, so NMOS and PMOS cancelled.
     - moderate
     - Each device's (mean of h times its amplitude) squared is summed.
     - ``tests/test_noise.py``: a two-device case of known answer in both orders; ``model`` at tt:
       the ring at the output 8.6 dB higher at 10 kHz, jitter 0.281 ps unchanged.
   * - R6-6
     - The finger merge summed Magic's junctions onto one varactor (about 1 pF on vctrl).
     - serious
     - The merge drops ad, as, pd and ps; the kit computes them.
     - ``tests/test_layout_netlist.py`` (a drain-equals-source finger group); C2 at tt 7.435 to
       5.654 pF (model bench, 25ae392); ``rtwo_cell`` SIGNOFF PASS.
   * - R6-7
     - The pair's halves reached the supplies through different wiring (pmos source 15.5 against
       7.4 ohm).
     - serious
     - Strap band vdd, vss, signals, vss, vdd on Metal2 in each half.
     - ``tests/test_layout_paths.py`` reads the GDS: 4.61 and 4.62 ohm in both halves; a drawn case
       with unequal halves fails.
   * - R6-8
     - Supply jogs at 1.8 to 2.1 mA/um against 2; Metal1 source bars at 1 mA/um.
     - moderate
     - 1.5 um bars, 0.30 um finger Metal1, 1.11 um jogs (0.56 and 0.65 of the limits at ff).
     - ``core`` prints each cell's supply current (1.259, 1.006, 1.427 mA at tt, ss, ff); project row
       ``cell_supply`` at most 1.7 mA.
   * - R6-9
     - The model-row fault ran only with ``--release``; CI took 119 minutes on a slower machine.
     - serious
     - A ``loop`` bench (``eisrot.blocks``, the model bench's routines) gives ``bw_mhz`` and
       ``pm_deg``; project rows ``loop_bench_bw`` and ``loop_bench_pm``; ``cp_unit_halved`` fails
       ``spec:loop_bench_bw`` in every run. The model bench runs its two decks at once.
     - Under the fault the loop bench reads 2.42, 2.16, 2.45 MHz at tt, ss, ff (9b412e0 patched).
       CI time and CPU: README.
   * - R6-10
     - The divider failed at ss with 5 um more gate on p0, and its bench drove it from 50 ohm.
     - moderate
     - The divider bench drives it through tap buffer 0 with p0's loop loads and the ring's tap wave;
       the tap buffer's second stage is 4.2/12.6 um; div_in reads p0 through an input buffer.
     - ``divider`` (27db8ab): p0 5.65 to 93.75% at ss, 7.69 to 91.28% with the 4.8 um stack;
       ``div_fmax_ghz`` 4.0 at ss; after the div_in and div2 repair (e8d1089) 4.6, 5.0, 7.2 GHz at
       ss, tt, ff, p0 4.51 to 94.79% at ss.
   * - R6-11
     - ``phase_spacing`` stopped at the plan's budgets.
     - serious
     - Not taken this session (the spine's issue comes after this one).
     - Pending ``phase_spacing``.
   * - R6-12
     - Retries at 125 C (tt, ff) read a dead tap: ``det_en`` ran during the long kick.
     - serious
     - ``det_en`` rises one cycle after the kick.
     - ``retry`` bench, rows ``retry_*``; fault ``detector_on_kick``.

Review after the honest-loop landing
------------------------------------

Of this review we have taken one case so far, for CI time; the others stand with the issues that
carry them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R7-10
     - CI cannot reach its aim as structured.
     - serious
     - Taken: the pump transfer decks of ``model`` and ``loop`` over -+40 ps (246 of 438 ns),
       ``osc`` without its lag run, which fed no row, and one ngspice a bench. Not taken: merged
       benches, and the unstepped ``cycles`` run, which waits for the presets of R7-1 and R7-2.
     - Clean-clone run of 97d1879: 89 minutes; CI time in the README and pending ``ci_time``.
