import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = "build/layout/rtwo_cell.gds"
PADDING = "11.4u"               # as xpada and xpadb in spice/rtwo_cell.sp

LAYERS = {"GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "NWell": 31, "TopVia2": 133, "TopMetal1": 126, "TopMetal2": 134}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("rtwo_cell")


def layer(name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def pcell(kind, **parameters):
    return layout.create_cell(kind, "SG13_dev", {key: str(value) if isinstance(value, float) else value
                                                  for key, value in parameters.items()})


# STRAPS
# Metal3 across the whole cell, symmetric about its middle: vdd, vss, the signals, vss, vdd. Each half
# reaches its own supplies over Metal2 with the same wires (R6-7). The signals are shared; the upper
# half reaches them on Metal2, the lower on Metal4, so the two halves' signal wires never meet.
SUPPLIES = [("vdd", 2.0), ("vss", 2.0)]
SIGNALS = [("vctrl", 0.6), ("b3", 0.6), ("b2", 0.6), ("b1", 0.6), ("b0", 0.6), ("hold", 0.6), ("t1", 0.6),
           ("t0", 0.6)]
STRAP_GAP = 0.6
STRAP_ORDER = SUPPLIES + SIGNALS + SUPPLIES[::-1]
BAND = sum(width for _, width in STRAP_ORDER) + STRAP_GAP * (len(STRAP_ORDER) - 1)
STRAPS = {}                     # a supply's upper strap; the lower one is its mirror
edge = BAND / 2
for net, width in SUPPLIES + SIGNALS:
    STRAPS[net] = (edge - width, edge)
    edge -= width + STRAP_GAP

# PAIR SUPPLY
# Each inverter's source and drain wires carry half the cell's supply current on average; the kit's
# LEF allows 1 mA/um on Metal1, 2 mA/um on Metal2 and 0.4 mA a via.
BAR = 1.5                       # Metal1 source and drain bars of the pair, 0.62 before R6-8
STRIPE = 0.30                   # Metal1 over each finger's source and drain: the kit's 0.16 widened to
                                # what the 0.51 um finger pitch leaves room for
SOURCE_COLUMNS = 3              # via stack of the pair's supply jog, 1.11 um wide
LINKS = {"vdd": 12.0, "vss": 13.3}   # in the band's gap by the padding column; the other half's at width - x

# HEIGHTS
DEVICES = BAND / 2 + 2.0          # device region, above the band
CAPS = DEVICES + 41.0             # divider's longest resistor sets this
RAIL = CAPS + 11.4 + 2.0          # tallest capacitor, then the conductor


class Half:
    """One conductor's half; the lower half is the upper turned 180 degrees about the cell's centre."""

    def __init__(self, width, turned):
        self.t = db.DTrans(db.DTrans.R180, db.DVector(width, 0)) if turned else db.DTrans()
        self.sign = -1 if turned else 1
        self.jog_layer = "Metal4" if turned else "Metal2"

    def box(self, name, x0, y0, x1, y1):
        top.shapes(layer(name)).insert(self.t * db.DBox(x0, y0, x1, y1))

    def place(self, cell, x, y):
        top.insert(db.DCellInstArray(cell.cell_index(), self.t * db.DTrans(db.DVector(x, y))))
        return cell

    def stack(self, x, y, bottom, upper, columns=2):
        self.place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=2), x, y)

    def jog(self, x, y, net, columns=2):
        """From Metal1 at (x, y) straight down to the net's strap; a supply's is this half's own."""
        low, high = STRAPS[net]
        supply = net in dict(SUPPLIES)
        metal = "Metal2" if supply else self.jog_layer
        end = (low + high) / 2 if supply else self.sign * (low + high) / 2
        # as wide as the via stack's pad, 0.3 um for two columns
        width = 0.3 if columns == 2 else 0.48 * columns - 0.33
        self.stack(x, y, "Metal1", metal, columns)
        self.box(metal, x - width / 2, min(y, end), x + width / 2, max(y, end))
        if metal == "Metal2":
            self.stack(x, end, "Metal2", "Metal3", columns)
        else:
            self.stack(x, end, "Metal3", "Metal4", columns)

    def tap(self, x, y, kind="ptap1"):
        self.place(pcell(kind, w="1u", l="1u"), x, y)

    def mos(self, kind, x, y, w, l, ng, source_bar=0.62, drain_bar=0.62, stripe=0.16, **extra):
        """A kit transistor at (x, y) with its sources on a bar below, drains on a bar above and
        its gates on a poly bar with one contact at the right; stripe widens the kit's Metal1 over
        each source and drain."""
        cell = self.place(pcell(kind, w=w, l=l, ng=ng, **extra), x, y)
        finger = round(float(w[:-1]) / int(ng), 4)
        metal = cell.begin_shapes_rec(layout.layer(8, 0))
        stripes = set()
        while not metal.at_end():
            shape = metal.shape().dbbox().transformed(metal.dtrans())
            if abs(shape.height() - finger) < 1e-3:
                stripes.add((round(shape.left, 3), round(shape.right, 3)))
            metal.next()
        stripes = sorted(stripes)
        poly = cell.dbbox_per_layer(layout.layer(5, 0))
        right = stripes[-1][1] + 0.07
        widen = (stripe - 0.16) / 2
        for index, (left, stripe_right) in enumerate(stripes):
            if index % 2 == 0:
                self.box("Metal1", x + left - widen, y - 0.38 - source_bar, x + stripe_right + widen, y + finger)
            else:
                self.box("Metal1", x + left - widen, y, x + stripe_right + widen, y + finger + 0.74 + drain_bar)
        # bars at least as tall as a via stack's pad, so that no pad leaves a notch beside a finger
        source = (x + stripes[0][0] - widen, y - 0.38 - source_bar, x + stripes[-1][1] + widen, y - 0.38)
        drain = (x + stripes[1][0] - widen, y + finger + 0.74, x + stripes[-2][1] + widen, y + finger + 0.74 + drain_bar)
        self.box("Metal1", *source)
        self.box("Metal1", *drain)
        self.box("GatPoly", x + poly.left, y + finger + 0.18, x + right + 0.53, y + finger + 0.54)
        self.box("Cont", x + right + 0.30, y + finger + 0.28, x + right + 0.46, y + finger + 0.44)
        gate = (x + right + 0.25, y + finger + 0.21, x + right + 1.25, y + finger + 0.51)
        self.box("Metal1", *gate)
        return {"left": x, "right": x + right, "finger": finger, "source": source, "drain": drain, "gate": gate,
                "gate_y": y + finger + 0.36, "source_y": y - 0.38 - source_bar / 2,
                "drain_y": y + finger + 0.74 + drain_bar / 2,
                "stripes": [(x + a, x + b) for a, b in stripes]}

    def resistor(self, x, y, length):
        """rppd with its lower contact's centre at (x + 0.25, y); gives the upper contact's centre."""
        self.place(pcell("rppd", w="0.5u", l=length, b="0"), x, y + 0.28)
        return y + 0.28 + float(length[:-1]) + 0.28

    def capacitor(self, x, size):
        """cap_cmim hung from the conductor rail; its lower plate is Metal5."""
        cell = self.place(pcell("cmim", w=size, l=size), x, CAPS)
        side = float(size[:-1])
        plate = cell.dbbox_per_layer(layer("TopMetal1"))
        self.box("TopMetal1", x + plate.left, CAPS + side / 2, x + plate.right, RAIL + 0.5)
        return side

    def plate(self, x, y):
        """Lower plate down to Metal1 at (x, y)."""
        self.stack(x, y, "Metal1", "Metal5")
        self.box("Metal5", x - 0.35, y, x + 0.35, CAPS)


