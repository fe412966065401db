# EISROT

EISROT is an integer-N clock generator IP for the core clock of a many-core processor. It multiplies a
125 MHz reference by 32 to 4.0 GHz in IHP SG13G2 at 1.2 V +-5%, over a junction temperature of -40 to
125 C. Its oscillator is a rotary traveling-wave ring: a closed differential line with one Moebius
crossover, held in rotation by sixteen antiparallel inverter pairs. Four taps give eight phases at
45 degrees. The ring has no preferred sense, so start-up holds it quiet and then kicks it into the
intended sense.

```
 ref 125 MHz ─► pfd ─up/dn─► cp ──► lpf ──vctrl──┐
                 ▲  │win     ▲ trim, force       ▼
                 │fb│        │          ┌──── rtwo ring ────┐ band[3:0], hold
               div32 ◄─ div_in ◄─ tap_buf│ line + 16 rtwo_cell │◄ kick
                 │q[4:0]                 └─ 4 taps, 8 phases ──┘
                 ▼                          │        │
        eisrot_ctrl (ref domain) ◄─ cw ─ dirdet   8 x spine_buf ─► spine
```

## Results

Figures from the sign-off run of `.ci/run` on a clean clone of commit 57c0659 ("Design review R6,
failure notes and pending after the R6 repairs; README bench rows"), unless the run is named. Every
bench that holds the ring simulates the extracted `rtwo_cell` (merged fingers, `layout/`); the other
blocks are schematics. Model figures are the phase-domain model fed by block simulations
at that corner in the same bench run. Jitter and phase noise are estimates from device noise and
simulated sensitivity, with the reference taken as noiseless.

| Row | Limit | tt | ss | ff | Bench, netlist |
|---|---|---|---|---|---|
| `tuning_low` | at most 3.9 GHz | 3.627 | 3.540 | 3.711 | `osc`, extracted ring |
| `tuning_high` | at least 4.1 GHz | 4.403 | 4.336 | 4.457 | `osc`, extracted ring |
| `band_overlap` | at least 1 MHz | 65.5 | 45.7 | 77.6 | `osc`, extracted ring |
| `core_coverage` | at least 0 MHz | 266.9 | 238.5 | 181.3 | `core` (`signoff/rtwo_cell.toml`), extracted ring |
| `cell_supply` (project) | at most 1.7 mA | 1.259 | 1.006 | 1.428 | `core`, each cell's mean supply current |
| `loop_bw` | 3.0 to 5.0 MHz | 4.29 | 4.42 | 4.41 | `model`, model on the blocks simulated in the run |
| `phase_margin` | at least 55 degrees | 59.5 | 58.0 | 59.5 | `model`, model, the varactors' lag counted, C2 at each span end |
| `loop_bench_bw` (project) | 3.0 to 5.0 MHz | 4.29 | 4.42 | 4.41 | `loop`, the model bench's loop alone |
| `loop_bench_pm` (project) | at least 55 degrees | 59.5 | 58.0 | 59.5 | `loop` |
| `jitter` | at most 1.5 ps rms at ss | (0.25) | 0.38 | (0.18) | `model`, estimate |
| `ref_spur` | at most -40 dBc | -81.0 | -87.4 * | -80.4 * | `pump`, extracted ring, at the logic's trim and the lock voltage |
| `static_phase_error` (stretch) | at most 20 ps | 5.6 | 9.9 * | 2.2 * | `pump`, extracted ring |
| `detector` | 2 of 2 | 2 | 2 | 2 | `detect`, extracted ring, p0 loaded as in the loop |
| `kick_sense` | 3 of 3 | 3 | 3 | 3 | `kick`, extracted ring, every kick in band 8 |
| `kick_time` | at most 10 ns | 1.43 | 3.56 | 0.84 | `kick`, extracted ring |
| `sequencer` | 10 of 10 | 10 | 10 * | 10 | `model`, logic on the model, starts from transistor runs |
| `sequencer_retry` | at least 1 | 0 | 0 * | 0 | `model` (pending, R3-3, three attempts, `out_of_reach`) |
| `cold_start` | at most 20 us | 7.18 | 7.18 | 7.19 | `model`, logic on the model |
| `lock_typical_start` | at least 500 ps | 716.5 (fb leading) | | | `lock`, extracted ring, band 7, trim 10, 3 ps |
| `lock_typical` | at most 50 ps | 119.1 over cycles 21 to 40 | | | `lock`, extracted ring, KLU transient (pending) |
| `lock_corners_start` | at least 500 ps | 671.1 | 689.4 | 648.5 | `settle`, transistor pump side, ring fitted to the extracted one |
| `lock_corners_settle` | at most 50 ps | 37.7 | 39.5 | 38.7 | `settle`, as above |
| `lock_corners_count` | 320 | 320 | 321 | no figure | `cycles`, extracted ring, 3 ps (pending: 321 at ss, the ff run stopped) |
| `lock_corners_sign` | at least 1 ps | 98.8 | 135.7 | no figure | `cycles`, extracted ring (pending: the ff run stopped) |
| `model_agreement` | at most 20% | 3.78 | 3.50 | no figure | `cycles`, model with the lag against transistors on the difference of two runs (pending at ff) |
| `power` | at most 60 mW at tt, spine included | 47.6 | (34.1) | (no figure) | `cycles`, extracted ring: analog blocks 29.7, spine 17.9 at tt |
| `phase_spacing` | at most 3 degrees, 20 samples | 9.42 (3.12 to 9.42) | | | `spine`, extracted ring, mismatch (pending, three attempts) |
| `phase_spacing_fine` (stretch) | at most 1 degree | 9.42 | | | `spine` |
| `spine_swing` (project) | at least 90% of the supply | 99.56 | 66.84 | 100 | `spine`, extracted ring, nominal (pending at ss) |
| `setup_slack` | at least 0 ns | 0.532 (slow; fast 1.884) | | | `flow`, routed logic, 5% derate; clean-clone run of 97d1879 |
| `hold_slack` | at least 0 ns | 0.117 (fast; slow 0.356) | | | `flow`; run of 97d1879 |
| `routing` | 0 violations | 0 | | | `flow` |
| `logic_power` (stretch) | at most 60 mW | 4.61 | | | `flow`, typical Liberty, 125 MHz; run of 97d1879 |
| `total_power_mw` (goal) | at most 60 mW | 52.2 | | | `power` + `logic_power`; run of 97d1879 |
| `logic_bench` | 0 failures | 0 (one listed miss) | | | `logic`, RTL, 66 cases |
| `logic_reset` | 0 unknown outputs | 0 | | | `logic`, RTL on Icarus |
| `divider_speed` (project) | at least 4.6 GHz | 5.0 | 4.6 | 7.2 | `divider`, schematic, through tap buffer 0 with p0's loads |
| `pfd_win` (project) | 5 of 5 | 5 | 5 | 5 | `pfd`, schematic |
| `dirdet_unit` (project) | 4 of 4 | 4 | 4 | 4 | `dirdet`, schematic |
| `dirdet_taps` (project) | 13 of 13 | 13 | 13 | 13 | `dirdet`, schematic |
| `detect_taps` (project) | 2 of 2 | 2 * | 2 * | 2 * | `detect`, extracted ring |
| `retry_taps`, `retry_sense`, `retry_search` (project) | 4 of 4, 4 of 4, 1 | 4, 4, 1 at 125 C | | 4, 4, 1 at 125 C, 1.14 and 1.26 V | `retry`, extracted ring, logic in d_cosim; clean-clone run of 97d1879 |
| `cold_hot_calibration` (project) | at least 0 mV | | 183.0 | | `cold_hot`, extracted ring, -40 and 125 C |
| `pump_match` (project) | at most 5%, 20 samples | 2.16 (0.01 to 2.16) | | | `pump_match`, schematic, each sample on its own ring's trim and lock voltage |
| `sampler_lead` (project) | at most 31 ps, 20 samples | 15.23 (9.22 to 15.23) | | | `sampler_match`, schematic, mismatch |

Figures marked * come from `signoff sim` runs of 173be46 after the sign-off run, which had found
three faults in benches changed this session: the pump's spur search stalled at ss and ff (no
figure), the model bench read the seeded starts at ss 3.5 ns after each kick, before a ring that
now takes 3.56 ns to turn (sequencer 6 of 10), and the detect bench's dead-tap window opened while
the held tap buffer's output was still falling (tt read 1 of 2). 173be46 mends the three benches
(no circuit change); the runs of 173be46 read the figures marked.

