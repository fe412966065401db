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

RESULTS_TABLE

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

BLOCKS_TABLE

## Benches

BENCHES_TABLE

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and the parent netlists `line`, `ring`, `divider`, `loop`, with the behavioural oscillator and divider of the settling runs |
| `benches/` | bench scripts and decks |
| `eisrot/` | Python package: measurements, loop arithmetic, spur arithmetic, ngspice runner |
| `signoff/` | configuration, the locked limits, `pending` |
| `doc/` | design review, failures, loop design, plots |
| `tests/` | unit tests, with `cases/` for inputs written here |