def bank_column(half, x, bit):
    """One bank bit: capacitor on the conductor, its switch right under it."""
    switches = {0: ("5.5u", "2"), 1: ("11u", "4"), 2: ("22u", "8"), 3: ("44u", "16")}
    sizes = {0: "3.45u", 1: "4.85u", 2: "6.85u", 3: "9.7u"}
    width, fingers = switches[bit]
    finger = float(width[:-1]) / int(fingers)
    y = CAPS - 2.0 - finger - 1.04
    half.tap(x, y - 1.2)
    device = half.mos("nmos", x + 2.0, y, width, "0.13u", fingers)
    half.box("Metal1", x + 0.08, device["source"][1], device["source"][2], device["source"][3])
    half.jog(x + 0.5, y - 0.7, "vss")
    # switch's drain under its capacitor, shortest wire
    plate_x = device["stripes"][1][0] + 0.08
    half.plate(plate_x, device["drain_y"])
    half.jog(device["right"] + 0.9, device["gate_y"], f"b{bit}")
    side = float(sizes[bit][:-1])
    half.capacitor(max(x + 0.6, plate_x + 1.0 - side), sizes[bit])
    return max(device["right"] + 1.6, plate_x + 1.0) - x


def varactor_column(half, x, group):
    """One varactor group: coupling capacitor, varactor beside its bias resistor."""
    varactors = {0: ("43u", "8"), 1: ("6.2u", "2"), 2: ("25u", "4")}
    couplings = {0: "11.3u", 1: "4.3u", 2: "8.7u"}
    bias = {0: "t0", 1: "t1", 2: "vdd"}
    width, fingers = varactors[group]
    finger = float(width[:-1]) / int(fingers)
    y = CAPS - 2.0 - finger - 1.04
    half.tap(x, y - 1.2)
    half.jog(x + 0.5, y - 0.7, "vss")
    device = half.mos("nmos", x + 3.0, y, width, "0.3u", fingers)
    # sources and drains both on vctrl
    half.box("Metal1", x + 2.05, device["source"][1], device["source"][2], device["source"][3])
    half.box("Metal1", x + 2.05, device["drain"][1], device["drain"][2], device["drain"][3])
    half.box("Metal1", x + 2.05, device["source"][1], x + 2.35, device["drain"][3])
    half.jog(x + 2.2, y - 1.6, "vctrl")
    half.box("Metal1", x + 2.05, y - 1.9, x + 2.35, y)
    gate_y = device["gate_y"]
    plate_x = device["right"] + 0.9
    half.plate(plate_x, gate_y)
    resistor_x = device["right"] + 2.0
    half.box("Metal1", device["gate"][0], gate_y - 0.15, resistor_x + 0.48, gate_y + 0.15)
    lower = gate_y - 19.0 - 0.56
    half.resistor(resistor_x, lower, "19u")
    half.jog(resistor_x + 0.25, lower, bias[group])
    side = float(couplings[group][:-1])
    half.capacitor(max(x + 0.6, plate_x + 1.0 - side), couplings[group])
    return resistor_x + 2.0 - x