Other figures, not rows:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Band holding 4.0 GHz nearest mid-window | 7 | 5 | 9 | `osc`, extracted ring |
| Kvco, secant over mid +-0.15 V in that band, MHz/V | 198.7 | 211.4 | 186.4 | `osc` |
| Ring power with its tap buffers, mW | 24.9 | 19.4 | 30.0 | `osc` |
| Logic's trim from the held force levels, count difference; lock voltage, V | 9, 63; 0.630 | 9, 63; 0.539 | 9, 63; 0.688 | `pump` (`lock` and `cycles` read 10 at tt) |
| Model after the logic's trim on the ramps' curve: trim code; least margin without the lag, degrees | 10; 60.4 | 10; 59.4 | 11; 60.4 | `model` |
| Model: closed-loop -3 dB bandwidth, MHz, and peaking, dB, beside `bw_mhz` | 7.72, 0.95 | 8.06, 0.76 | 7.83, 1.11 | `model` |
| Analog blocks in lock without the spine, and the spine, mW | 29.7, 17.9 | 23.2, 10.9 | no figure | `cycles` |
| Release from a clear to the first fb edge, less one reference period, ps (R3-5) | -291 | +248 | -517 | `divider` |
| Logic: standard cells, area, utilisation | 2,546 cells, 37,638 um2, 50% | | | `flow`, run of 97d1879 |
| Cold and hot calibration: window margin, mV | | 183.0 | | `cold_hot` |
| `rtwo_cell`: area, wiring | 16,147 um2, 438.8 fF | | | `signoff/rtwo_cell.toml` |

