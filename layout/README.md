# Drawn rtwo_cell

`make layout` draws `build/layout/rtwo_cell.gds` (`rtwo_cell.py`, the kit's PCells from SG13_dev),
extracts it with `signoff extract` and writes `build/layout/rtwo_cell.spice` (`rtwo_cell_netlist.py`),
the netlist that every bench simulates. `make layout-gds` draws the GDS alone. `plot_rtwo_cell.py`
draws `doc/rtwo_cell_layout.png` from the GDS. `source_paths.py` reads the GDS and gives each
inverter's source path: its resistance layer by layer and its current per width
(`python3 layout/source_paths.py [GDS] [mA]`).

## Design

- 116.84 x 138.2 um (16,147 um2). Conductor a lands on a TopMetal2 strip along the top edge, b on the
  bottom one; the lower half is the upper turned 180 degrees, so both conductors see the same devices
  and wires (438.8 fF of wiring in all; a and b 36.5 and 37.3 fF to vss, 13.3 fF between them).
- The straps are Metal3 across the cell at its middle, symmetric about it: vdd, vss, vctrl, b3 to b0,
  hold, t1, t0, vss, vdd. Each half reaches its own vdd and vss over Metal2, so the two inverters'
  supply wires are the same wires turned (R6-7). The two vdd straps, and the two vss straps, are
  joined by Metal2 links across the band at x = 12.0 and 13.3 um and at their turned places.
- The signals are shared: the upper half reaches them on Metal2, the lower on Metal4, so the two
  halves' signal wires never meet. The hold switch and the bias divider are in the upper half only.
- The pair sits at the centre, with a and b running down it on TopMetal1. Each bank switch and each
  varactor sits under its capacitor.
- The pair's source and drain bars are 1.5 um of Metal1 (0.62 before), the Metal1 over each finger
  0.30 um (the kit's 0.16, widened to what the 0.51 um finger pitch leaves), and each supply jog
  1.11 um of Metal2 on three by two vias (0.3 um on two by two before) (R6-8).
- Magic gives one device per finger (152 against 19), and the ring bench ran over eight times slower
  on it. `rtwo_cell_netlist.py` merges fingers that share all four nets into one device with ng
  fingers, and keeps every capacitor and rfmode=1 on the varactors. It drops ad, as, pd and ps:
  Magic puts a net's whole diffusion on one finger (xva0 read 84 um2 and 639 um of junction against
  18 um2 and 103 um drawn), and the kit's model computes them from w and ng when `as` is 0 (R6-6).
  signoff's pex check matches the merged netlist against the schematic.
- Merging is not neutral for the RF model. In a hand AC run at 4 GHz (tt, xva0's size, gate at
  0.56 V, vctrl 0.3, 0.6 and 0.9 V; deck not kept) eight single fingers gave 14% more capacitance than
  one ng=8 device (64.3, 56.3, 54.5 fF against 56.4, 49.5, 47.7) and a quarter of its series
  resistance (22, 13, 14 against 81, 84, 87 ohm). The merged netlist keeps the schematic's ng=8
  device; which form the drawn gate (one poly bar, one contact) follows more closely was not settled.

## Supply paths

`source_paths.py` finds the pair's devices in the GDS, follows each one's source net from its
contacts to the first supply strap, and solves each metal piece on a 0.02 um grid, every contact
feeding its share of the current (two fingers for an inner source, one for an outer). Sheet and via
values are the kit's typical ones (ITF: Metal1 0.110, Metal2 to Metal4 0.088 ohm a square; 17 ohm a
contact, 9 ohm a via); the limits are the kit's LEF (1 mA/um on Metal1, 2 mA/um on Metal2 to Metal4,
0.4 mA a via). `tests/test_layout_paths.py` holds the halves within 2% and each metal at two thirds of
its limit at 0.713 mA, half of the largest cell current below.

| Source path, ohm | Previous drawing (763185c), upper / lower | This drawing, upper / lower |
|---|---|---|
| nmos to vss | 10.38 / 11.53 | 4.61 / 4.61 |
| pmos to vdd | 8.37 / 16.22 | 4.62 / 4.62 |
| Strap reached, um from the middle: nmos; pmos | -6.1, -6.1; +6.1, +6.1 | +6.1, -6.1; +8.7, -8.7 |

| Worst current per width at 0.713 mA | Previous drawing | This drawing |
|---|---|---|
| Metal1, mA/um (limit 1) | 1.15, on the source bar | 0.56, on the nmos's inner source stripes; bar 0.48 |
| Metal2 or Metal4 jog, mA/um (limit 2) | 2.23 | 0.65 |
| Via, mA a cut (limit 0.4) | 0.18 | 0.12 |

