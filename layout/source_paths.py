import sys

import klayout.db as db
import numpy as np
import scipy.ndimage as ndimage
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg

GDS = "build/layout/rtwo_cell.gds"
LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30,
          "Via3": 49, "Metal4": 50, "NWell": 31}
# kit's typical values (libs.tech/parasitics/itf/sg13g2_typ.itf, as Magic's extraction)
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088}    # ohm a square
CUT = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0}                    # ohm a cut
# kit's LEF (sg13g2_tech.lef, DCCURRENTDENSITY AVERAGE): mA per um of width, mA a cut
CURRENT_LIMIT = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0}
CUT_LIMIT = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
CUTS = ["Via1", "Via2", "Via3"]                 # CUTS[k] joins METALS[k] and METALS[k + 1]
# the pair: (fingers, finger width in um) of the kit's nmos and pmos in the inverters
PAIR = {"nmos": (8, 1.5), "pmos": (16, 1.875)}
PITCH = 0.02                    # um; the cell's width and the halves' turn keep this grid
STRAP_SPAN = 0.9                # a supply strap runs across this share of the cell at least


class Path:
    """One inverter's source path from its source contacts to the strap it lands on."""

    def __init__(self, device, steps, strap_y):
        self.device = device
        self.steps = steps          # (layer, ohm, cuts or None, worst mA/um at 1 mA or None)
        self.strap_y = strap_y

    @property
    def ohms(self):
        return sum(step[1] for step in self.steps)

    def by_layer(self):
        totals = {}
        for layer, ohms, _, _ in self.steps:
            totals[layer] = totals.get(layer, 0.0) + ohms
        return totals

    def density(self, current_ma):
        """Worst current per um of width on each metal, and per cut on each via, at current_ma."""
        worst = {}
        for layer, _, cuts, per_ma in self.steps:
            value = current_ma / cuts if cuts else (current_ma * per_ma if per_ma is not None else None)
            if value is not None:
                worst[layer] = max(worst.get(layer, 0.0), value)
        return worst