The extracted ring against the schematic ring at each corner (osc bench, before and after the drawn
cell) is in `layout/README.md`: the padding (195 fF) keeps band 7 nearest mid-window at tt with the
symmetric strap band as before it.

`doc/tuning_corners.png`, `doc/lock.png`, `doc/phase_noise.png` and `doc/agreement.png` are drawn by
`doc/plots.py` from the sign-off run of 1ada248 (`make plots RUN=...`); `doc/rtwo_cell_layout.png` by `layout/plot_rtwo_cell.py` from the GDS.

`.ci/run` on a clean clone of 97d1879 (HOME empty, CI=true, nothing else on the machine) took 89
minutes (5322 s) on 8 cores and exited 0, against the 60 we aim at and the specification's 30
(pending `ci_time`). 864 unit tests passed and `rtwo_cell` ended SIGNOFF PASS. The `eisrot` spec
rows took 3894 s and ended SIGNOFF OPEN: every row that failed is in `signoff/pending`, and every
other row is met. The four faults were caught in 1361 s (`cp_unit_halved` 2.46, 2.40 and 2.41 MHz;
`kick_order` 0 starts; `logic_lock_rising` 196 and `detector_on_kick` 29 failures).
A second clean-clone run, of c0a9a1f (an import moved in `cycles`, no run changed), took 81
minutes (4874 s), exit 0, with the same rows failing: spec rows 3508 s, faults 1300 s, the lock
bench 3105 CPU s. The figures below keep the run of 97d1879; the two runs differ by about 10% in
speed on the same machine.

Every bench runs one ngspice at a time, so the sign-off keeps one process on each core. With two
decks in `model`, `loop`, `kick` and `cycles`, the same sign-off ran 14 ngspice on the 8 cores, and
the lock bench got 64% of a core (cycles 5 to 10 took 591 s of wall for 383 s of CPU). Here the lock
bench, the longest run, ran 3505 CPU s in 3515 s and ended 59 minutes in (40 cycles), and `cycles` at
tt and ss ended within 52 minutes. Signoff reruns a fault's corners two at a time, so the third
`loop` run of the pump-unit fault starts as the first two end, and the faults take 23 of the 89
minutes.

The release run (`signoff run --release`) was not made this session; the last one, on 1ada248,
ended SIGNOFF FAIL for `eisrot` on `phase_spacing` and `sequencer_retry`.

Every row still open is in `signoff/pending`, with its best figure and its attempts.

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools below. The first runs the main job,
the whole loop in transistors locking at typical. The second passes the tests: the unit tests, then the
whole sign-off, then the pending list.

```
make lock
make test
```