The core bench prints the supply current of each cell of the running ring (a 0 V source in each
cell's vdd); `signoff/rtwo_cell.toml` holds its largest at 1.7 mA (`cell_supply`), the current at
which the wiring is at two thirds of its limits.

| Core bench (`signoff run -j 1 signoff/rtwo_cell.toml` on 63c6106, the same on 25ae392) | tt | ss | ff |
|---|---|---|---|
| Band 0 at the window's top, band 15 at its bottom, MHz | 4404.8, 3632.8 | 4338.5, 3542.3 | 4458.3, 3718.5 |
| `coverage_margin_mhz` (previous drawing, README) | 267.2 (251.3) | 238.5 (265.2) | 181.5 (164.4) |
| Supply a cell, mA: band 0, band 15; largest cell | 0.991, 1.250; 1.259 | 0.861, 1.002; 1.006 | 1.120, 1.418; 1.427 |
| CPU of the bench, s | 54.2 | 44.5 | 56.4 |

## Against the schematic

Figures from `signoff sim signoff/eisrot.toml osc --corner tt` on 25ae392 (extracted cell of this
drawing, 195 fF padding); the previous drawing's from the same bench (this README before R6-6 to
R6-8); the schematic's figures from the project README (205 fF padding, estimated wire loads). ss
and ff follow below.

| Figure at tt | This drawing | Previous drawing | Schematic |
|---|---|---|---|
| Band 15 low to band 0 high, GHz | 3.627 to 4.403 | 3.642 to 4.431 | 3.644 to 4.436 |
| Band holding 4.0 GHz nearest mid-window; vctrl there | 7; 0.638 V | 7; 0.538 V | 7 |
| Kvco, MHz/V | 198.5 | 201.2 | 202 |
| Least band overlap, MHz | 65.5 | 65.8 | 68.6 |
| Least fine range, MHz | 99.5 | 100.4 | 102.6 |
| Ring power with its tap buffers, mW | 24.1 | 23.7 | 23.8 |
| Lag share at 1 and 3 ns; slow share and time constant | 0.86, 0.94; 0.21, 2.3 ns | 0.84, 0.91; 0.20, 3.9 ns | 0.80, 0.89; 0.23, 4.4 ns |
| CPU of the bench, s | 406 | 775 | 514 to 643 |

The same bench at ss and ff on a7a01e3 (the same cell as 25ae392), in brackets the previous drawing's
figures from this README before R6-6 to R6-8:

| Figure | ss | ff |
|---|---|---|
| Band 15 low to band 0 high, GHz | 3.539 to 4.336 (3.553 to 4.363) | 3.711 to 4.457 (3.728 to 4.486) |
| Band holding 4.0 GHz nearest mid-window; vctrl there | 5; 0.539 V (6; 0.677 V) | 9; 0.715 V (9; 0.607 V) |
| Kvco, MHz/V | 211.2 (206.6) | 186.1 (188.9) |
| Least band overlap, MHz | 47.1 (50.7) | 77.6 (78.6) |
| Least fine range, MHz | 86.9 (88.4) | 109.7 (111.1) |
| Ring power with its tap buffers, mW | 19.1 (18.9) | 29.0 (28.6) |
| Lag share at 1 and 3 ns; slow share and time constant | 0.84, 0.93; 0.18, 3.4 ns (0.88, 0.95; 0.17, 2.3 ns) | 0.84, 0.94; 0.26, 1.6 ns (0.80, 0.91; 0.22, 3.9 ns) |
| CPU of the bench, s | 421 (742) | 501 (703) |

The CPU figures come from a machine shared with other helpers' simulations.

Band 7 still holds 4.0 GHz nearest mid-window (38 mV above mid-supply, against 62 mV below before),
so the padding stays at 195 fF (11.4 um). The wider drain bars and the longer conductor wires across
the taller band add about 5.6 fF to each conductor, and the bands moved down by 0.4 to 0.6%.

C2 from `signoff sim signoff/eisrot.toml model --corner tt` (extracted cell, model bench, 1079 s; the
previous drawing on 763185c, 1105 s):

| Figure at tt | This drawing | Previous drawing |
|---|---|---|
| `vctrl_cap_pf` (C2) at the lock voltage | 5.654 | 7.435 |
| Lock voltage, V; Kvco there, MHz/V | 0.637; 199.4 | 0.536; 205.7 |
| `bw_mhz`; `pm_deg` | 4.34; 61.2 | 4.30; 57.3 |

C2 fell by 1.78 pF. To split it we ran the previous run's two ramp decks (`ramp_up.sp`,
`ramp_down.sp` from its run folder) again by hand with one change, the previous drawing's extraction
merged by this `rtwo_cell_netlist.py` in `cells.spice` (`HOME=.../spice ngspice -b ramp_up.sp`, one
thread each, decks not kept), and read all three runs with `model.ramp_capacitance` over rising p0
edges after 2.5 ns, up and down averaged:

| C2, pF, at tt | at 0.536 V | at 0.637 V |
|---|---|---|
| Previous drawing, junctions summed (763185c) | 7.435 (the bench's figure) | 6.674 |
| Previous drawing, junctions from the kit | 6.338 | 5.649 |
| This drawing | 6.350 | 5.654 (the bench's figure) |

So the summed junctions gave 1.03 to 1.10 pF (R6-6's estimate, about 1 pF), the new drawing's wiring
+0.01 pF, and the lock point's move from 0.536 to 0.637 V the other 0.69 pF.
