import importlib.util
import os
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("source_paths", ROOT / "layout" / "source_paths.py")
paths = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(paths)

# Half of cell_supply_max_ma at ff, the running ring's highest (1.427 mA, core bench of signoff run
# signoff/rtwo_cell.toml on 25ae392, extracted cell).
INVERTER_MA = 0.713
# Current per width at most two thirds of the kit's limit. The nmos's inner source stripes bind (0.56
# mA/um on Metal1); the bars and jogs hold twice.
MARGIN = 1.5
WIDTH = 10.0                    # the small drawings' cell
TOY = {"nmos": (2, 1.0)}        # their device: two fingers of 1 um


def region(*boxes):
    return db.Region([db.Box(*[round(v * 1000) for v in box]) for box in boxes])


def layout_with(shapes, name):
    """A one-cell GDS of (layer, box in um) shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("toy")
    for layer, box in shapes:
        cell.shapes(layout.layer(paths.LAYERS[layer], 0)).insert(db.DBox(*box))
    layout.write(str(name))
    return name


def half(turned, jog_width=0.4, strap=(0.5, 1.5)):
    """A two-finger nmos at y 5 to 6 whose sources reach a Metal3 strap below on a Metal2 jog;
    the turned one is the same turned 180 degrees about (WIDTH / 2, 0)."""
    shapes = [("Activ", (0, 5, 1.32, 6)), ("GatPoly", (0.34, 4.82, 0.47, 6.18)), ("GatPoly", (0.85, 4.82, 0.98, 6.18))]
    for centre in (0.17, 0.66, 1.15):
        shapes.append(("Metal1", (centre - 0.08, 5, centre + 0.08, 6)))
        for y in (5.22, 5.62):
            shapes.append(("Cont", (centre - 0.08, y, centre + 0.08, y + 0.16)))
    # source bar below, drain's own bar above
    shapes += [("Metal1", (0.09, 4.62, 0.25, 5)), ("Metal1", (1.07, 4.62, 1.23, 5)), ("Metal1", (0.09, 4.0, 3.0, 4.62))]
    shapes += [("Metal1", (0.58, 6.0, 0.74, 6.6)), ("Metal1", (0.58, 6.4, 1.5, 6.7))]
    x = 2.6
    for dx in (-0.2, 0.1):
        for dy in (-0.2, 0.1):
            shapes.append(("Via1", (x + dx, 4.3 + dy, x + dx + 0.19, 4.3 + dy + 0.19)))
    centre = sum(strap) / 2
    shapes.append(("Metal2", (x - jog_width / 2, centre - 0.35, x + jog_width / 2, 4.62)))
    shapes.append(("Metal2", (x - 0.35, 4.0, x + 0.35, 4.62)))
    shapes.append(("Metal2", (x - 0.35, centre - 0.35, x + 0.35, centre + 0.35)))
    for dx in (-0.2, 0.1):
        for dy in (-0.2, 0.1):
            shapes.append(("Via2", (x + dx, centre + dy, x + dx + 0.19, centre + dy + 0.19)))
    shapes.append(("Metal3", (0, strap[0], WIDTH, strap[1])))
    if turned:
        shapes = [(layer, (WIDTH - right, -top, WIDTH - left, -bottom)) for layer, (left, bottom, right, top) in shapes]
    return shapes


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The drawn cell from layout/rtwo_cell.py, in a folder of its own."""
    folder = tmp_path_factory.mktemp("layout")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rtwo_cell.py")], cwd=folder,
                            capture_output=True, text=True, env=dict(os.environ))
    assert result.returncode == 0, result.stderr
    return folder / "build" / "layout" / "rtwo_cell.gds"


# SPREADING RESISTANCE

def test_bar_squares():
    # 10 x 0.5 um bar, terminals over its end squares: 18 squares between them, a third of the fed
    # square for its even feed
    squares, worst = paths.spreading(region((0, 0, 10, 0.5)), region((0, 0, 0.5, 0.5)), region((9.5, 0, 10, 0.5)))
    assert squares == pytest.approx(18 + 1 / 3, rel=0.01)
    assert worst == pytest.approx(2.0, rel=0.02)


def test_bar_squares_other_way():
    squares, _ = paths.spreading(region((0, 0, 0.5, 5)), region((0, 4.5, 0.5, 5)), region((0, 0, 0.5, 0.5)))
    assert squares == pytest.approx(8 + 1 / 3, rel=0.01)


def test_neck_sets_worst_width():
    bar = region((0, 0, 4, 0.5), (4, 0.1, 5, 0.4), (5, 0, 9, 0.5))
    squares, worst = paths.spreading(bar, region((0, 0, 0.5, 0.5)), region((8.5, 0, 9, 0.5)))
    assert worst == pytest.approx(1 / 0.3, rel=0.02)
    assert squares > 7 + 1 / 0.3 + 7


