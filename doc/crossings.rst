Crossings
=========

Runs of the blocks' short benches at the crossings of the specification's ranges, outside CI
(R4-1). The kick comes first; the other blocks' benches at the crossings, the mismatch rows and the
calibration at both ends of the temperature range follow it. Every figure of the kick's sections is from
the schematic (transistors with estimated wire loads), from ``signoff sim`` on branch ``kick`` at
commit 84942f0 (the long-kick runs at 54bea33, which adds that setting only), with
``spice/dirdet.sp`` still the two-input detector; the last sections repeat the CI bench, band 8 at
both crossings, the band step and the mismatch run with the detector's new ports (873937a). Since
71449e0 the detector reads tap 0's activity on p4, not p0 (its load on p0 stopped the divider at
ss); the runs here were not repeated with that wiring.

Kick bench
----------

The ``kick`` bench holds the ring one reference cycle (8 ns) from a seeded state, releases it with
the short kick, and runs 13 ns. Every state kicks in the middle band, 8, as the logic now does
(R4-1, R5-4); the states keep their seeded waves: one turning the wrong way for 3 ns before the
hold, random line voltages, and at ff the reversed three-front mode. A state counts as intended
when the ring rotates steadily in the intended sense within 13 ns and each of the eight tap buffer
outputs swings over 80% of the supply in the last 2.5 ns.

Each run prints, for each state, the swing of each tap over the last 2.5 ns (buffer output
``p0`` to ``p7`` and its line node ``la0``, ``la8``, ``la16``, ``la24``, ``lb0`` to ``lb24``), and the
lags of ``p1`` to ``p3`` after ``p0`` (median over the periods of ``p0`` in that window).
Five settings of the environment select a run; unset, the bench is the CI run.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Effect
   * - ``EISROT_KICK_BAND``
     - 0 to 15 (8)
     - band of every kick
   * - ``EISROT_KICK_STATES``
     - state names, with commas (all)
     - these seeded states only
   * - ``EISROT_KICK_STEP``
     - 0 to 15 (none)
     - the running ring steps into this band 10 ns after the kick and runs 13 ns more
   * - ``EISROT_KICK_RETRY``
     - 0 or 1 (0)
     - a state that failed is kicked again from the hold with ``long`` high
   * - ``EISROT_KICK_LONG``
     - 0 or 1 (0)
     - the first kick is the long one, as in a retry

``benches/kick_crossings.py NAME`` runs one of the runs below into ``build/crossings/NAME`` (two
ngspice processes at a time), and ``benches/kick_crossings.py --table NAME`` prints its table from
the run folders. The crossings are ss at -40 C (1.14 V: the slow corner's process and supply, the
cold end) and ff at 125 C and 1.14 V (``--at temp=125 --at vdd=1.14``).

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - ``ss_cold_band0``, ``_band8``, ``_band15``
     - ``EISROT_KICK_BAND=0`` (none, ``15``) ``signoff sim signoff/eisrot.toml kick --corner ss --at temp=-40 -j 1``
   * - ``ff_hot_band0``, ``_band8``, ``_band15``
     - ``EISROT_KICK_BAND=0`` (none, ``15``) ``signoff sim signoff/eisrot.toml kick --corner ff --at temp=125 --at vdd=1.14 -j 1``
   * - ``ss_cold_step15``
     - ``EISROT_KICK_STATES=random1,random2 EISROT_KICK_STEP=15 signoff sim signoff/eisrot.toml kick --corner ss --at temp=-40 -j 1``
   * - ``ss_cold_long8``, ``_long15``
     - ``EISROT_KICK_STATES=random1 EISROT_KICK_LONG=1`` (``EISROT_KICK_BAND=15``) ``signoff sim signoff/eisrot.toml kick --corner ss --at temp=-40 -j 1``
   * - ``ss_cold_mismatch``
     - ``EISROT_KICK_STATES=random1 EISROT_KICK_RETRY=1 signoff sim signoff/eisrot.toml kick --corner ss --at temp=-40 --samples 20 -j 2``

Kick at the crossings
---------------------

In each band the three seeded states gave the same figures to within 0.3 ns of rotation and 6 mV of
swing: the hold leaves under 1 uV on the line (R3-3), so every state meets the same quiet ring.
Swings are the range over the eight taps; CPU is ngspice's analysis time of the three decks.

