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

Figures from the schematic (first-cut transistors, estimated wire loads, no layout), from one run of
`signoff run signoff/eisrot.toml` (the `make test` of `.ci/run`) unless the run is named. Each names
its bench and corner.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| `lock_typical_start` | at least 500 ps | LOCK_START ps | | | `lock` |
| `lock_typical` | at most 50 ps | LOCK_RESIDUAL ps | | | `lock` |
| `tuning_low` | at most 3.9 GHz | 3.646 | 3.561 | 3.730 | `osc` |
| `tuning_high` | at least 4.1 GHz | 4.440 | 4.377 | 4.488 | `osc` |
| `band_overlap` | at least 1 MHz | 68.4 | 45.3 | 80.2 | `osc` |
| `ref_spur` | at most -40 dBc | -81.2 | -84.6 | -82.0 | `pump` |
| `static_phase_error` (stretch) | at most 20 ps | 6.3 | 11.3 | 2.0 | `pump` |
| `divider_speed` (project) | at least 4.6 GHz | 6.6 | 5.2 | above 8 | `divider` |
| `pfd_win` (project) | 5 of 5 | 5 | 5 | 5 | `pfd` |
| `dirdet_unit` (project) | 4 of 4 | 4 | 4 | 4 | `dirdet` |

Other figures of the first cut, not rows:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Band holding 4.0 GHz nearest mid-window, and its vctrl | 7, 0.507 V | 6, 0.631 V | 9, 0.600 V | `osc` |
| Kvco, secant over mid +-0.15 V in that band, MHz/V | 203 | 211 | 186 | `osc` |
| Local gain against the secant over mid +-0.15 V (DR-2) | within 3.0% | 4.6% | 5.6% | `osc` |
| Least fine range of a band, MHz | 102.6 | 91.2 | 112.0 | `osc` |
| Ring power with its tap buffers, mW | 23.5 | 18.5 | 28.6 | `osc` |
| vctrl's capacitance with the ring running (C2), pF | 5.89 | 5.80 | 6.30 | `pump` |
| Loop as built at trim code 8: crossover, MHz | 3.84 | 3.31 | 4.51 | `pump` |
| Loop as built at trim code 8: phase margin, degrees | 55.9 | 56.7 | 53.4 | `pump` |
| Closed loop: -3 dB bandwidth, MHz, and peaking, dB | 6.84, 1.56 | 5.78, 1.70 | 8.25, 1.49 | `pump` |

Runs named apart:

| Figure | Value | Run |
|---|---|---|
| Ring at ss from -40 to 125 C: band 6 holds 4.0 GHz at vctrl | 0.587 V at -40 C, 0.642 V at 125 C (about 12 MHz of drift) | `signoff sim` of the osc bench at ss with `--at temp=-40,125`, on the tap buffer then on trial (1.5 um input) |
| Loop closed on the behavioural oscillator and divider, pump side in transistors: start error, residual over the last 20 cycles | 647 ps, 5.3 ps at tt; 7.3 ps at ss and 3.9 ps at ff on the pump before its power-down devices | `signoff sim signoff/eisrot.toml behavioural` (no row uses it, so `signoff run` does not run it) |
| Full settling from the upper force level (0.625 of the supply), tt | SETTLE_FULL | `make settle-full` |

`doc/tuning.png` and `doc/lock.png` are made by `doc/plots.py` from the runs that their titles name.

The phase margin at ff misses the specification's 55 degrees in this first sizing: vctrl carries
5.8 to 6.3 pF against the plan's 3.0 to 4.2 pF, and the divider adds 0.7 to 1.3 ns of loop delay.
`doc/loop_design.rst` has the sizing and the model bench will own the row. Every row still open is
in `signoff/pending`.

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools below. The first runs the main job,
the whole loop in transistors locking at typical. The second passes the tests: the unit tests, then the
whole sign-off, then the pending list.

```
make lock
make test
```

The project needs these tools, which it does not install: ngspice 45, the IHP SG13G2 kit under
`$PDK_ROOT`, GNU make, Python 3 with pip, and `signoff`, the sign-off command. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
`signoff/pending`. The Python packages (NumPy, SciPy, Matplotlib, pytest) come from `requirements.txt`.
`.ci/run` installs them and runs `make test`.

## Blocks

One block is one subcircuit in one file under `spice/`, sized for function against the plan's budgets
(first cut, not yet drawn). Every device carries the reason for its size beside it, every internal net
an estimated wire load of 0.2 fF per um, and every transistor its junction areas and perimeters, which
the kit's model computes from its width and finger count (z1 = 0.34 um, z2 = 0.38 um).