def padding_column(half, x, divider):
    """Padding capacitor; the upper half also holds the bias divider."""
    half.capacitor(x + 0.6, PADDING)
    half.plate(x + 10.7, CAPS - 2.0)
    half.jog(x + 10.7, CAPS - 2.0, "vss")
    if divider:
        # vdd - t1 - t0 - vss, each resistor's lower end on its lower node
        for index, (length, lower, upper) in enumerate([("35.7u", "vss", "t0"), ("25.3u", "t0", "t1"),
                                                        ("15.1u", "t1", "vdd")]):
            rx = x + 1.0 + 3.2 * index
            bottom = DEVICES + 1.0
            upper_y = half.resistor(rx, bottom, length)
            half.jog(rx + 0.25, bottom, lower)
            half.box("Metal1", rx + 0.02, upper_y - 0.15, rx + 1.9, upper_y + 0.15)
            half.jog(rx + 1.6, upper_y, upper)
    return 12.6


def pair_column(half, centre, hold):
    """Half of the pair: its inverter drives the other conductor from this one. The two conductors
    run down the column's centre on TopMetal1, own at the left, other at the right."""
    own, other = centre - 2.0, centre + 2.0
    y = DEVICES + 2.0
    # NMOS
    nmos = half.mos("nmos", centre - 2.19, y, "12u", "0.13u", "8", source_bar=BAR, drain_bar=BAR, stripe=STRIPE)
    half.tap(nmos["left"] - 2.0, y - 1.2)
    half.box("Metal1", nmos["left"] - 1.92, nmos["source"][1], nmos["source"][2] + 2.1, nmos["source"][3])
    half.jog(nmos["source"][2] + 1.5, nmos["source_y"], "vss", SOURCE_COLUMNS)
    pair_wiring(half, nmos, own, other)
    # PMOS
    # its source bar clears the TopMetal1 stack on the nmos's gate route
    y = nmos["drain"][3] + 2.18 + BAR
    pmos = half.mos("pmos", centre - 4.25, y, "30u", "0.13u", "16", source_bar=BAR, drain_bar=BAR, stripe=STRIPE)
    half.tap(pmos["left"] - 1.8, y + 0.2, "ntap1")
    half.box("NWell", pmos["left"] - 2.3, y - 0.31, pmos["left"], y + pmos["finger"] + 0.31)
    half.box("Metal1", pmos["left"] - 1.72, pmos["source"][1], pmos["left"] - 0.88, y + 0.5)
    half.box("Metal1", pmos["left"] - 1.72, pmos["source"][1], pmos["source"][2] + 2.5, pmos["source"][3])
    half.jog(pmos["source"][2] + 1.9, pmos["source_y"], "vdd", SOURCE_COLUMNS)
    pair_wiring(half, pmos, own, other)
    top_y = pmos["drain"][3] + 2.2
    if hold:
        # hold switch from own to other; one per cell, so the upper half holds it
        y = top_y + 1.2
        switch = half.mos("nmos", centre - 4.23, y, "48u", "0.13u", "16")
        half.tap(switch["left"] - 2.6, y)
        half.jog(switch["left"] - 2.1, y + 0.5, "vss")
        half.stack(other, switch["source_y"], "Metal1", "TopMetal1")
        half.stack(own, switch["drain_y"], "Metal1", "TopMetal1")
        half.box("Metal1", switch["gate"][0], switch["gate"][1], centre + 7.5, switch["gate"][3])
        half.jog(centre + 7.2, switch["gate_y"], "hold")
        top_y = switch["drain"][3] + 1.0
    half.box("TopMetal1", own - 1.0, 0, own + 1.0, RAIL + 0.5)
    half.box("TopMetal1", other - 1.0, 0, other + 1.0, top_y)