.. list-table::
   :header-rows: 1

   * - Crossing, band
     - Intended
     - Rotation, ns
     - Buffer output swing, mV
     - Line node swing, mV
     - Lags of p1, p2, p3, degrees
     - Frequency, GHz
     - CPU, s
   * - ss, -40 C, 0
     - 3 of 3
     - 2.07 to 2.08
     - 1294 to 1329
     - 1028 to 1036
     - 40.9, 90.5, 130.6
     - 4.328
     - 342
   * - ss, -40 C, 8
     - 3 of 3
     - 2.52 to 2.77
     - 1286 to 1315
     - 983 to 991
     - 41.2, 90.5, 131.1
     - 3.900
     - 240
   * - ss, -40 C, 15
     - 0 of 3
     - none
     - p2 and p6 20 to 25; p1 and p5 1066 to 1073; others 1271 to 1311
     - p2 and p6 128 to 136; p1 and p5 739 to 740; others 857 to 1019
     - 46.4 to 46.9, none, 191.6
     - 3.612
     - 202
   * - ff, 125 C, 1.14 V, 0
     - 3 of 3
     - 1.03
     - 1251 to 1266
     - 1083 to 1095
     - 40.2, 90.4, 130.3
     - 4.407
     - 270
   * - ff, 125 C, 1.14 V, 8
     - 3 of 3
     - 1.11
     - 1242 to 1254
     - 1033 to 1042
     - 40.5, 90.4, 130.7
     - 4.049
     - 195
   * - ff, 125 C, 1.14 V, 15
     - 3 of 3
     - 0.91
     - 1236 to 1247
     - 1019 to 1028
     - 40.8, 90.4, 130.9
     - 3.794
     - 214

- In band 8, the band that every kick now uses, the ring rotates in the intended sense with all
  eight taps at full swing at both crossings, within 2.8 ns at ss and -40 C.
- Kicked in band 15 at ss and -40 C the ring fails as R4-1 found: tap 2 (and its complement, tap 6)
  stays dead, taps 1 and 5 swing short, and no steady rotation in either sense forms within 13 ns,
  while p1 still lags p0 by 46 to 47 degrees. The logic no longer kicks in band 15.
- In band 15 at ss and -40 C the ``reverse`` state was not made: its wave had not formed in the
  3 ns before the hold. Its first kick failed all the same, like the two random states.
- Buffer outputs swing 0.1 to 0.19 V more than the supply (over- and undershoot on the edges, not
  looked into further).
- ``p1`` and ``p3`` lead their ideal 45 and 135 degrees by 3.5 to 5 degrees at every crossing and band,
  ``p2`` sits within 0.5 degree of 90. The spine's phase rows judge this later.

Band step at the cold, slow crossing
------------------------------------

At ss and -40 C the ring was kicked in band 8 from the two random states and stepped into band 15
(``b0`` to ``b3`` from 50 ohm sources, 100 ps edges) 10 ns after the kick, then run 13 ns more.

.. list-table::
   :header-rows: 1

   * - Figure
     - random1
     - random2
   * - Rotation after the kick (band 8), ns
     - 2.52
     - 2.52
   * - Steady rotation again after the step, ns
     - 0.49
     - 0.49
   * - Buffer output swing after the step, mV
     - 1277 to 1303
     - 1277 to 1303
   * - Line node swing after the step, mV
     - 942 to 948
     - 942 to 948
   * - Lags of p1, p2, p3 after the step, degrees
     - 41.5, 90.5, 131.4
     - 41.5, 90.5, 131.4
   * - Frequency in band 15, GHz
     - 3.611
     - 3.611
   * - CPU, s
     - 152
     - 155

- A running ring stepped into band 15 keeps every tap at full swing and its sense; p1 lags p0 by
  41.5 degrees, as in band 8. Its frequency is that of the failed band-15 kick (3.612 GHz): the
  band is the same, the mode is not.
- Read from random1's waves by hand over windows after the step (0.5 to 2.5, 3 to 5.5, 8 to 10.5 and
  10.5 to 13 ns), the line swings held at 942 to 952 mV and the lags within 0.4 degree: no tap
  decays over the 13 ns. A slower loss than that is not ruled out.

Long kick at the cold, slow crossing
------------------------------------

A retry holds the ring one reference cycle and kicks it with ``long`` high (2.5 ns). The hold
quenches whatever the failed kick left, so the retry's ring is the held seeded state; we ran that
kick alone on ``random1`` at ss and -40 C.

- Band 8: intended, all eight taps at full swing (buffer outputs 1286 to 1315 mV, line nodes 983 to
  991 mV), lags 41.2, 90.5 and 131.1 degrees, steady 5.10 ns after the kick, 3.900 GHz; 80 CPU s.
- Band 15: failed, as R4-1 found: taps 0 and 1 and their complements 4 and 5 stay dead (buffer
  outputs 246, 54, 272 and 56 mV; line nodes 578, 367, 569 and 374 mV), taps 2, 3, 6 and 7 swing
  1270 to 1306 mV; no steady rotation within 13 ns; 81 CPU s. A retry in band 15 would not recover
  the band-15 kick, which is one more reason that every kick fires in band 8.

Mismatch at the cold, slow crossing (sequencer_retry)
------------------------------------------------------