| Block | Ports | Design |
|---|---|---|
| `rtwo_cell` | a b vctrl b0 b1 b2 b3 hold vdd vss | antiparallel inverter pair, 4-bit cap_cmim bank slice with NMOS switches, three varactor groups (sg13_lv_nmos, rfmode=1) coupled through cap_cmim and biased at staggered voltages through rppd, hold switch from a to b |
| `tap_buf` | in out vdd vss | two inverters, small input on the tap |
| `kick` | kick long tap_a tap_b vdd vss | RC one-shot (0.5 ns, 2 ns with long), two NMOS pull-downs, the second one buffer delay later |
| `dirdet` | ph_a ph_b en cw vdd vss | TSPC sampler of ph_a on ph_b, static hold latch gated by en |
| `pfd` | ref fb en up upb dn dnb win vdd vss | two kit flip-flops (sg13g2_sdfbbp_1) with delayed reset; win is held one full cycle by two flip-flops that sample up and dn 0.5 ns after they rise |
| `cp` | up upb dn dnb t0 t1 t2 t3 t4 f0 f1 iref vctrl vc1 vbn vbp vdd vss | current-steering pump, 16 + code units of 83 uA, unity-gain replica buffer on the dump node, up/down matching loop, force ladder onto vctrl and vc1 |
| `lpf` | vctrl vc1 vss | R 2.0 kohm in rppd, C1 100 pF in cap_cmim; vctrl's own capacitance is C2 |
| `div_in` | in run out vdd vss | NAND gate with run retimed on the input's falling edge |
| `div2` | clk clr q qb vdd vss | TSPC divide-by-2 with clear |
| `bias` | en iref vbn vbp vdd vss | constant-gm core with start-up; iref is 5/18 of the supply across 4 kohm of the filter's rppd unit |

The parent netlists are `line` (32 RLGC sections with the Moebius crossover, R scaled by `metal_r`
and C by `metal_c`), `ring` (line, 16 cells at every second section, a tap buffer on each conductor of
the four taps, the kick at taps 0 and 1 and dummy kicks at the others), `divider` (div_in and five div2,
out is the last stage's qb) and `loop` (every block). `osc_behavioural` and `div_behavioural` are the
bench models of the settling runs; they are not IP blocks. `spine_buf` is not built yet.

## Benches

Each bench prints `name = value` lines, which `signoff` judges against the specification's limits and
the project's own rows. CPU times are from `signoff sim` runs on this machine, schematic, one corner.

| Bench | What it runs | Figures | Corners | CPU a corner |
|---|---|---|---|---|
| `osc` | ring in transistors: every band at both window ends, the local gain in 20 mV steps in the band holding 4.0 GHz | `f_min_ghz` `f_max_ghz` `overlap_min_mhz` `lock_band` `kvco_mhz_per_v` `gain_spread_pct` `fine_min_mhz` and each band's fine range | all | 6.4 min (two decks at once) |
| `lock` | whole loop in transistors: band 7 preset, vctrl and vc1 forced to 0.375 of the supply, the ring started by hold and kick with no initial conditions, the loop closed with fb lagging; it pauses every 5 cycles and ends once the last 20 lie within 40 ps (90 cycles at most) | `start_error_ps` `residual_ps` | tt | LOCK_CPU |
| `pump` | PFD, pump, filter and bias; the ring for C2 and Kvco; the reference spur; the loop as built | currents, mismatch, trim range, force settling, `static_error_ps`, `vctrl_cap_pf`, `kvco_mhz_per_v`, `spur_dbc`, `loop_fc_mhz`, `loop_pm_deg` | all | 7 to 8 min |
| `pfd` | PFD with estimated pump loads, offsets 0, +-100 ps, +-1 ns | pulse and reset widths, `win_correct` | all | 0.5 min |
| `dirdet` | direction detector alone, both senses at 4.0 and 4.4 GHz | `senses_unit` | all | 0.2 min |
| `divider` | div_in and five div2 stages, input swept to failure | `div_fmax_ghz` | all | 1.5 min |

`benches/loop_behavioural.py` closes the loop on the behavioural oscillator and divider around the
PFD, pump and filter in transistors, the first step towards the whole loop. `benches/ring_start.sp`
checks by hand that hold and kick start the ring in the intended sense.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and the parent netlists `line`, `ring`, `divider`, `loop`, with the behavioural oscillator and divider of the settling runs |
| `benches/` | bench scripts and decks |
| `eisrot/` | Python package: measurements, loop arithmetic, spur arithmetic, ngspice runner |
| `signoff/` | configuration, the locked limits, `pending` |
| `doc/` | design review, failures, loop design, plots |
| `tests/` | unit tests, with `cases/` for inputs written here |
