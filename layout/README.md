# Drawn rtwo_cell

`make layout` draws `build/layout/rtwo_cell.gds` (`rtwo_cell.py`, the kit's PCells from SG13_dev),
extracts it with `signoff extract` and writes `build/layout/rtwo_cell.spice` (`rtwo_cell_netlist.py`),
the netlist that every bench simulates. `make layout-gds` draws the GDS alone. `plot_rtwo_cell.py`
draws `doc/rtwo_cell_layout.png` from the GDS.

- 116.84 x 133.0 um (15,540 um2). Conductor a lands on a TopMetal2 strip along the top edge, b on the
  bottom one; the lower half is the upper turned 180 degrees, so both conductors see the same devices
  and wires (395.8 fF of wiring in all; a and b 35 and 36 fF to vss, 12 fF between them).
- vctrl, b0 to b3, hold, vdd and vss are Metal3 straps across the cell at its middle. The upper half
  reaches them on Metal2, the lower on Metal4, so the two halves' vertical wires never meet.
- The pair sits at the centre, with a and b running down it on TopMetal1. Each bank switch and each
  varactor sits under its capacitor. The hold switch and the bias divider are in the upper half only.
- Magic gives one device per finger (152 against 19), and the ring bench ran over eight times slower
  on it (one band sweep alone took more than 13 CPU minutes at tt). `rtwo_cell_netlist.py` merges
  fingers that share all four nets into one device with ng fingers, and keeps every capacitor and
  rfmode=1 on the varactors. signoff's pex check matches it against the schematic.
- Merging is not neutral for the RF model. In a hand AC run at 4 GHz (tt, xva0's size, gate at
  0.56 V, vctrl 0.3, 0.6 and 0.9 V; deck not kept) eight single fingers gave 14% more capacitance than
  one ng=8 device (64.3, 56.3, 54.5 fF against 56.4, 49.5, 47.7) and a quarter of its series
  resistance (22, 13, 14 against 81, 84, 87 ohm). The merged netlist keeps the schematic's ng=8
  device, so the figures below compare wiring alone; which form the drawn gate (one poly bar, one
  contact) follows more closely was not settled.
- The padding went from 205 to 195 fF (11.4 um) in both views: with the first layout, the extracted
  cell held 4.0 GHz nearest mid-window in band 6 at tt, not band 7.

Figures below come from `signoff sim signoff/eisrot.toml osc` on the extracted cell (195 fF padding),
one run a corner; in brackets, the schematic's figures from the project README (205 fF padding,
estimated wire loads).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band 15 low to band 0 high, GHz | 3.642 to 4.431 (3.644 to 4.436) | 3.553 to 4.363 (3.557 to 4.374) | 3.728 to 4.486 (3.727 to 4.483) |
| Band holding 4.0 GHz nearest mid-window; vctrl there | 7 (7); 0.538 V | 6 (6); 0.677 V | 9 (9); 0.607 V |
| Kvco, MHz/V | 201.2 (202) | 206.6 (211) | 188.9 (185) |
| Least band overlap, MHz | 65.8 (68.6) | 50.7 (53.3) | 78.6 (80.1) |
| Least fine range, MHz | 100.4 (102.6) | 88.4 (91.0) | 111.1 (111.9) |
| Ring power with its tap buffers, mW | 23.7 (23.8) | 18.9 (18.9) | 28.6 (28.8) |
| Lag share at 1 and 3 ns; slow share and time constant | 0.84, 0.91; 0.20, 3.9 ns (0.80, 0.89; 0.23, 4.4 ns) | 0.88, 0.95; 0.17, 2.3 ns (0.85, 0.94; 0.20, 2.4 ns) | 0.80, 0.91; 0.22, 3.9 ns (0.78, 0.87; 0.25, 3.4 ns) |
| CPU of the bench, s | 775 (514 to 643) | 742 | 703 |

The CPU figures come from a machine shared with other helpers' simulations. Before the padding change
the extracted cell at tt read 3.618 to 4.387 GHz, band 6 at 0.481 V and Kvco 203.9 MHz/V (763 s).