R3-3 asks for a state whose first kick honestly fails in transistors. We ran the kick in band 8 at
ss and -40 C on 20 fixed mismatch samples (seeds 1 to 20 of ``signoff sim --samples 20``, signoff's
seed 0), one quiet state each (``random1``), with the retry set to run after any failed first kick.
Signoff also ran the nominal deck at the same point.

What was varied: signoff loads the kit's mismatch libraries for the whole deck
(``mos_ss_mismatch``, ``res_wcs_mismatch``, ``cap_wcs_mismatch``, ``hbt_wcs_mismatch``, with
``.option seed`` set to the sample's number, as each run folder's ``header.spice`` shows). So every
kit device in the ring deck draws its own sample: in the 16 ``rtwo_cell`` (inverter pairs, bank
switches, hold switches and the ``rfmode=1`` varactors), the 8 ``tap_buf``, both ``kick`` blocks
and ``dirdet``, each sg13_lv MOS device's threshold and mobility (scaled by one over the root of its
area), width and length, each rppd resistor's sheet resistance, width and length, and each cap_cmim's
area (1%). The line is ideal R, L, G and C elements at the corner's ``metal_r`` and ``metal_c``, and
is not varied.

.. list-table::
   :header-rows: 1

   * - Seed
     - First kick intended
     - Rotation, ns
     - Least buffer output swing, mV
     - Line node swing, mV
     - Lags of p1, p2, p3, degrees
     - Frequency, GHz
     - CPU, s
   * - nominal
     - yes
     - 2.52
     - 1286
     - 983 to 991
     - 41.2, 90.5, 131.1
     - 3.9001
     - 69
   * - 1
     - yes
     - 2.02
     - 1286
     - 984 to 992
     - 36.8, 86.2, 133.1
     - 3.9007
     - 77
   * - 2
     - yes
     - 2.77
     - 1286
     - 982 to 991
     - 37.9, 90.3, 126.6
     - 3.9005
     - 64
   * - 3
     - yes
     - 2.77
     - 1282
     - 983 to 991
     - 34.7, 84.7, 127.4
     - 3.8996
     - 67
   * - 4
     - yes
     - 2.76
     - 1283
     - 982 to 990
     - 43.8, 96.3, 131.0
     - 3.9001
     - 63
   * - 5
     - yes
     - 2.77
     - 1286
     - 981 to 991
     - 43.2, 92.3, 134.0
     - 3.8999
     - 59
   * - 6
     - yes
     - 3.27
     - 1284
     - 983 to 991
     - 50.2, 94.2, 138.4
     - 3.9008
     - 62
   * - 7
     - yes
     - 2.52
     - 1286
     - 982 to 990
     - 41.6, 94.6, 141.7
     - 3.9000
     - 55
   * - 8
     - yes
     - 3.02
     - 1286
     - 982 to 990
     - 45.5, 91.7, 130.0
     - 3.8997
     - 99
   * - 9
     - yes
     - 2.01
     - 1286
     - 982 to 991
     - 45.2, 85.5, 133.8
     - 3.8993
     - 90
   * - 10
     - yes
     - 2.77
     - 1287
     - 982 to 991
     - 38.6, 89.2, 131.1
     - 3.9000
     - 109
   * - 11
     - yes
     - 3.03
     - 1282
     - 981 to 991
     - 41.7, 91.1, 126.2
     - 3.9001
     - 105
   * - 12
     - yes
     - 2.52
     - 1288
     - 983 to 991
     - 42.2, 94.3, 131.0
     - 3.8993
     - 80
   * - 13
     - yes
     - 2.02
     - 1283
     - 983 to 991
     - 40.5, 87.1, 130.8
     - 3.9005
     - 81
   * - 14
     - yes
     - 3.02
     - 1285
     - 982 to 992
     - 43.4, 94.7, 134.8
     - 3.9008
     - 66
   * - 15
     - yes
     - 2.51
     - 1286
     - 983 to 991
     - 47.2, 89.7, 127.3
     - 3.9002
     - 65
   * - 16
     - yes
     - 2.77
     - 1285
     - 984 to 992
     - 44.4, 96.7, 138.3
     - 3.9005
     - 49
   * - 17
     - yes
     - 2.26
     - 1284
     - 982 to 990
     - 44.3, 89.2, 130.8
     - 3.9002
     - 49
   * - 18
     - yes
     - 2.52
     - 1281
     - 983 to 991
     - 44.3, 91.3, 129.9
     - 3.9004
     - 55
   * - 19
     - yes
     - 3.02
     - 1285
     - 982 to 990
     - 32.2, 90.6, 130.0
     - 3.9001
     - 57
   * - 20
     - yes
     - 2.77
     - 1280
     - 983 to 991
     - 45.2, 94.6, 134.4
     - 3.9001
     - 59

- Every one of the 20 seeds starts the intended sense with all eight taps at full swing on its first
  kick, within 2.0 to 3.3 ns. No seed failed, so no retry was run. The run took 1480 CPU seconds
  (21 decks) and about 17 minutes.