The project needs these tools, which it does not install: ngspice 45, Icarus Verilog 13, Verilator 5,
KLayout 0.30 with its Python module (`$PYTHON_EXE`, or `klayout -zz`), Magic (for `signoff extract`),
OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys, the IHP SG13G2 kit under `$PDK_ROOT`,
GNU make, Python 3 with pip, and `signoff`, the sign-off command.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on `signoff/pending`. The Python packages (NumPy, SciPy, Matplotlib, pytest, cocotb)
come from `requirements.txt`. `.ci/run` checks the tools, installs the packages, runs `make test` (the unit tests,
then `signoff run` on `signoff/rtwo_cell.toml` and on `signoff/eisrot.toml`) and prints its time. A bench alone runs with `make BENCH` (at tt); `make settle-full` is the recorded full
settling run from the low force level: on 7565fd4 (extracted ring, tt) it started 651 ps off,
overshot to 352 ps at cycle 13, fell 4.3% a cycle over cycles 20 to 40 and 3.2% over 71 to 90 (a
time constant of about 240 ns at the end), stayed within 40 ps from cycle 71 and ended at cycle 91
with 38.9 ps over cycles 72 to 91, vctrl 0.586 V; 3703 CPU s.

## Blocks

One block is one subcircuit in one file under `spice/`, sized for function against the plan's budgets.
Every device carries the reason for its size beside it, and every transistor its junction areas and
perimeters, which the kit's model computes from its width and finger count (z1 = 0.34 um,
z2 = 0.38 um). `rtwo_cell` is drawn (`layout/`, below) and every bench simulates its extracted
netlist; the other blocks are schematics, with an estimated wire load of 0.2 fF per um on every
internal net.

| Block | Ports | Design |
|---|---|---|
| `rtwo_cell` | a b vctrl b0 b1 b2 b3 hold vdd vss | antiparallel inverter pair, 4-bit cap_cmim bank slice with NMOS switches, three varactor groups (sg13_lv_nmos, rfmode=1) coupled through cap_cmim and biased at staggered voltages through rppd, hold switch from a to b |
| `spine_buf` | in out vdd vss | three inverters from the complement's tap: a 2.75/6.9 um input (16.6 fF switched on the tap at tt; the ring decks load 17.1), a 7.5/22.5 um second stage and a 16.2/40.5 um driver at 0.15 um for 0.5 mm of spine (100 ohm, 100 fF in ten sections, scaled by `metal_r` and `metal_c`, 50 fF at its end); `spine` links the eight drivers by a 1 kohm rppd ring |
| `tap_buf` | in out vdd vss | two inverters, 1.5 um input on the tap (5.6 fF), a 4.2/12.6 um second stage that holds p0 within 10% of its rails at ss with its loads in the loop |
| `kick` | kick long tap_a tap_b vdd vss | one-shot of 0.5 ns (2.5 ns with long) from an rppd and cap_cmim delay into a NAND; two 80 um NMOS pull-downs on two neighbouring taps, the second one's gate at the end of 1 mm of wire, so that it fires about 40 ps after the first |
| `dirdet` | ph_a ph_b p0 p1 p2 p3 en cw taps_ok vdd vss | TSPC sampler on ph_b of the data NAND's output (one gate on the data side, two on the clock side, so both data edges' apertures lie on the clock's edge), static hold latch gated by en; tap check: per tap a Schmitt trigger (2.4 um stacks) gated by en, a weak timer that rises once the tap stops, and a seen/fault latch pair, so taps_ok is 1 only while every one of its four tap inputs toggles at full swing; en low clears it. The loop reads taps 1 to 3 on p1 to p3 and tap 0 on p4, its complement, since more load on p0 stops the divider at ss |
| `pfd` | ref fb en up upb dn dnb win vdd vss | two hand-sized state latches (six devices each) with a reset inverter; win is set by a flip-flop clocked at the end of every pulse from the OR of up and dn delayed about 0.5 ns, and held a full cycle (58 transistors) |
| `cp` | up upb dn dnb t0 t1 t2 t3 t4 f0 f1 iref vctrl vc1 vbn vbp vdd vss | current-steering pump, 16 + code units of 83 uA (2.6 mA at code 16), unity-gain replica buffer on the dump node, up/down matching loop, 150 ohm force ladder onto vctrl and vc1 |
| `lpf` | vctrl vc1 vss | R 1.5 kohm as three 500 ohm rppd units, C1 200 pF as 32 cap_cmim plates; vctrl's own capacitance is C2 |
| `div_in` | in run out vdd vss | NAND gate with run retimed on the input's falling edge |
| `div2` | clk clr q qb vdd vss | TSPC divide-by-2 with clear |
| `bias` | en iref vbn vbp vdd vss | constant-gm core of four units with a full-swing start-up kick, a preset of the output device that releases at four core units, and a foot switch on the amplifier's load mirror, so it starts within 45 ns of the supply ramp and, with en low, draws under 0.4 uA at the three sign-off corners (2.74 uA at ff, 125 C and 1.14 V); iref is 5/18 of the supply across eight of the filter's 500 ohm rppd units |