def test_cuts_share_the_feed():
    # two feeding cuts at the far end and one halfway: the halfway one's current crosses half the bar
    bar = region((0, 0, 10, 0.5))
    one, _ = paths.spreading(bar, region((0, 0, 0.5, 0.5)), region((9.5, 0, 10, 0.5)))
    two, _ = paths.spreading(bar, region((0, 0, 0.5, 0.5), (4.75, 0, 5.25, 0.5)), region((9.5, 0, 10, 0.5)))
    assert two < one * 0.8
    assert two > one * 0.5


def test_stacked_cuts_add_nothing():
    assert paths.spreading(region((0, 0, 1, 1)), region((0.2, 0.2, 0.4, 0.4)), region((0.2, 0.2, 0.4, 0.4))) == (0.0, None)


def test_spreading_needs_both_terminals():
    with pytest.raises(ValueError, match="no cell"):
        paths.spreading(region((0, 0, 10, 0.5)), region((20, 0, 21, 0.5)), region((9.5, 0, 10, 0.5)))


def test_spreading_needs_a_path():
    with pytest.raises(ValueError, match="no path"):
        paths.spreading(region((0, 0, 4, 0.5), (6, 0, 10, 0.5)), region((0, 0, 0.5, 0.5)), region((9.5, 0, 10, 0.5)))


# SOURCE PATHS ON SMALL DRAWINGS

def test_toy_halves_equal(tmp_path):
    gds = layout_with(half(False) + half(True), tmp_path / "equal.gds")
    found = paths.source_paths(gds, TOY)
    upper, lower = found[("nmos", "upper")], found[("nmos", "lower")]
    assert paths.mismatch(found) < 1e-3
    assert upper.strap_y == pytest.approx(1.0) and lower.strap_y == pytest.approx(-1.0)
    # jog 0.4 um wide for 2.65 um between its two pads, 6.6 squares; 8.3 with the pads as jog
    layers = upper.by_layer()
    assert 0.088 * 6.6 < layers["Metal2"] < 0.088 * 8.3
    assert layers["Via1"] == pytest.approx(9 / 4) and layers["Via2"] == pytest.approx(9 / 4)
    assert layers["Cont"] == pytest.approx(17 / 4)
    assert upper.density(1.0)["Metal2"] == pytest.approx(2.5, rel=0.05)


@pytest.mark.parametrize("upper, lower", [(0.4, 0.2), (0.2, 0.4)])
def test_toy_narrow_jog_caught(tmp_path, upper, lower):
    shapes = [(layer, box) for layer, box in half(False, jog_width=upper)] + half(True, jog_width=lower)
    found = paths.source_paths(layout_with(shapes, tmp_path / "narrow.gds"), TOY)
    assert paths.mismatch(found) > 0.05
    narrow = "upper" if upper < lower else "lower"
    wide = "lower" if narrow == "upper" else "upper"
    assert found[("nmos", narrow)].ohms > found[("nmos", wide)].ohms


def test_toy_far_strap_caught(tmp_path):
    # the lower half crosses the middle to a strap 4 um further away, as the old band's far supply
    found = paths.source_paths(layout_with(half(False) + half(True, strap=(-3.5, -2.5)), tmp_path / "far.gds"), TOY)
    assert paths.mismatch(found) > 0.05
    assert found[("nmos", "lower")].strap_y == pytest.approx(3.0)


def test_toy_missing_half(tmp_path):
    with pytest.raises(ValueError, match="1 nmos"):
        paths.source_paths(layout_with(half(False), tmp_path / "one.gds"), TOY)


def test_toy_source_off_strap(tmp_path):
    shapes = [(layer, box) for layer, box in half(False) if layer != "Via2"] + half(True)
    with pytest.raises(ValueError, match="reach a supply strap"):
        paths.source_paths(layout_with(shapes, tmp_path / "open.gds"), TOY)


def test_missing_gds(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        paths.source_paths(tmp_path / "absent.gds", TOY)


def test_garbled_gds(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(ValueError):
        paths.source_paths(garbled, TOY)


# THE DRAWN CELL

def test_drawn_halves_equal(drawn):
    found = paths.source_paths(drawn)
    assert set(found) == {("nmos", "upper"), ("nmos", "lower"), ("pmos", "upper"), ("pmos", "lower")}
    assert paths.mismatch(found) < 0.02
    for kind in ("nmos", "pmos"):
        upper, lower = found[(kind, "upper")], found[(kind, "lower")]
        # each half on its own strap, as far from the middle
        assert upper.strap_y > 0 > lower.strap_y
        assert upper.strap_y == pytest.approx(-lower.strap_y, abs=0.01)
        assert upper.by_layer().keys() == lower.by_layer().keys()


def test_drawn_current_density(drawn):
    for path in paths.source_paths(drawn).values():
        for layer, value in path.density(INVERTER_MA).items():
            limit = paths.CURRENT_LIMIT.get(layer, paths.CUT_LIMIT.get(layer))
            if limit is not None:
                assert value * MARGIN <= limit, f"{path.device}: {layer} {value:.2f} against {limit}"