- Mismatch moves ``p1``'s lag by -9 to +9 degrees from the nominal 41.2 and the rotation time from
  2.0 to 3.3 ns against the nominal 2.5; the frequency moves under 1 MHz.
- So no honest state needs the retry here either, and ``sequencer_retry`` stays listed (R3-3).
  The only first kick that failed in these runs is the band-15 kick at ss and -40 C, which the logic
  no longer makes; its long kick fails too (taps 0 and 1 dead, above), so it is no retry candidate
  either.

CI bench after the middle-band change
-------------------------------------

``signoff sim signoff/eisrot.toml kick --corner tt`` (and ss, ff) on 84942f0:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``kick_sense``
     - ``kick_time``, ns
     - Buffer output swing, mV
     - Line node swing, mV
     - Lags of p1, p2, p3, degrees
     - Frequency, GHz
     - CPU, s
   * - tt
     - 3
     - 1.41
     - 1332 to 1348
     - 1083 to 1091
     - 40.6, 90.4, 130.7
     - 3.962
     - 264
   * - ss
     - 3
     - 3.02
     - 1234 to 1255
     - 946 to 954
     - 40.6, 90.6, 130.7
     - 3.889
     - 195
   * - ff
     - 3
     - 0.83
     - 1398 to 1416
     - 1198 to 1210
     - 41.5, 90.2, 131.7
     - 4.029
     - 331

With the planted fault ``tests/faults/kick_order.patch`` applied to a copy of 9a36c66, the bench at tt
gives ``kick_sense`` 0 (every state turns the wrong way, lags 310, 270 and 220 degrees) and no
``kick_time``: the fault is still caught at tt (234 CPU s). ss and ff were not run with it.

CPU here is the user time of the whole ``signoff sim`` run, on a machine shared with other helpers'
simulations. Against the sign-off run of 1b0ec43, where the states kicked in bands 8, 0 and 15, ``kick_time``
moves from 1.51 to 1.41 ns at tt, 6.83 to 3.02 ns at ss and 0.86 to 0.83 ns at ff.

After the merge of branch ``detect`` (``dirdet`` with ports ``ph_a ph_b p0 p1 p2 p3 en cw taps_ok
vdd vss``, so four more tap loads), at 873937a; ``det_en`` stays low in this bench, so ``taps_ok``
is not read here:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``kick_sense``
     - ``kick_time``, ns
     - Buffer output swing, mV
     - Line node swing, mV
     - Lags of p1, p2, p3, degrees
     - Frequency, GHz
     - CPU, s
   * - tt
     - 3
     - 1.41
     - 1325 to 1348
     - 1083 to 1091
     - 40.8, 90.4, 130.9
     - 3.962
     - 266
   * - ss
     - 3
     - 3.02
     - 1219 to 1255
     - 946 to 954
     - 40.9, 90.6, 130.9
     - 3.889
     - 198
   * - ff
     - 3
     - 0.83
     - 1392 to 1415
     - 1198 to 1210
     - 41.6, 90.3, 131.8
     - 4.030
     - 374

Band 8 at the crossings again with the new detector
---------------------------------------------------

The same commands at 873937a, for the runs that follow the logic's path (the old runs' folders were
kept as ``build/crossings_old_detector``):

- ``ss_cold_band8``: 3 of 3, 2.77 ns for every state (2.52 to 2.77 before), buffer outputs 1272 to 1315 mV, line nodes 983
  to 991 mV, lags 41.4, 90.5 and 131.2 degrees, 3.900 GHz; 274 CPU s.
- ``ff_hot_band8``: 3 of 3, 1.11 ns, buffer outputs 1237 to 1254 mV, line nodes 1033 to 1042 mV,
  lags 40.8, 90.4 and 130.9 degrees, 4.049 GHz; 320 CPU s.
- ``ss_cold_step15``: kicked in band 8 (2.77 ns) and stepped into 15, steady again 0.50 ns after the
  step, buffer outputs 1265 to 1303 mV, line nodes 942 to 948 mV, lags 41.6, 90.5 and 131.5 degrees,
  3.611 GHz; 119 and 121 CPU s.

The detector's four tap loads lower the swing of ``p0`` to ``p3`` by 5 to 14 mV and move the
lags by under 0.5 degree; ``p4`` to ``p7`` and the line do not move.

The mismatch run again with the new detector (``ss_cold_mismatch`` at 873937a, the same 20 seeds):
every seed's first kick starts the intended sense with all eight taps at full swing, within 2.02 to
3.27 ns; least buffer output swing 1266 mV, line nodes 981 to 992 mV, lags of ``p1`` 32.1 to 50.5,
``p2`` 84.6 to 96.7 and ``p3`` 126.3 to 142.0 degrees, 3.8992 to 3.9008 GHz. Each seed's rotation
time is within 0.01 ns of the table above but seed 9's (2.27 against 2.01 ns, one period). No retry
was run. 1721 CPU s for 21 decks, about 21 minutes. ``sequencer_retry`` stays listed.