The parent netlists are `line` (32 RLGC sections with the Moebius crossover, R scaled by `metal_r`
and C by `metal_c`), `ring` (line, 16 cells at every second section, a tap buffer on each conductor of
the four taps, the kick at taps 0 and 1 and dummy kicks at the others), `divider` (div_in and five div2;
out is the last stage's qb, and stages 0 and 2 are read at qb, so a clear presets the count to 5 and
out first rises on the 27th input edge after release, which offsets the chain's latency) and `loop` (every block). `osc_behavioural` and `div_behavioural` are the
bench models of the settle bench; they are not IP blocks. `spine` holds the eight spine buffers and
their wires; `loop` carries it, fed through its own 0 V source so that the `cycles` bench reads its
power apart, and the ring decks load each phase with the spine buffer's input instead.

The drawn `rtwo_cell` (`layout/rtwo_cell.py`, the kit's PCells, `make layout`) is 116.84 x 138.2 um
(16,147 um2). Conductor a lands on a TopMetal2 strip along the top edge and b along the bottom; the
lower half is the upper turned 180 degrees, so both conductors see the same devices and wires (a and
b 36.5 and 37.3 fF to vss, 13.3 fF between them, 438.8 fF of wiring in all). The strap band across
the middle runs vdd, vss, signals, vss, vdd, so each inverter of the pair reaches its own supplies on
Metal2 over the same length (source paths 4.61 and 4.62 ohm in both halves, by
`layout/source_paths.py` on the GDS; `tests/test_layout_paths.py` holds them equal). The pair's
source and drain bars are 1.5 um, the Metal1 over each finger 0.30 um and the supply jogs 1.11 um,
which keeps the wiring within two thirds of the kit's current limits at 1.7 mA a cell; the `core`
bench prints each cell's supply current and the project row `cell_supply` holds it there. Magic's
netlist has one device a finger, which ran the ring eight times slower; `layout/rtwo_cell_netlist.py`
merges the fingers back into the drawn devices and leaves the junction areas and perimeters to the
kit (summing Magic's per-finger junctions had put about 1 pF too much on vctrl, R6-6), and the pex
check matches that netlist against the schematic. `layout/README.md` gives the extracted cell
against the schematic.

![rtwo_cell](doc/rtwo_cell_layout.png)

## Logic

`eisrot_ctrl` (`rtl/`) is synthesisable SystemVerilog clocked by `ref_clk`, with an asynchronous
active-low reset. Its ports are those of the loop's netlist. The force select is named `\force` (an
escaped identifier), because `force` is a Verilog keyword. Cold start runs as follows.

- Bias settles for 16 cycles; a restart during the wait waits it out. The ring is set to the middle
  band 8, held for one cycle and released with a kick. The detector is turned on one cycle later,
  once the kick has ended, and `cw` and `taps_ok` are read over 4 cycles after 4 more. A wrong sense or a dead tap holds and kicks again with the long kick, in band 8, up
  to three times, then sets `sense_fail`. Every kick, on a cold start, a restart or a retry, fires in
  band 8; a band override takes effect only after this start check.
- Band search is binary over `band` with vctrl forced to mid-supply, then one count of the
  neighbouring band picks the nearer. Each count clears the divider, runs it 32 reference cycles and
  reads the fb counter and `q[4:0]` less the clear's preset of 5. A first count outside 3.3 to 4.8 GHz
  holds and kicks again.
- Gain is counted over 128 cycles at 0.375 and 0.625 of the supply. The trim holds (16 + code) times
  the count difference at 1584 (24 units at 66 counts, 215 MHz/V at 1.2 V: the pump's pulse gain is
  a third above its DC current), clamped to 0 to 31. A
  zero, negative or out-of-range difference, or a final band more than 11 counts (43 MHz) from the
  target, sets `cal_fail`.
- `taps_ok` is read again in the final band before the loop closes, since a band step can break a
  running ring. Low there holds the ring, kicks it again in band 8 and searches again, counting as a
  retry; after the third, `sense_fail`.
- The trim is computed and checked also while the trim override is set, so clearing the override
  returns to the calibrated code.
- The divider is cleared, then `div_run`, `pfd_en` and the force release on one reference edge.
- Lock is declared after 256 cycles with no `win` and no slip of the Gray counter, which runs on the
  falling edge of `fb_clk`; an event on the 256th cycle restarts the count. `win`, `cw` and
  `taps_ok` enter the reference domain through two flip-flops each. A slip, or `win` in 4 of 16
  cycles, sets `lol`, which stays set until it is cleared or the calibration restarts; an event on
  the same edge as a clear wins.

| Address | Register | Access | Bits |
|---|---|---|---|
| 0x0 | CONTROL | read/write | [0] band override enable, [1] trim override enable |
| 0x1 | BAND_OVERRIDE | read/write | [3:0], reset 8 |
| 0x2 | TRIM_OVERRIDE | read/write | [4:0], reset 16 |
| 0x3 | COMMAND | write, reads 0 | [0] restart from hold and kick (clears all status), [1] clear `lol` |
| 0x4 | STATUS | read | [0] lock, [1] lol, [2] cal_fail, [3] sense_fail, [4] loop closed |
| 0x5 | SEQUENCE | read | [3:0] sequencer state (14 and 15: the final band's tap read), [6:4] kicks |
| 0x6 | BAND | read | [3:0] band in use |
| 0x7 | TRIM | read | [4:0] trim in use |
| 0x8, 0x9 | BAND_COUNT | read | final band's 32-cycle count, 13 bits, low byte first |
| 0xA, 0xB | GAIN | read | 128-cycle count difference, signed 14 bits, low byte first |

The trim override acts as soon as it is written, also while locked. The band override waits for the
start check; with it set, the search is skipped, and the band it names is read by the final band's
tap check like a searched one. A band that changes once that check has begun (an override written
while locked, or before lock) opens the loop, steps the ring with vctrl forced to mid-supply, reads
`taps_ok` again in the new band, runs the trim on the counted gain, and closes the loop again; lock
is counted again. A dead tap there holds, kicks again in band 8 and counts as a retry. After
`cal_fail` or `sense_fail` the loop stays open until a restart.

## Benches

Each bench prints `name = value` lines, which `signoff` judges against the specification's limits and
the project's own rows. CPU is one ngspice thread: each figure is the CPU that the bench printed, or,
where it prints none, the wall time of its run folder, from the clean-clone run of 97d1879, alone on
the machine with one ngspice a bench.

| Bench | What it runs | Figures | Corners | CPU a corner |
|---|---|---|---|---|
| `osc` | ring in transistors: every band at both window ends, and the local gain from settled 20 mV steps in the band holding 4.0 GHz | `f_min_ghz` `f_max_ghz` `overlap_min_mhz` `lock_band` `kvco_mhz_per_v` `gain_spread_pct` `fine_min_mhz`, each band's fine range | all | 380, 331 and 430 s at tt, ss and ff |
| `pump` | the logic's trim and the lock voltage from the ring of the same run (band search at mid-supply, the ring held at the force levels and mid-supply, `pump_blocks.calibration`); five plain decks (currents, offset at the trim and lock voltage, force settling, bias start-up and disable, passives), two short ramps for C2 at the lock voltage, the spur runs there | currents, mismatch, force error, `static_error_ps`, `spur_dbc`, the bias's start-up and disabled current, C2, Kvco at the lock voltage, `trim_code`, `count_difference`, `lock_vctrl_v` | all | 416, 437 and 509 s |
| `lock` | whole loop in transistors at tt, every deck at 3 ps: the band nearest 4.0 GHz at mid-supply and the logic's trim from the ring held at the force levels, found in the same run (`eisrot.calibration`); vctrl and vc1 forced to mid-supply, the ring held, then kicked on the first reference edge, the divider cleared and released with `pfd_en` two edges later, the reference stepped 0.4 ns late; the operating point is solved without KLU and the transient, with KLU, starts from it; the bench reads the run's raw file and stops the run once the last 20 cycles lie within 40 ps (40 cycles at most) | `start_error_ps` `residual_ps`, `time_step_ps`, `lock_band`, `band_offset_mhz`, `gain_count_difference`, `trim_code` | tt | 58 min (3505 s: calibration 280, operating point 16, lock 3209), 40 cycles |
| `settle` | PFD, pump, filter and bias in transistors around the behavioural ring and divider, fitted in the same run to the ring's frequency against vctrl and its C2; released from mid-supply as the logic does, with the reference stepped 0.7 ns late | `start_error_ps` `residual_ps`, fitted Kvco and C2, trim | all | 263, 218 and 273 s |
| `cycles` | every deck at 3 ps: the lock band, the lock voltage from a release run, the logic's trim from the ring held at the force levels (`eisrot.calibration`), the ring's gain from settled points at the lock voltage -+30 mV and the varactors' lag from a 30 mV step, the pump's transfer at the trim, then the whole loop in transistors started in lock from its own operating point with the logic in `d_cosim` (Verilator), run twice from that start, with and without a 75 ps reference step, ten cycles after it; the model, with the lag, runs both cases through the pump's transfer, and the row compares the two differences (R4-4, R5-2) | `osc_cycles` `error_drop_ps` `power_mw` (with the spine) `spine_power_mw` `analog_power_mw` `step_error_pct`, beside it the model without the lag, the linear model's and a single run's; `time_step_ps`, the lag | all | 3077 and 3074 s at tt and ss (the two loop runs 2160 and 2185); ff stopped after 47 min of wall |
| `model` | every block measured at the corner (bands, C2 at each end of the lock span, the ring's settled gain from held runs at the lock voltage and the span's ends, the varactors' lag, the pump's DC current and its charge against phase error over -+40 ps at the logic's trim, PFD and divider delays, `.noise` and the ring's impulse sensitivity), ten seeded starts of the ring from operating points with the line held, then the logic on Icarus around the plant and the phase-domain model | `bw_mhz` `pm_deg` (with the lag, on the transfer's slope at the static error, each span end with its own C2), `pm_no_lag_deg`, `closed_bw_mhz` `closed_peaking_db`, `jitter_ps` by source (flicker summed per device) and the output noise by source, `sense_correct` `sense_retries` `cold_lock_us` | all | 1375, 1213 and 1554 s |
| `loop` | the model bench's loop alone, on the same routines (`eisrot.blocks`): lock band and voltage, the logic's trim from the ramps' curve, the pump's transfer, the settled gain, the lag and C2 at both ends of the lock span, filter and delays. The pump-unit fault runs on it | `bw_mhz` `pm_deg` (rows `loop_bench_bw`, `loop_bench_pm`) and what they rest on | all | 631, 614 and 704 s |
| `kick` | ring, kick and detector: three seeded states (one running the wrong way before the hold; at ff a reversed three-front state), hold one reference cycle, release with the kick in band 8 as the logic does; a start counts when every tap swings over 80% of the supply. Settings of the environment select the runs outside CI (`doc/crossings.rst`) | `correct_starts` `rotate_ns`, each tap's swing and lag | all | 3.1 to 5.3 min of wall (188 to 316 s) |
| `detect` | the ring kicked each way, the detector reading it, then tap 2's buffer input switched to mid-supply and a second window | `senses_read` `taps_read` | all | 1.2 to 1.9 min of wall (72 to 114 s) |
| `retry` | the logic in d_cosim, preloaded in HOLD before a retry, releases the held ring with its long kick in band 8 (vctrl at mid-supply); ring, detector, divider and spine as in the loop; `cw` and `taps_ok` read at READ's synchronizer edges | `taps_reads` `sense_reads` `search_started`, `taps_ok`'s edges after the kick | tt at 125 C; ff at 125 C, 1.14 and 1.26 V | 469, 520 and 474 s at tt, ff 1.26 V and ff 1.14 V |
| `logic` | `eisrot_ctrl` on Icarus with cocotb, 66 cases around the plant on each corner's tables, and the reset test | `failures` `unknown_outputs` and each case's figures | none | 48 s of wall, once |
| `pfd` | PFD with estimated pump loads, offsets 0, +-50, +-100, +-200 ps, +-1 ns, and the late input's lone pulse against two simultaneous ones | pulse and reset widths, `win_correct`, the width gain, the late pulse's shortfall | all | 8 to 9 s |
| `dirdet` | direction detector alone, both senses at 4.0 and 4.4 GHz, and 13 tap cases (live, each tap dead, held or stopped in the window, cleared by en) | `senses_unit` `taps_unit` | all | 2.8 to 3.2 min of wall (166 to 189 s) |
| `divider` | div_in and five div2 driven through tap buffer 0 from the ring's tap wave at the corner, with p0's loop loads (div_in, the detector's NAND, spine buffer 4, 50 um of route), input swept to failure; the same with the tap check's 4.8 um of gate added to p0; the release from a clear over eight ring phases | `div_fmax_ghz` `release_offset_ps`, p0's levels and swing (`p0_swing_pct`, `p0_margin_*`) | all | 418, 367 and 510 s |
| `spine` | ring, tap buffers and spine in transistors, band 7 at mid-supply, started by the kick; 20 fixed-seed mismatch samples at tt | `spacing_error_deg`, each phase's deviation, `end_swing_min_pct`, `end_rise_ps`, `spine_power_mw`, the buffer's input charge | all nominal; tt, 20 samples | 40 to 70 s a sample (wall), 20 samples at tt; 42 to 62 s nominal at each corner |
| `pump_match` | each sample finds the logic's trim and the lock voltage on its own ring (`pump_blocks.calibration`), then holds the pump there, up then down; 20 fixed-seed mismatch samples | `match_pct`, up and down currents, trim, lock voltage | tt, 20 samples | 90 to 109 s a sample, 20 samples |
| `sampler_match` | the detector's sampler on ph_b's edge swept over +-45 ps of lead, both senses; 20 fixed-seed mismatch samples | `sampler_least_ps`, the lead each sense needs | tt, 20 samples | 23 to 31 s a sample (wall), 20 samples |
| `cold_hot` | the ring at -40 C and 125 C: the band and vctrl for 4.0 GHz at each end, and the same band at the other end | `window_margin_mv`, drift | ss | 453 s |
| `flow` | the kit's stock OpenROAD flow on `eisrot_ctrl` (`flow/`), slow and fast Liberty with a 5% derate, then power at typical with the reference at 125 MHz | `setup_slack_ns` `hold_slack_ns` `route_violations` `power_mw`, cell count and area | none | 4.7 min (281 s), once, one thread |
| `core` (`signoff/rtwo_cell.toml`) | the ring of sixteen extracted cells on the line, tap buffers and kick as schematics, kicked in band 8, then band 0 at the window's high end and band 15 at its low end; two decks at once | `coverage_margin_mhz` `f_highest_mhz` `f_lowest_mhz` | all | 44 to 53 s, in the sign-off run of 15c6cdb; not timed in this one |

The logic bench reads its plant tables from `tests/cases/plant_*.json`, each naming the runs its
figures came from. Its one listed miss, `closure_window_ff`, is run and printed and stands in
`signoff/pending`. `benches/ring_start.sp` checks by hand that hold and kick start the ring in the
intended sense.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and the parent netlists `line`, `ring`, `divider`, `loop`, with the behavioural oscillator and divider of the settle bench |
| `rtl/` | the control logic `eisrot_ctrl` and its submodules, and the `d_cosim` wrapper `eisrot_cosim` |
| `tb/` | the logic's cocotb bench and its runner |
| `layout/` | the drawn `rtwo_cell`'s script, its netlist merge and its plot |
| `flow/` | the logic's configuration, constraints and report script for the kit's stock OpenROAD flow |
| `benches/` | bench scripts and decks |
| `eisrot/` | Python package: measurements, loop arithmetic, the phase-domain model and noise, the logic's plant, fits, ngspice runner |
| `signoff/` | configuration, the locked limits, `pending` |
| `doc/` | design review, failures, loop design, plots |
| `tests/` | unit tests, with `cases/` for inputs written here and `faults/` for the planted bugs |