def pair_wiring(half, device, own, other):
    """Gate to this conductor over Metal2, drain to the other one."""
    left, bottom, right, upper = device["drain"]
    half.box("Metal1", left, bottom, max(right, other + 0.35), upper)
    half.stack(other, device["drain_y"], "Metal1", "TopMetal1")
    route_y = device["drain"][3] + 0.9
    gate_x = device["right"] + 1.0
    half.stack(gate_x, device["gate_y"], "Metal1", "Metal2")
    half.box("Metal2", gate_x - 0.15, device["gate_y"], gate_x + 0.15, route_y + 0.15)
    half.box("Metal2", own, route_y - 0.15, gate_x + 0.15, route_y + 0.15)
    half.stack(own, route_y, "Metal1", "TopMetal1")


def draw():
    # columns, left to right: padding, varactors, pair at the centre, bank from its largest bit
    def left_side(half, start, divider):
        x = start
        x += padding_column(half, x, divider) + 1.6
        for group in (0, 1, 2):
            x += varactor_column(half, x, group) + 1.6
        return x

    def right_side(half, start):
        x = start
        for bit in (3, 2, 1, 0):
            x += bank_column(half, x, bit) + 1.6
        return x

    # a first pass finds the columns' widths
    probe = Half(0, False)
    left = left_side(probe, 0, True)
    right = right_side(probe, 0)
    top.clear()
    half_width = max(left, right) + 8.0
    width = 2 * half_width
    for turned in (False, True):
        half = Half(width, turned)
        left_side(half, half_width - 8.0 - left, not turned)
        pair_column(half, half_width, not turned)
        right_side(half, half_width + 8.0)

    # conductors: TopMetal1 rail under a TopMetal2 strip where the line lands
    for half in (Half(width, False), Half(width, True)):
        half.box("TopMetal1", 0, RAIL, width, RAIL + 3.0)
        half.box("TopMetal2", 0, RAIL, width, RAIL + 3.0)
        x = 1.0
        while x + 0.9 < width - 1.0:
            half.box("TopVia2", x, RAIL + 1.05, x + 0.9, RAIL + 1.95)
            x += 2.0
    for net, (low, high) in STRAPS.items():
        # the bias taps t0 and t1 are the cell's own and stop short of its neighbours
        inset = 1.0 if net in ("t0", "t1") else 0.0
        top.shapes(layer("Metal3")).insert(db.DBox(inset, low, width - inset, high))
        if net in dict(SUPPLIES):
            top.shapes(layer("Metal3")).insert(db.DBox(0, -high, width, -low))
    # each supply's two straps joined on Metal2 across the band, once in each half's frame
    for net, x in LINKS.items():
        centre = sum(STRAPS[net]) / 2
        for half in (Half(width, False), Half(width, True)):
            half.box("Metal2", x - 0.35, -centre, x + 0.35, centre)
            half.stack(x, centre, "Metal2", "Metal3")
            half.stack(x, -centre, "Metal2", "Metal3")

    # port labels
    labels = [("a", "TopMetal2", width / 2, RAIL + 1.5), ("b", "TopMetal2", width / 2, -RAIL - 1.5)]
    labels += [(net, "Metal3", 1.0, sum(STRAPS[net]) / 2) for net in
               ("vdd", "vss", "vctrl", "b0", "b1", "b2", "b3", "hold")]
    for net, metal, x, y in labels:
        top.shapes(layer(metal, 25)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    return width


if __name__ == "__main__":
    width = draw()
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.prune_cell(cell.cell_index(), -1)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"{OUTPUT}: {width:.2f} x {2 * (RAIL + 3.0):.2f} um")