Block benches at the crossings
------------------------------

Each block's shortest bench ran once outside CI at four crossings: the kick's two (ss at -40 C and
1.14 V; ff at 125 C and 1.14 V) and two with the passives against the transistors, each at its
corner's own supply and temperature (ss transistors with res, cap and hbt at bcs, 1.14 V, 125 C; ff
transistors with wcs, 1.26 V, -40 C; the line's ``metal_r`` and ``metal_c`` go with the passives).
``signoff sim --at`` sets vdd, temp and parameters but not res, cap or hbt, so the passive crossings
are hand runs: ``benches/block_crossings.py BLOCK CROSSING`` runs the first two through ``signoff
sim`` and, for the others, copies the same process's cold or hot run folder, rewrites the header's
corner lines and runs the deck, or the bench's command with signoff's settings, again. ``make
crossings`` runs them all, one at a time, and ``benches/block_crossings.py --table`` prints the
figures. The divider, pfd and pump figures are from the schematic, with the blocks as at b55115b.
The dirdet, osc, detect and sampler runs were repeated at 39a57c7 (the sampler's attempt 3, the tap
check's 2.4 um stacks, and for osc and detect the extracted ring cell); their figures below are those.

The benches: ``divider``, ``pfd`` and ``dirdet`` whole; for the pump, the new ``pump_match`` bench
(up and down at 0.576 V and code 9) with the pump bench's bias deck (start-up after a 10 ns supply
ramp, disabled current); and the ``osc`` bench whole, since no shorter deck reads the band ends (about
11 minutes a run). The ``detect`` bench (the ring read by the detector) and the new ``sampler_match``
bench (nominal) were added once the sampler's margin showed; the latter ran at the cold and hot
crossings only, as its deck has no passives and its post script does not run by hand.