def regions(layout):
    top = layout.top_cell()
    found = {}
    for name, number in LAYERS.items():
        index = layout.find_layer(number, 0)
        found[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return found


def span(low, high, origin, step):
    """Raster cells whose centre lies in [low, high]; a centre on an edge counts on both sides, so a
    shape and its turned copy give turned rasters."""
    return int(np.ceil((low - origin) / step - 0.5)), int(np.floor((high - origin) / step - 0.5)) + 1


def raster(region, x0, y0, step, shape):
    mask = np.zeros(shape, bool)
    for part in region.decompose_trapezoids_to_region().each():
        piece = part.bbox()
        if part.area() != piece.area():
            raise ValueError(f"not a rectilinear shape at {piece}")
        i0, i1 = span(piece.left, piece.right, x0, step)
        j0, j1 = span(piece.bottom, piece.top, y0, step)
        mask[max(j0, 0):max(j1, 0), max(i0, 0):max(i1, 0)] = True
    return mask


def spreading(conductor, entry, leave, pitch=PITCH, shares=None):
    """Squares of sheet from the entry cuts, each feeding its share of the current (equal shares unless
    given), to the leaving cuts at one potential; and the worst current per um across any cross-section
    of the conductor, outside the cuts, at 1 A. Cuts stacked over each other add no squares."""
    if not (entry & leave).is_empty():
        return 0.0, None
    box = conductor.bbox()
    step = round(pitch * 1000)
    x0, y0 = (box.left // step) * step - step, (box.bottom // step) * step - step
    shape = (-(-(box.top - y0) // step) + 1, -(-(box.right - x0) // step) + 1)
    mask = raster(conductor, x0, y0, step, shape)
    low = raster(leave & conductor, x0, y0, step, shape) & mask
    feeds = [raster(db.Region(cut) & conductor, x0, y0, step, shape) & mask for cut in entry.each()]
    if not feeds or not low.any() or not all(feed.any() for feed in feeds):
        raise ValueError("a cut has no cell on its conductor")
    # only the parts that reach the leaving cuts carry current
    parts, _ = ndimage.label(mask)
    reached = np.isin(parts, np.unique(parts[low]))
    if any((feed & ~reached).any() for feed in feeds):
        raise ValueError("no path between the cuts")
    mask = mask & reached
    free = mask & ~low
    index = -np.ones(shape, int)
    count = np.count_nonzero(free)
    index[free] = np.arange(count)
    shares = np.ones(len(feeds)) if shares is None else np.asarray(shares, float)
    if len(shares) != len(feeds) or np.any(shares <= 0):
        raise ValueError("one positive share a cut")
    fed = np.zeros(shape)
    for feed, share in zip(feeds, shares / shares.sum()):
        fed[feed] += share / np.count_nonzero(feed)
    rows, columns = [], []
    diagonal = np.zeros(count)
    for a, b in (((slice(None), slice(0, -1)), (slice(None), slice(1, None))),
                 ((slice(0, -1), slice(None)), (slice(1, None), slice(None)))):
        joined = mask[a] & mask[b]
        for first, second in ((a, b), (b, a)):
            here = joined & free[first]
            np.add.at(diagonal, index[first][here], 1.0)
            there = index[second][here]
            inner = there >= 0
            rows.append(index[first][here][inner])
            columns.append(there[inner])
    rows, columns = np.concatenate(rows), np.concatenate(columns)
    matrix = sparse.csc_matrix((np.concatenate([-np.ones(len(rows)), diagonal]),
                                (np.concatenate([rows, np.arange(count)]), np.concatenate([columns, np.arange(count)]))),
                               shape=(count, count))
    potential = np.zeros(shape)
    potential[free] = linalg.spsolve(matrix, fed[free])
    if not np.all(np.isfinite(potential)):
        raise ValueError("no path between the cuts")
    # at 1 A the power is the squares
    squares = float(np.sum(fed * potential))
    inside = free & (fed == 0)
    worst = 0.0
    for flux, conducting in ((potential[:, :-1] - potential[:, 1:], inside[:, :-1] & inside[:, 1:]),
                             ((potential[:-1, :] - potential[1:, :]).T, (inside[:-1, :] & inside[1:, :]).T)):
        for line_flux, line in zip(flux.T, conducting.T):
            edges = np.flatnonzero(np.diff(np.concatenate([[0], line.astype(int), [0]])))
            for first, last in zip(edges[::2], edges[1::2]):
                worst = max(worst, abs(line_flux[first:last].sum()) / ((last - first) * step / 1000))
    return squares, worst


def pieces(region):
    return [db.Region(polygon) for polygon in region.each()]


def devices(found, kind, fingers, width):
    """Activ shapes of the kit's kind (pmos in NWell) with that many gates of that width."""
    gates = found["GatPoly"] & found["Activ"]
    picked = []
    for active in pieces(found["Activ"]):
        in_well = not (active & found["NWell"]).is_empty()
        if in_well != (kind == "pmos"):
            continue
        own = pieces(gates & active)
        if len(own) != fingers:
            continue
        if all(abs(min(g.bbox().width(), g.bbox().height()) - 130) < 5 and
               abs(max(g.bbox().width(), g.bbox().height()) - round(width * 1000)) < 5 for g in own):
            picked.append((active, gates & active))
    return picked


def touching(region, candidates):
    return [k for k, candidate in enumerate(candidates) if not (candidate & region).is_empty()]


def trace(found, metals, straps, start, cuts_in):
    """Layers and terminals from Metal1 piece number start up to the first strap, one step at a time."""
    steps = []
    level, current, entry = 0, metals[0][start], cuts_in
    visited = {(0, start)}
    while True:
        onward = []
        for up, cut_level in ((1, level), (-1, level - 1)):
            if not 0 <= cut_level < len(CUTS):
                continue
            cut_pieces = found[CUTS[cut_level]] & current
            if cut_pieces.is_empty():
                continue
            for k in touching(cut_pieces, metals[level + up]):
                if (level + up, k) in visited:
                    continue
                cuts = cut_pieces & metals[level + up][k]
                onward.append((level + up, k, CUTS[cut_level], cuts))
        if len(onward) != 1:
            raise ValueError(f"{METALS[level]} at {current.bbox()} has {len(onward)} onward connections, not one")
        next_level, k, cut_name, cuts = onward[0]
        steps.append((METALS[level], current, entry, cuts))
        steps.append((cut_name, None, cuts, None))
        visited.add((next_level, k))
        level, current, entry = next_level, metals[next_level][k], cuts
        if level == 2 and k in straps:
            return steps, current


def source_path(found, metals, straps, name, active, gates):
    diffusion = active - gates
    contacts = found["Cont"] & diffusion
    nets = touching(contacts, metals[0])
    if len(nets) != 2:
        raise ValueError(f"{name}: diffusion on {len(nets)} Metal1 pieces, not a source and a drain")
    paths = []
    for k in nets:
        try:
            paths.append((k, *trace(found, metals, straps, k, contacts & metals[0][k])))
        except ValueError:
            continue
    if len(paths) != 1:
        raise ValueError(f"{name}: {len(paths)} of its diffusion nets reach a supply strap, not one")
    _, steps, strap = paths[0]
    source_contacts = steps[0][2].count()
    # an inner source serves two fingers, an outer one; its contacts share its current
    shares = []
    for contact in steps[0][2].each():
        piece = [part for part in pieces(diffusion) if not (part & db.Region(contact)).is_empty()][0]
        shares.append(len(pieces(gates & piece.sized(10))) / (contacts & piece).count())
    out = [("Cont", CUT["Cont"] / source_contacts, source_contacts, None)]
    for layer, conductor, entry, leave in steps:
        if conductor is None:
            count = entry.count()
            out.append((layer, CUT[layer] / count, count, None))
        else:
            squares, worst = spreading(conductor, entry, leave, shares=shares if layer == "Metal1" else None)
            out.append((layer, SHEET[layer] * squares, None, worst))
    return out, strap.bbox().center().y / 1000


def source_paths(gds=GDS, pair=PAIR):
    """Each pair device's source path, by (kind, half) with the upper half above the cell's middle."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds}: cannot read ({error})") from None
    if layout.top_cell() is None:
        raise ValueError(f"{gds}: no cell")
    found = regions(layout)
    cell = layout.top_cell().dbbox()
    metals = [pieces(found[name]) for name in METALS]
    straps = {k for k, strap in enumerate(metals[2]) if strap.bbox().width() >= STRAP_SPAN * cell.width() * 1000}
    if not straps:
        raise ValueError(f"{gds}: no Metal3 strap across the cell")
    middle = cell.center().y
    paths = {}
    for kind, (fingers, width) in pair.items():
        picked = devices(found, kind, fingers, width)
        if len(picked) != 2:
            raise ValueError(f"{gds}: {len(picked)} {kind} of {fingers} fingers of {width} um, not two")
        for active, gates in picked:
            half = "upper" if active.bbox().center().y / 1000 > middle else "lower"
            if (kind, half) in paths:
                raise ValueError(f"{gds}: both {kind} in the {half} half")
            steps, strap_y = source_path(found, metals, straps, f"{kind} {half}", active, gates)
            paths[(kind, half)] = Path(f"{kind} {half}", steps, strap_y - middle)
    return paths


def mismatch(paths):
    """Largest relative difference of the two halves' source resistance, over the kinds."""
    kinds = sorted({kind for kind, _ in paths})
    worst = 0.0
    for kind in kinds:
        upper, lower = paths[(kind, "upper")].ohms, paths[(kind, "lower")].ohms
        worst = max(worst, abs(upper - lower) / min(upper, lower))
    return worst


if __name__ == "__main__":
    try:
        found = source_paths(sys.argv[1] if len(sys.argv) > 1 else GDS)
    except ValueError as error:
        sys.exit(f"source_paths: {error}")
    current = float(sys.argv[2]) if len(sys.argv) > 2 else 1.0
    for (kind, half), path in sorted(found.items()):
        layers = ", ".join(f"{layer} {ohms:.2f}" for layer, ohms in path.by_layer().items())
        density = ", ".join(f"{layer} {value:.2f}" for layer, value in path.density(current).items())
        print(f"{kind} {half}: {path.ohms:.2f} ohm ({layers}); strap at {path.strap_y:+.2f} um; "
              f"at {current:g} mA: {density}")
    print(f"mismatch = {100 * mismatch(found):.2f} %")
