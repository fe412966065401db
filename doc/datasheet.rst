EISROT clock generator
======================

EISROT is an integer-N clock generator IP in IHP SG13G2. It multiplies a 125 MHz reference by 32 to a
4.0 GHz core clock and delivers it in eight phases, 45 degrees apart. The oscillator is a rotary
traveling-wave ring: a closed differential line of 32 RLGC sections with one Moebius crossover, held in
rotation by sixteen ``rtwo_cell`` slices of antiparallel inverters, each with a slice of a 4-bit
switched cap_cmim bank and of the MOS varactors on ``vctrl``. Four taps on each conductor give the
eight phases. The loop around it is a tri-state PFD, a current-steering charge pump with a 5-bit
trim, a passive second-order filter (R 1.5 kohm, C1 200 pF, the varactors' own 6 pF as C2), and a
TSPC divide-by-32.

The ring has no preferred sense of rotation, so the control logic ``eisrot_ctrl`` holds it quiet,
kicks it in the intended sense and reads the sense back before it calibrates the band and the pump
current and closes the loop. The logic runs from the reference and is set and read through a small
register block.

Ports
-----

The IP is the loop netlist (``spice/loop.sp``) with ``eisrot_ctrl``. The table lists the pins left
once the logic's ports meet the analog blocks' ports. No netlist joins the two yet. The ``cycles``
bench joins them through ``d_cosim``.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - ``ref``
     - in
     - 125 MHz reference at full swing, also the logic's ``ref_clk``
   * - ``p0`` to ``p7``
     - out
     - 4.0 GHz phases through tap buffers. ``p0`` to ``p3`` are taps 0 to 3 on conductor a (0, 45, 90
       and 135 degrees), ``p4`` to ``p7`` the same taps on conductor b (180 to 315 degrees). They feed
       the divider, the detector and the spine
   * - ``end0`` to ``end7``
     - out
     - the eight phases at the spine's far ends, 0.5 mm from the spine buffers. The specification's
       50 fF clock load sits inside the spine at each end; a user's load comes on top of it
   * - ``rst_n``
     - in
     - asynchronous reset of the logic, active low
   * - ``bias_en``
     - in
     - enables the pump's bias; with it low the bias draws 16 to 378 nA at the three corners, and
       2.74 uA at ff, 125 C and 1.14 V (crossings)
   * - ``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - in
     - register write, taken on the rising edge of ``ref``
   * - ``reg_rdata[7:0]``
     - out
     - register read of ``reg_addr``, combinational
   * - ``lock``, ``lol``, ``cal_fail``, ``sense_fail``
     - out
     - status, also in the STATUS register
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V +-5%, one supply for every block

Between the logic and the analog blocks run the ring's ``hold``, ``kick`` and ``long``, the detector's
``det_en``, ``cw`` and ``taps_ok``, ``band[3:0]``, ``trim[4:0]`` (pump pins ``t0`` to ``t4``),
``force[1:0]`` (``f0``, ``f1``), ``pfd_en``, ``win``, ``div_run``, ``div_clr``, and the divider's
``fb`` and stage states ``q[4:0]``.

Registers
---------

The register block sits in the reference domain. Unused bits read 0.

.. list-table::
   :header-rows: 1
   :widths: 10 18 14 58

   * - Address
     - Register
     - Access
     - Bits
   * - 0x0
     - CONTROL
     - read/write
     - [0] band override enable, [1] trim override enable, reset 0
   * - 0x1
     - BAND_OVERRIDE
     - read/write
     - [3:0] band, reset 8
   * - 0x2
     - TRIM_OVERRIDE
     - read/write
     - [4:0] trim code, reset 16
   * - 0x3
     - COMMAND
     - write, reads 0
     - [0] restart from hold and kick, which clears every status bit, [1] clear ``lol``
   * - 0x4
     - STATUS
     - read
     - [0] lock, [1] lol, [2] cal_fail, [3] sense_fail, [4] loop closed
   * - 0x5
     - SEQUENCE
     - read
     - [3:0] sequencer state (table below), [6:4] kicks fired since the last start
   * - 0x6
     - BAND
     - read
     - [3:0] band in use
   * - 0x7
     - TRIM
     - read
     - [4:0] trim code in use
   * - 0x8, 0x9
     - BAND_COUNT
     - read
     - the final band's ring cycles in 32 reference cycles, 13 bits, low byte first
   * - 0xA, 0xB
     - GAIN
     - read
     - the difference of the 128-cycle counts at the two force levels, signed 14 bits, low byte first

.. list-table::
   :header-rows: 1
   :widths: 10 20 70

   * - State
     - Name
     - The logic
   * - 0
     - BIAS
     - waits 16 cycles for the bias
   * - 1, 2
     - HOLD, KICK
     - holds the ring for one cycle in band 8, then releases it with a kick
   * - 3, 4
     - WAIT, READ
     - waits 4 cycles, then reads ``cw`` and ``taps_ok`` over 4 cycles
   * - 5, 6
     - SEARCH, NEIGHBOUR
     - binary band search with ``vctrl`` at mid-supply, then one count of the neighbouring band
   * - 7, 8
     - GAIN_LOW, GAIN_HIGH
     - counts 128 cycles at 0.375 and at 0.625 of the supply
   * - 9
     - TRIM
     - sets the pump's trim from the count difference
   * - 14, 15
     - TAPS_WAIT, TAPS_READ
     - reads ``taps_ok`` again in the final band
   * - 10, 11
     - CLEAR, CLOSED
     - clears the divider, then closes the loop
   * - 12, 13
     - CAL_FAILED, SENSE_FAILED
     - stops with the loop open until a restart

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Condition
   * - Reference
     - 125 MHz, driven in the benches from 50 ohm with 100 ps edges
   * - Output
     - 4.0 GHz, N = 32, eight phases
   * - Supply
     - 1.2 V +-5%
   * - Junction temperature
     - -40 to 125 C
   * - Control window
     - ``vctrl`` from 0.3 V to ``vdd`` - 0.3 V
   * - Corners of the sign-off
     - tt: 1.2 V, 25 C, line as drawn. ss: 1.14 V, 125 C, slow passives, line R +10% and C +5%.
       ff: 1.26 V, -40 C, fast passives, line R -8.3% and C -5%. The line's Q is 11, 10 and 12

Start-up and calibration
------------------------

A cold start, a restart from the COMMAND register and a retry all run the same sequence, clocked by
the reference (8 ns a cycle).

- After reset the logic waits 16 cycles for the bias. A restart during the wait waits it out.
- The ring is set to band 8, held for one cycle and released with a kick on the same edge. Every kick
  fires in band 8, whatever the band override holds, because a kick in the extreme bands can leave
  dead taps at ss and -40 C.
- The detector (``det_en``) is turned on one cycle after the kick, once the kick has ended, so the
  kick's pull on taps 0 and 1 is not judged as a dead tap. The logic reads ``cw`` and ``taps_ok``
  through two flip-flops each, at the reference edges 4 to 7 cycles after the kick. The intended sense
  with every tap toggling at full swing passes.
- The band search is binary over ``band`` with ``vctrl`` forced to mid-supply. Each step clears the
  divider, runs it for 32 cycles and counts ring cycles from the fb counter and ``q[4:0]``. A count
  of 1024 is 4.0 GHz, and one count is 3.9 MHz. A last count of the neighbouring band picks the
  nearer of the two.
- The gain is counted over 128 cycles with ``vctrl`` forced to 0.375 and to 0.625 of the supply. The
  trim code is chosen so that (16 + code) times the count difference comes to 1584, which holds Icp
  times Kvco, and is clamped to 0 to 31.
- ``taps_ok`` is read again in the final band, because a band step can break a running ring.
- The divider is cleared, then ``div_run``, ``pfd_en`` and the force release act on one reference
  edge.
- Lock is declared after 256 cycles with neither ``win`` nor a slip of the fb counter.

Special cases:

- A wrong sense or a dead tap holds the ring and kicks it again in band 8 with the long kick (2.5 ns
  instead of 0.5 ns). After three retries the logic sets ``sense_fail``.
- A first count outside 3.3 to 4.8 GHz holds the ring and kicks it again.
- ``taps_ok`` low in the final band holds the ring, kicks it again and searches again. This counts as
  a retry.
- A zero, negative or out-of-range gain difference, or a final band more than 11 counts (43 MHz) from
  4.0 GHz, sets ``cal_fail``. After ``cal_fail`` or ``sense_fail`` the loop stays open until a restart.
- A slip of the fb counter, or ``win`` in 4 of 16 cycles, sets ``lol``. It stays set until it is
  cleared or the calibration restarts. An event on the same edge as a clear wins.
- The trim override acts as soon as it is written, also in lock. The trim is still computed and
  checked, so clearing the override returns to the calibrated code.
- The band override acts after the start check. With it set the search is skipped, and its band is
  read by the final ``taps_ok`` check like a searched one. A band that changes once that check has
  begun (an override written in lock, or before lock) opens the loop, steps the ring with ``vctrl``
  at mid-supply, reads ``taps_ok`` again in the new band, runs the trim, clears and closes the loop;
  lock is counted again. A dead tap there counts as a retry.

Results
-------

The tables and plots in this section are written by ``doc/plots.py`` from the run folders they name
(``make plots``). Rows are the specification's limits unless marked as the project's own. A model
figure is the phase-domain model fed by block simulations at that corner in the same bench run.

The Netlist column is the sign-off's own label, which reads "schematic" for a command bench; every
bench that runs the ring (osc, pump, lock, model, cycles, kick, detect, spine, cold_hot) simulates
the extracted ``rtwo_cell`` with the other blocks as schematics, as the captions below say. The run
is ``.ci/run`` on a clean clone of 1ada248 (49 minutes, SIGNOFF OPEN: ``phase_spacing`` and
``sequencer_retry`` missed and listed).

.. results begin

Rows from the sign-off run of 1ada248 (``build/signoff/eisrot/spec``). The status column is the sign-off's own.

.. list-table::
   :header-rows: 1
   :widths: 16 16 8 8 8 8 14 22

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench
     - Netlist
     - Status
   * - ``tuning_low``
     - at most 3.9 GHz
     - 3.642
     - 3.553
     - 3.728
     - ``osc``
     - schematic
     - met on the schematic
   * - ``tuning_high``
     - at least 4.1 GHz
     - 4.431
     - 4.363
     - 4.486
     - ``osc``
     - schematic
     - met on the schematic
   * - ``band_overlap``
     - at least 1 MHz
     - 65.87
     - 50.83
     - 78.62
     - ``osc``
     - schematic
     - met on the schematic
   * - ``loop_bw``
     - 3 to 5 MHz
     - 4.298
     - 3.641
     - 4.302
     - ``model``
     - model on schematic blocks
     - met on the schematic
   * - ``phase_margin``
     - at least 55 deg
     - 57.31
     - 59.9
     - 57.89
     - ``model``
     - model on schematic blocks
     - met on the schematic
   * - ``jitter``
     - at most 1.5 ps
     - 
     - 0.3722
     - 
     - ``model``
     - model on schematic blocks
     - met on the schematic
   * - ``ref_spur``
     - at most -40 dBc
     - -92.28
     - -84.41
     - -89.98
     - ``pump``
     - schematic
     - met on the schematic
   * - ``static_phase_error``
     - at most 20 ps (stretch)
     - 1.43
     - 5.23
     - 0.8
     - ``pump``
     - schematic
     - met on the schematic (stretch)
   * - ``phase_spacing``
     - at most 3 deg
     - 
     - 
     - 
     - ``spine``
     - schematic
     - missed on the schematic
   * - ``phase_spacing_fine``
     - at most 1 deg (stretch)
     - 
     - 
     - 
     - ``spine``
     - schematic
     - missed on the schematic (stretch)
   * - ``detector``
     - exactly 2
     - 2
     - 2
     - 2
     - ``detect``
     - schematic
     - met on the schematic
   * - ``kick_sense``
     - exactly 3
     - 3
     - 3
     - 3
     - ``kick``
     - schematic
     - met on the schematic
   * - ``kick_time``
     - at most 10 ns
     - 1.42
     - 3.028
     - 0.831
     - ``kick``
     - schematic
     - met on the schematic
   * - ``sequencer``
     - exactly 10
     - 10
     - 10
     - 10
     - ``model``
     - model on schematic blocks
     - met on the schematic
   * - ``sequencer_retry``
     - at least 1
     - 0
     - 0
     - 0
     - ``model``
     - model on schematic blocks
     - missed on the schematic
   * - ``cold_start``
     - at most 20 us
     - 7.184
     - 7.192
     - 7.184
     - ``model``
     - model on schematic blocks
     - met on the schematic
   * - ``lock_typical_start``
     - at least 500 ps
     - 581.4
     - 
     - 
     - ``lock``
     - schematic
     - met on the schematic
   * - ``lock_typical``
     - at most 50 ps
     - 37.88
     - 
     - 
     - ``lock``
     - schematic
     - met on the schematic
   * - ``lock_corners_start``
     - at least 500 ps
     - 709.1
     - 630.2
     - 688.8
     - ``settle``
     - schematic
     - met on the schematic
   * - ``lock_corners_settle``
     - at most 50 ps
     - 14.37
     - 39.59
     - 38.35
     - ``settle``
     - schematic
     - met on the schematic
   * - ``lock_corners_count``
     - exactly 320
     - 320
     - 320
     - 320
     - ``cycles``
     - schematic
     - met on the schematic
   * - ``lock_corners_sign``
     - at least 1 ps
     - 100.9
     - 119.5
     - 89.2
     - ``cycles``
     - schematic
     - met on the schematic
   * - ``power``
     - at most 60 mW
     - 46.46
     - 
     - 
     - ``cycles``
     - schematic
     - met on the schematic
   * - ``model_agreement``
     - at most 20 %
     - 10.44
     - 6.04
     - 2.84
     - ``cycles``
     - schematic
     - met on the schematic
   * - ``logic_bench``
     - at most 0
     - 0
     - 
     - 
     - ``logic``
     - RTL
     - met
   * - ``logic_reset``
     - at most 0
     - 0
     - 
     - 
     - ``logic``
     - RTL
     - met
   * - ``setup_slack``
     - at least 0 ns
     - 0.569
     - 
     - 
     - ``flow``
     - RTL
     - met
   * - ``hold_slack``
     - at least 0 ns
     - 0.114
     - 
     - 
     - ``flow``
     - RTL
     - met
   * - ``routing``
     - at most 0
     - 0
     - 
     - 
     - ``flow``
     - RTL
     - met
   * - ``logic_power``
     - at most 60 mW (stretch)
     - 4.293
     - 
     - 
     - ``flow``
     - RTL
     - met (stretch)
   * - ``divider_speed``
     - at least 4.6 GHz (project)
     - 6.4
     - 5
     - 8
     - ``divider``
     - schematic
     - met on the schematic
   * - ``pfd_win``
     - exactly 5 (project)
     - 5
     - 5
     - 5
     - ``pfd``
     - schematic
     - met on the schematic
   * - ``dirdet_unit``
     - exactly 4 (project)
     - 4
     - 4
     - 4
     - ``dirdet``
     - schematic
     - met on the schematic
   * - ``dirdet_taps``
     - exactly 13 (project)
     - 13
     - 13
     - 13
     - ``dirdet``
     - schematic
     - met on the schematic
   * - ``detect_taps``
     - exactly 2 (project)
     - 2
     - 2
     - 2
     - ``detect``
     - schematic
     - met on the schematic
   * - ``cold_hot_calibration``
     - at least 0 mV (project)
     - 
     - 162.8
     - 
     - ``cold_hot``
     - schematic
     - met on the schematic
   * - ``spine_swing``
     - at least 90 % (project)
     - 99.96
     - 91.21
     - 100
     - ``spine``
     - schematic
     - met on the schematic
   * - ``pump_match``
     - at most 5 % (project)
     - 
     - 
     - 
     - ``pump_match``
     - schematic
     - met on the schematic
   * - ``sampler_lead``
     - at most 31 ps (project)
     - 
     - 
     - 
     - ``sampler_match``
     - schematic
     - met on the schematic

Other figures from the sign-off run of 1ada248, the ``model`` bench's from the model fed by extracted rtwo_cell, the rest schematic blocks. A blank is a corner that the row does not cover or that the run did not reach.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10

   * - Figure
     - Unit
     - tt
     - ss
     - ff
     - Bench
   * - Band holding 4.0 GHz nearest mid-window
     - 
     - 7
     - 5
     - 9
     - ``osc``
   * - Kvco in that band, secant over mid-supply +-0.15 V
     - MHz/V
     - 201
     - 214.2
     - 188.8
     - ``osc``
   * - Ring with its tap buffers, power
     - mW
     - 24.01
     - 19.02
     - 28.96
     - ``osc``
   * - Trim code after calibration
     - 
     - 10
     - 11
     - 10
     - ``model``
   * - Jitter 10 kHz to 40 MHz, estimate
     - ps rms
     - 0.2808
     - 0.3722
     - 0.1901
     - ``model``
   * - of which pump
     - ps rms
     - 0.2277
     - 0.3058
     - 0.1636
     - ``model``
   * - of which bias
     - ps rms
     - 0.1599
     - 0.2054
     - 0.0921
     - ``model``
   * - of which filter resistor
     - ps rms
     - 0.0266
     - 0.0347
     - 0.0201
     - ``model``
   * - of which ring
     - ps rms
     - 0.0265
     - 0.0408
     - 0.0213
     - ``model``
   * - Ring phase noise at 1 MHz, free-running, estimate
     - dBc/Hz
     - -124
     - -120.2
     - -125.6
     - ``model``
   * - Analog blocks in lock, spine not included
     - mW
     - 28.63
     - 22.73
     - 34.73
     - ``cycles``

The closed loop beside the crossover, from the sign-off run of 1ada248 (``build/signoff/eisrot/spec``), model on extracted rtwo_cell, the rest schematic blocks. The closed loop is G/(1 + G) of the lock span's end that sets ``loop_bw``, the varactors' lag counted.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 10

   * - Figure
     - Unit
     - tt
     - ss
     - ff
     - Bench
   * - Open-loop crossover, worst over the lock span (loop_bw)
     - MHz
     - 4.298
     - 3.641
     - 4.302
     - ``model``
   * - Phase margin, worst over the lock span
     - deg
     - 57.31
     - 59.9
     - 57.89
     - ``model``
   * - Closed-loop -3 dB bandwidth of the loop that sets the crossover
     - MHz
     - 7.864
     - 6.335
     - 7.763
     - ``model``
   * - Closed-loop peaking of that loop
     - dB
     - 1.002
     - 0.88
     - 1.172
     - ``model``

.. figure:: tuning_corners.png

   Tuning at tt, ss and ff: each band's span over the control window (left) and the band holding 4.0 GHz against vctrl (right). ``osc`` bench, extracted rtwo_cell, the rest schematic, the sign-off run of 1ada248 (``build/signoff/eisrot/spec/osc``).

.. figure:: lock.png

   Lock transient of the whole loop in transistors at tt, from band 7 with the reference stepped late. ``lock`` bench, extracted rtwo_cell, the rest schematic, the sign-off run of 1ada248 (``build/signoff/eisrot/spec/lock/tt``).

.. figure:: agreement.png

   The model against the transistors on a 75 ps reference step at the corner that agrees worst: the whole loop run twice from one start, with and without the step, the model on the same two cases, and the two differences that ``model_agreement`` compares. ``cycles`` bench, extracted rtwo_cell, the rest schematic, the sign-off run of 1ada248 (``build/signoff/eisrot/spec/cycles``).

.. figure:: phase_noise.png

   Output phase noise by source at tt, an estimate from device noise and simulated sensitivity, reference noiseless. ``model`` bench, model on extracted rtwo_cell, the rest schematic blocks, the sign-off run of 1ada248 (``build/signoff/eisrot/spec/model/tt``).

.. results end

Estimates and what is not simulated
-----------------------------------

ngspice has no periodic noise analysis, and its devices are silent in a transient. Jitter and phase
noise are therefore estimates:

- The pump and its bias contribute their ``.noise`` spectra at the lock point and trim code, with up
  and down both on, weighted by the share of the cycle that the PFD's reset pulse takes.
- The filter resistor contributes its ``.noise`` spectrum.
- The ring contributes the noise currents of its cells and of the line's resistance, weighted by its
  impulse sensitivity. The sensitivity comes from transient runs with small charge kicks walked over
  one period.
- The reference source is taken as noiseless. The PFD, the divider, the tap buffers and the supply
  add nothing to the estimate.

No lock transient contains random noise, so its residual error is never given as jitter.

The full transistor settling from the low force level (``make settle-full``, tt, extracted ring)
ran once: 651 ps at the start, within 40 ps from cycle 71, 38.9 ps over cycles 72 to 91.

Not simulated:

- the whole loop in transistors from a phase error at ss and ff, where the ``settle`` bench
  (behavioural ring and divider fitted at the corner) and the ``cycles`` bench (ten cycles in
  transistors, started in lock) stand in for it
- a loop calibrated at one temperature extreme and held in lock at the other: the ``cold_hot`` bench
  checks, at ss, that the band and ``vctrl`` found at -40 C still reach 4.0 GHz inside the control
  window at 125 C and the reverse, from the ring alone
- mismatch, except the spine (20 samples), the pump's match and the detector's sampler (20 samples
  each) and the kick (20 samples at ss and -40 C, outside CI)
- the line and the spine wires, which stay RLGC and RC ladders, and every block but ``rtwo_cell``,
  which are schematics with estimated wire loads

Open items that bear on the figures above stand in ``signoff/pending``:

- ``phase_spacing``: 2.77 to 9.33 degrees over 20 samples against 3 (three attempts; the best,
  5.27, came before the spine's swing at ss was mended); the kit's length mismatch in the tap
  buffers and spine buffers sets it
- ``sequencer_retry``: no seeded state needs the retry, so the row stays unmet with its best figure
- ``closure_window_ff``: the divider's release offset is -546 ps at ff
- ``divider_margin_ss``: the divider's first stage has little margin on ``p0`` at ss
- ``pfd_width_gain``: the PFD's net pulse width is not linear in the phase error within 5%

Drawn core, spine and flow
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Part
     - Figures
     - Result
   * - Drawn ``rtwo_cell``
     - 116.84 x 133.0 um (15,540 um2), 395.8 fF of wiring; DRC clean, LVS match, extraction matched
       (``signoff/rtwo_cell.toml``); the ring of sixteen extracted cells covers 3.9 to 4.1 GHz with
       164 to 265 MHz to spare (``core``). Every ring bench simulates the extracted cell
     - extracted layout, sign-off run of 1ada248
   * - Spine
     - eight buffers, each driven from its complement's tap through three stages, the drivers linked
       by a 1 kohm ring, each driving 0.5 mm of wire (100 ohm, 100 fF) and 50 fF: 18.0 mW at tt, end
       edge 41 ps, swing 91.2% of the supply at ss and 100% at tt and ff; spacing 2.77 to 9.33 degrees
       over 20 samples (limit 3, not met)
     - schematic spine on the extracted ring, ``signoff sim`` of 439d014
   * - Logic flow
     - 2,519 cells, 36,397 um2 at 49%; setup slack 0.569 ns (slow), hold slack 0.114 ns (fast), 5%
       derate; 0 routing violations; 4.29 mW at typical, 125 MHz
     - routed logic, the kit's stock OpenROAD flow, sign-off run of 1ada248

.. figure:: rtwo_cell_layout.png

   Layout of the drawn ``rtwo_cell``: conductor a on the TopMetal2 strip along the top edge, b along
   the bottom, the control and supply straps across the middle. Drawn from ``build/layout/rtwo_cell.gds``
   by ``layout/plot_rtwo_cell.py``.