.. list-table::
   :header-rows: 1

   * - Block, figure
     - Row or target
     - ss, -40 C
     - ff, 125 C, 1.14 V
     - ss, passives bcs
     - ff, passives wcs
     - Met
   * - divider, ``div_fmax_ghz``
     - ``divider_speed``, at least 4.6
     - 4.8
     - 7.6
     - 5.0
     - 8.0 (top of the sweep)
     - yes
   * - divider, release offset over eight ring phases, ps
     - within +-500 (R3-5)
     - +184 to +403
     - -404 to -185
     - +218 to +436
     - -546 to -327
     - not at ff with wcs
   * - divider, ``div_delay_ps``
     -
     - 1065
     - 728
     - 1099
     - 585
     -
   * - pfd, ``win_correct``
     - ``pfd_win``, 5 of 5
     - 5
     - 5
     - 5
     - 5
     - yes
   * - pfd, up width at zero offset (both on), ps
     - the pump match's limit
     - 305.5
     - 219.4
     - 321.0
     - 170.5
     -
   * - dirdet, ``senses_unit``
     - ``dirdet_unit``, 4 of 4
     - 4
     - 4
     - 4
     - 4
     - yes
   * - dirdet, ``taps_unit``
     - ``dirdet_taps``, 13 of 13
     - 13
     - 13
     - 13
     - 13
     - yes
   * - pump, up and down at 0.576 V, code 9, mA
     -
     - 1.576, 1.619
     - 2.137, 2.183
     - 1.886, 1.928
     - 2.079, 2.109
     -
   * - pump, ``match_pct``
     - within 5% (the control window's match)
     - 2.63
     - 2.14
     - 2.21
     - 1.40
     - yes
   * - bias, half current and within 5% after a 10 ns ramp, ns
     - within 100 ns (R4-7); the logic waits 128
     - 18.2, 34.0
     - 11.6, 40.3
     - 14.5, 50.9
     - 13.0, 36.6
     - yes
   * - bias, its own current with en low, uA
     - under 0.4 (the block's design)
     - 0.001
     - 2.74
     - 0.38
     - 0.016
     - not at ff and 125 C
   * - osc, ``f_min_ghz``
     - ``tuning_low``, at most 3.9
     - 3.563
     - 3.748
     - 3.799
     - 3.495
     - yes
   * - osc, ``f_max_ghz``
     - ``tuning_high``, at least 4.1
     - 4.380
     - 4.496
     - 4.563
     - 4.295
     - yes
   * - osc, ``overlap_min_mhz``
     - ``band_overlap``, at least 1
     - 41.5
     - 70.3
     - 61.5
     - 70.2
     - yes
   * - osc, lock band and vctrl for 4.0 GHz, V
     -
     - 6, 0.620
     - 9, 0.463
     - 11, 0.589
     - 4, 0.599
     -
   * - osc, Kvco, MHz/V, and local gain spread, %
     - spread within 10%
     - 208.1, 6.9
     - 206.2, 2.7
     - 186.3, 2.9
     - 214.7, 4.8
     - yes
   * - detect, ``senses_read`` and ``taps_read``
     - ``detector``, 2 of 2; ``detect_taps``, 2 of 2
     - 2, 2
     - 2, 2
     - 2, 2
     - 2, 2
     - yes
   * - sampler (nominal), ``sampler_least_ps``
     - ``sampler_lead``, at most 31 (at tt)
     - 17.8
     - 12.3
     - not run
     - not run
     - yes
   * - CPU, s: divider, pfd, dirdet, pump with bias, osc, detect, sampler
     -
     - not recorded, 32, 136, 57, 438, 69, 23
     - 327, 11, 153, 67, 409, 70, 23
     - 270, 12, 137, 66, 389, 69, not run
     - 290, 10, 152, 60, 447, 83, not run
     -

- Every block works at every crossing, and every row read here is met but two cases. The
  divider's release at ff with wcs passives lands -546 ps from the reference edge against the
  +-500 ps that keep the first pump pulses inside the window. The divider has no passives, so this is
  the ff corner's own figure (``closure_window_ff`` lists it). The bias draws 2.74 uA of its own with
  en low at ff, 125 C and 1.14 V, against the 0.4 uA of its design (0.38 uA at ss and 125 C). The
  detect bench at ss with bcs passives read ``taps_ok`` between the rails with every tap live in the
  first run (below); with the 2.4 um tap check it reads 2 of 2 there.
- ``detect_taps`` at ss with bcs passives, first run (1.2 um tap check, schematic ring): the ring runs band 8 at 4.126 GHz, every tap swings rail to
  rail, and ``taps_ok`` rises 1.75 ns after ``det_en``, inside the bench's read window (the last 0.2 ns
  of 2 ns), so it reads neither. The tap check is sized for 0.65 to 1.2 ns, and the dirdet bench
  reads 1.08 ns at the same crossing from ideal 50 ohm sources. The logic reads ``taps_ok`` over 4
  reference cycles after 4 more, so the loop would read 1 here. A hand rerun of the intended-sense
  deck with the timers saved shows why it is slow: tap 2's ``idle`` settles at 0.28 to 0.47 V, while
  the other three fall below 0.15 V within 1.5 ns; act's threshold is about 0.5 V. Tap 2 is also the
  sampler's clock, so its buffer carries more load than the others, and the ring runs band 8 at
  4.13 GHz here against 3.89 GHz at ss with wcs. With 30 mV to spare, a ripple or mismatch on that
  timer would set the fault latch on a live ring.
- The divider is slowest at ss and -40 C (4.8 GHz, 0.2 GHz below ss at 125 C). The PFD's both-on width
  runs from 170 ps (ff, wcs) to 321 ps (ss, bcs).
- The passives move the ring more than temperature does. With bcs capacitors the slow transistors run
  fast (lock band 11, gain 190 MHz/V, 12% under the 215 MHz/V that the trim's design value takes); with
  wcs the fast ones run slow (lock band 4). Tuning and overlap hold at all four crossings, with at
  least 88 MHz beyond each end.
- The detector's sampler, attempt 3, needs at most 17.8 ps of tap 0's edge before or after tap 2's
  at ss and -40 C (12.3 at ff, 125 C, 1.14 V), against the ring's 62.5 ps; the first sampler needed
  60 ps there. The mismatch rows below hold it against 31 ps.

Mismatch rows
-------------

Two project rows hold matching at typical on 20 fixed mismatch samples (``signoff sim
signoff/eisrot.toml pump_match sampler_match --corner tt --samples 20``, ``make mismatch``; seeds 1 to
20 with signoff's seed 0). Each sample is one run with the kit's mismatch libraries on every device
of the deck, as in the kick's mismatch run above. Every sample must hold. Figures are from the
schematic, with the blocks as at b55115b.

The pump's match (``pump_match``, at most 5%). ``benches/pump_match.sp`` holds ``vctrl`` and ``vc1``
at 0.576 V (the lock bench's lock voltage at tt), sets the logic's trim at tt (code 9), lets the PFD
hold up, then down, and reads each current 90 ns after it starts. In lock the static error is about
the mismatch times the time that both are on, which is the PFD's reset width (230 ps at tt, 305 ps
at ss and -40 C in the crossings below), so 5% gives at most 15 ps. That leaves 5 ps of the static
phase error's 20 ps to the PFD's own offset, and 5% is also the match that the control window is
drawn for. The reference spur grows with that error: from the pump bench's -93.1 dBc at 5.1 ps, 15 ps
of error moves it by about 10 dB, still far under -40 dBc.

- Nominal at tt: up 2.026 mA, down 2.065 mA, 1.91% (down the stronger).
- 20 samples: up 1.909 to 2.121 mA (sigma 0.056), down 1.986 to 2.108 mA (sigma 0.033), up over
  down -5.52 to +2.20% (sigma 2.1%). Sample 9 reads 5.52%, so the row is missed in 1 of 20.
- The nominal -1.9% sits in every sample, and the up side carries most of the random part. The
  kit's mismatch scales with the device count (``m``) and area, so the pump's multiplied units are
  not over-counted.
- 21 runs, 221 CPU s in all (about 11 s a run), 4.7 minutes.
- Attempt 2 (cp at 6aa5f44): the replica of the matching loop is four up and four down units at
  code 8's switch drop, in place of one of each at code 16's. Nominal at tt +0.15%; 20 samples 0.02
  to 2.32% (up over down -1.64 to +2.32%, sigma 1.13%), met; 155 CPU s. Hand DC sweeps at the
  trimmed codes over 0.3 to 0.9 V keep the match within +0.12 to +0.48% at tt, ss and ff.

The detector's sampler (``sampler_lead``, at most 31 ps). The sampler reads tap 0 (``ph_a``) on
tap 2's rising edge (``ph_b``). The ring puts that edge 90 degrees (62.5 ps) after tap 0's rising
edge in the intended sense and as far after its falling edge in the reverse sense. We require every
reading to be right while the edge stays 45 degrees (31 ps) from either edge of tap 0, which leaves
half the spacing to the ring's own phase errors (mismatch moved ``p2`` by up to 7 degrees in the
kick's run above).

``benches/sampler_match.sp`` drives two detectors, wired as in the loop, from 50 ohm sources with
30 ps edges at 4.0 GHz. One sees ``ph_b`` near tap 0's rising edge, the other near its falling edge
(for attempt 1 that sweep was centred 30 ps late). ``ph_b``'s lag steps 3 ps a cycle from +45 ps to -45 ps and back,
so that a reading that depends on the one before shows. ``benches/sampler_post.py`` pairs each
``ph_b`` edge with tap 0's nearest edge at the pins, reads ``cw`` 150 ps later (within 10% of a rail,
or it reads neither), and prints on each side the least lag after tap 0's edge from which every later
lag reads correctly and the least lead before it from which every earlier one does. The row's figure
is the worst of the four.

.. list-table::
   :header-rows: 1

   * - Figure, ps
     - Nominal, tt
     - 20 samples
   * - Rising edge: least lag read as 1
     - -3.0
     - -6.0 to 0.0 (sigma 2.2)
   * - Rising edge: least lead read as 0
     - 23.9
     - 21.0 to 27.0 (sigma 1.6)
   * - Falling edge: least lag read as 0
     - 42.1
     - 42.1 to 45.0 (sigma 1.2)
   * - Falling edge: least lead read as 1
     - -30.0
     - -33.0 to -27.0 (sigma 1.5)
   * - ``sampler_least_ps``
     - 42.1
     - 42.1 to 45.0

- The row is missed at nominal already, and in all 20 samples. The sampler reads 1 from 3 ps
  before tap 0 rises to 30 ps after it falls, and reads 0 only from 42 ps after the fall to 24 ps
  before the next rise: a window of about 59 ps for the reverse sense, against 125 ps for an ideal
  sampler. A reverse-rotating ring is read correctly while tap 2 stays within about 20 ps (29
  degrees) of its place toward tap 0's falling edge, so the detector bench's 4.0 and 4.4 GHz cases
  still pass.
- The readings depend on the one before. Coming from readings of 1, the rising edge needs ``ph_b``
  24 ps ahead before it reads 0; coming from 0 it reads 1 from 3 ps ahead. The falling edge shows the
  same, from 30 ps to 42 ps. The figure takes the worse way in, one cycle at each lag. In the loop the
  detector reads a steady lag for many cycles from a cleared start, which lies between the two; a
  deck that reads it that way was not written.
- The sweep resolves 3 ps, so mismatch below that moves the figures by one step at most; the
  sampler's offset is set by its design, not by matching.
- 21 runs, 826 CPU s in all (about 39 s a run), 15.8 minutes on a machine shared with other runs.

The figures above are attempt 1's. Attempt 3 (3fdeb3f, ``doc/failures.rst``) reads the data NAND's
output, one gate ahead of the clock's two, so both data edges' apertures lie on tap 2's edge; both
sweeps are now centred on the edge (39a57c7). ``signoff sim signoff/eisrot.toml sampler_match
--corner tt --samples 20 -j 2`` on 39a57c7:

.. list-table::
   :header-rows: 1

   * - Figure, ps
     - 20 samples at tt
   * - Rising edge: least lag read as 1
     - 3.2 to 6.3 (sigma 1.5)
   * - Rising edge: least lead read as 0
     - 5.8 to 8.8 (sigma 1.5)
   * - Falling edge: least lag read as 0
     - 6.3 to 15.2 (sigma 2.5)
   * - Falling edge: least lead read as 1
     - 2.8 to 11.8 (sigma 2.7)
   * - ``sampler_least_ps``
     - 9.2 to 15.2 (sigma 2.0), met; 9.2 nominal

Cold and hot calibration
------------------------

At ss (1.14 V, res, cap and hbt at wcs) the ring was calibrated at one end of the temperature
range and checked at the other (``signoff sim signoff/eisrot.toml cold_hot --corner ss``, ``make
cold-hot``). ``benches/cold_hot.py`` writes the corner's header once at -40 C and once at 125 C and
runs the ``osc`` bench's own decks: all 16 bands at mid-supply, and in the band that the logic's
search picks (nearest 4.0 GHz at mid-supply), ramps up and down over the control window (0.3 V to
vdd - 0.3 V), averaged. The ``cold_hot_calibration`` row (ss only) takes the least distance from the
``vctrl`` that gives 4.0 GHz at the other temperature to the window's nearer end. Figures are from
the schematic, with the blocks as at b55115b.

.. list-table::
   :header-rows: 1

   * - Calibrated at
     - Band 6 at mid-supply, GHz
     - Band picked
     - vctrl for 4.0 GHz, V
     - Same band at the other end: vctrl, V, and margin to the window, mV
     - Drift at the calibrated vctrl, MHz
   * - -40 C
     - 3.9983
     - 6
     - 0.5893
     - 0.6438, 196
     - -11.5
   * - 125 C
     - 3.9871
     - 6
     - 0.6438
     - 0.5893, 251
     - +12.0

- Both ends pick band 6, and 4.0 GHz stays inside the window at the other end with at least 196 mV
  to spare, so the row is met: a loop calibrated cold holds lock when hot, and the reverse. The drift
  of 11.5 to 12 MHz matches the ``osc`` bench's 12 MHz; it moves ``vctrl`` by 54.5 mV (211 MHz/V).
- The line's own temperature coefficient is not modelled (the line is ideal R, L, G and C), so a
  drawn line may add drift.
- One run, 615 CPU s, 11 minutes (two band sweeps and four ramps of about 16 ns, one deck at a
  time).

Retry at the hot crossings
--------------------------

A retry's long kick runs with the control logic itself (``benches/retry.py``, ``make retry``). The
RTL in ``d_cosim`` starts in HOLD, as it stands after a failed read, and on one reference edge
releases the ring with ``kick`` and ``long``; its own timing sets ``det_en``, and its
synchronizers hand READ the levels of ``cw`` and ``taps_ok`` at the edges 4 to 7 cycles after the
kick. The ring (extracted ``rtwo_cell``, the line at the corner's ``metal_r`` and ``metal_c``), the
detector, the divider (``div_clr`` high, ``div_run`` low) and the spine are connected as in the loop,
in band 8 with ``vctrl`` at mid-supply. The bench counts the samples that read high and whether the
logic leaves the ring running for the band search. It runs in CI as the project rows
``retry_taps``, ``retry_sense`` and ``retry_search`` at tt, 125 C, 1.2 V and at ff, 125 C, 1.26 V and
1.14 V, where the tap timers are fastest.

``signoff sim signoff/eisrot.toml retry``, schematic with the extracted cell, the RTL of 3a4db21
(``det_en`` with the kick) and of 1e27495 (one cycle later), six runs at once on 8 cores (CPU per
run 1235 to 1371 s under that load):

.. list-table::
   :header-rows: 1

   * - Condition
     - RTL
     - ``det_en`` after the kick, ns
     - ``taps_ok`` rises, falls after the kick, ns
     - READ's samples high, ``taps_ok`` and ``cw``
     - Band search started
   * - tt, 125 C, 1.2 V
     - ``det_en`` with the kick
     - 0.0
     - 0.97, 1.84
     - 0, 4
     - no (held again)
   * - ff, 125 C, 1.26 V
     - ``det_en`` with the kick
     - 0.0
     - 0.76, 1.43
     - 0, 4
     - no (held again)
   * - ff, 125 C, 1.14 V
     - ``det_en`` with the kick
     - 0.0
     - 0.87, 1.68
     - 0, 4
     - no (held again)
   * - tt, 125 C, 1.2 V
     - ``det_en`` one cycle later
     - 8.0
     - 8.87, 72.19
     - 4, 4
     - yes
   * - ff, 125 C, 1.26 V
     - ``det_en`` one cycle later
     - 8.0
     - 8.71, 72.15
     - 4, 4
     - yes
   * - ff, 125 C, 1.14 V
     - ``det_en`` one cycle later
     - 8.0
     - 8.82, 72.17
     - 4, 4
     - yes

The ring
turned the intended sense in all six runs (lags of ``p1`` to ``p3`` after ``p0``, 10 to 30 ns after
the kick). With ``det_en`` one cycle later, ``taps_ok`` falls only with ``det_en``, on
READ's deciding edge 72 ns after the kick. The sign-off corners (tt 25 C, ss 125 C, ff -40 C) were not
run with this bench.
