import json
import math

import pytest

from eisrot.plant import (Controls, PhaseDetector, Plant, band_curves, check_table, filter_step,
                          interpolate, load_table, read_osc_table)

VDD = 1.2
PERIOD = 8e-9


def flat_table(frequency_hz=4.0e9, gain_hz_per_v=0.0, starts=(("cw",),)):
    points = [0.2 + 0.1 * k for k in range(9)]
    return {
        "run": "test", "corner": "tt", "vdd": VDD, "f_ref_hz": 125e6, "ratio": 32,
        "vctrl_v": points,
        "band_hz": [[frequency_hz + gain_hz_per_v * (v - VDD / 2) - 40e6 * (band - 7) for v in points]
                    for band in range(16)],
        "force_fraction": [0.375, 0.5, 0.625], "icp_unit_a": 83e-6, "r_ohm": 1500.0,
        "c1_f": 200e-12, "c2_f": 6e-12, "pfd_delay_s": 0.0, "divider_delay_s": 1.0e-9,
        "release_to_fb_s": 9.3e-9, "starts": [list(state) for state in starts],
    }


def running(**changes):
    values = dict(ring_hold=0, band=7, trim=16, force=2)
    values.update(changes)
    return Controls(**values)


def kicked_plant(table, **options):
    plant = Plant(table, **options)
    plant.cycle(running(kick=1, det_en=1))
    plant.cycle(running(det_en=1))
    return plant


# TABLE

def test_table_case_files_load(cases):
    for corner in ("tt", "ss", "ff"):
        table = load_table(cases / f"plant_{corner}.json")
        assert table["corner"] == corner
        assert "osc" in table["run"]


def test_missing_key_raises():
    table = flat_table()
    del table["c2_f"]
    with pytest.raises(ValueError, match="c2_f"):
        check_table(table)


@pytest.mark.parametrize("edit", [
    lambda t: t["band_hz"].pop(),
    lambda t: t["band_hz"][3].pop(),
    lambda t: t["vctrl_v"].reverse(),
    lambda t: t.__setitem__("vctrl_v", [0.5 + 0.01 * k for k in range(9)]),
    lambda t: t["starts"].append(["sideways"]),
    lambda t: t["starts"].append([]),
    lambda t: t.__setitem__("corner", "nokit"),
    lambda t: t.__setitem__("r_ohm", -1.0),
    lambda t: t["band_hz"][0].__setitem__(0, float("nan")),
])
def test_garbled_table_raises(edit):
    table = flat_table()
    edit(table)
    with pytest.raises(ValueError):
        check_table(table)


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text('{"run": "test", "corner": ')
    with pytest.raises(json.JSONDecodeError):
        load_table(path)


def test_interpolate_is_linear_and_flat_beyond_the_ends():
    points, values = [0.3, 0.6, 0.9], [3.9e9, 4.0e9, 4.2e9]
    assert interpolate(points, values, 0.45) == pytest.approx(3.95e9)
    assert interpolate(points, values, 0.75) == pytest.approx(4.1e9)
    assert interpolate(points, values, 0.1) == 3.9e9
    assert interpolate(points, values, 1.1) == 4.2e9


# FILTER

def test_filter_conserves_charge_and_settles_across_r():
    r, c1, c2, current, duration = 1500.0, 200e-12, 6e-12, 2.0e-3, 1e-6
    vctrl, vc1 = filter_step(0.6, 0.6, current, duration, r, c1, c2)
    assert c1 * vc1 + c2 * vctrl == pytest.approx((c1 + c2) * 0.6 + current * duration)
    assert vctrl - vc1 == pytest.approx(current * r * c1 / (c1 + c2), rel=1e-6)


def test_filter_relaxes_with_the_series_time_constant():
    r, c1, c2 = 1500.0, 200e-12, 6e-12
    tau = r * c1 * c2 / (c1 + c2)
    vctrl, vc1 = filter_step(0.7, 0.5, 0.0, tau, r, c1, c2)
    assert vctrl - vc1 == pytest.approx(0.2 / math.e)
    # the charge on C2 alone moves vctrl by Q / C2 at first
    vctrl, _ = filter_step(0.6, 0.6, 1e-3, 1e-12, r, c1, c2)
    assert vctrl - 0.6 == pytest.approx(1e-15 / c2, rel=1e-3)


# PHASE DETECTOR

def test_detector_up_then_dn_widths():
    detector = PhaseDetector()
    assert detector.ref_edge(0.0) is None
    assert detector.state == 1
    assert detector.fb_edge(0.7e-9) == pytest.approx(0.7e-9)
    assert detector.fb_edge(8.0e-9) is None
    assert detector.state == -1
    assert detector.ref_edge(8.3e-9) == pytest.approx(0.3e-9)
    assert detector.state == 0


# RING AND DIVIDER

def count_window(plant, cycles):
    plant.cycle(running(div_clr=1))
    for _ in range(cycles):
        plant.cycle(running(div_run=1))
    for _ in range(3):
        plant.cycle(running())
    return plant


@pytest.mark.parametrize("frequency, expected", [(4.0e9, 1024), (3.9e9, 998), (4.1e9, 1049)])
def test_count_over_32_cycles(frequency, expected):
    plant = count_window(kicked_plant(flat_table(frequency)), 32)
    # the clear presets the divider to 5
    assert int(plant.count) == expected + 5
    assert plant.cycle(running()).q == (expected + 5) % 32


def test_fb_edges_follow_the_count():
    plant = kicked_plant(flat_table(3.9e9))
    plant.cycle(running(div_clr=1))
    edges = []
    for _ in range(32):
        edges += plant.cycle(running(div_run=1)).fb_edges
    falls = [time for time, level in edges if level == 0]
    rises = [time for time, level in edges if level == 1]
    # 998 counted cycles from the preset of 5: falls at 16, 48, ... 976; rises at 32, ... 992
    assert len(falls) == 31 and len(rises) == 31


def test_first_fb_edge_after_release():
    plant = kicked_plant(flat_table(4.0e9))
    plant.cycle(running(div_clr=1))
    release = plant.time
    edges = plant.cycle(running(div_run=1, pfd_en=1, force=0)).fb_edges
    edges += plant.cycle(running(div_run=1, pfd_en=1, force=0)).fb_edges
    first_rise = min(time for time, level in edges if level == 1)
    assert first_rise - release == pytest.approx(9.3e-9, abs=5e-12)
    assert plant.first_fb_after_close == pytest.approx(first_rise)


def test_hold_stops_the_ring_and_outcomes_follow_the_kicks():
    plant = Plant(flat_table(starts=[["ccw", "mode3", "none", "cw"]]))
    readings = []
    for _ in range(4):
        plant.cycle(running(ring_hold=1, det_en=1))
        assert plant.frequency(7, 0.6) == 0.0
        plant.cycle(running(kick=1, det_en=1))
        readings.append((plant.cycle(running(det_en=1)).cw, plant.frequency(7, 0.6)))
    assert readings == [(0, 4.0e9), (1, 12.0e9), (0, 0.0), (1, 4.0e9)]
    assert plant.kicks == 4


def test_slip_and_jump_move_the_count():
    plant = kicked_plant(flat_table(4.0e9))
    plant.count = 100.0
    plant.slip()
    assert plant.count == 68.0
    plant.jump(3e-9, 7)
    assert plant.count == pytest.approx(80.0)


# FORCE, PUMP AND WIN

def test_force_levels():
    plant = kicked_plant(flat_table())
    for code, fraction in ((1, 0.375), (3, 0.625), (2, 0.5)):
        for _ in range(20):
            plant.cycle(running(force=code))
        assert plant.vctrl == pytest.approx(fraction * VDD, abs=1e-4)
        assert plant.vc1 == pytest.approx(fraction * VDD, abs=1e-4)


def closed_on(offset_s, cycles=3, trim=16):
    """Loop closed on fb edges placed at a fixed offset after ref."""
    plant = kicked_plant(flat_table())
    plant.override_fb(lambda index: offset_s)
    outputs = [plant.cycle(running(pfd_en=1, div_run=1, force=0, trim=trim)) for _ in range(cycles)]
    return plant, outputs


def shared(plant):
    return (plant.c1_f * plant.vc1 + plant.c2_f * plant.vctrl) / (plant.c1_f + plant.c2_f)


def test_pump_sign_and_size():
    # two pulses of 0.2 ns each way: a lagging fb is compared from the second edge on,
    # a leading one from the first
    lagging, _ = closed_on(+0.2e-9, cycles=3)
    leading, _ = closed_on(-0.2e-9, cycles=2)
    start = 0.5 * VDD
    step = 2 * 0.2e-9 * 32 * 83e-6 / 206e-12
    assert shared(lagging) - start == pytest.approx(step, rel=0.02)
    assert start - shared(leading) == pytest.approx(step, rel=0.02)
    bigger, _ = closed_on(+0.2e-9, cycles=3, trim=31)
    assert shared(bigger) - start == pytest.approx(step * 47 / 32, rel=0.02)


def test_pump_saturates_below_the_rail():
    plant, outputs = closed_on(+3e-9, cycles=60)
    assert max(output.vctrl_high for output in outputs) == pytest.approx(VDD - 0.15)
    assert 0.9 < plant.vc1 < VDD - 0.15
    plant, outputs = closed_on(-3e-9, cycles=60)
    assert min(output.vctrl_low for output in outputs) == pytest.approx(0.15)
    assert 0.15 < plant.vc1 < 0.3


@pytest.mark.parametrize("offset, win", [(0.3e-9, 0), (-0.3e-9, 0), (0.7e-9, 1), (-0.7e-9, 1)])
def test_win_over_half_a_nanosecond(offset, win):
    _, outputs = closed_on(offset)
    assert outputs[-1].win == win


# OSCILLATOR BENCH TABLE

OSC_TABLE = """code f_low_ghz f_high_ghz fine_mhz
{bands}
vctrl_v f_ghz local_gain_mhz_per_v
0.300 3.95000 200.0
0.600 4.01000 200.0
0.900 4.07000 nan
"""


def test_osc_table_gives_every_band_its_own_ends(tmp_path):
    rows = "\n".join(f"{k} {4.3 - 0.04 * k:.5f} {4.42 - 0.04 * k:.5f} 120.00" for k in range(16))
    path = tmp_path / "osc_table.txt"
    path.write_text(OSC_TABLE.format(bands=rows))
    ends, curve = read_osc_table(path)
    points, bands = band_curves(ends, curve)
    assert points == [0.3, 0.6, 0.9]
    assert bands[3][0] == pytest.approx(4.18e9)
    assert bands[3][2] == pytest.approx(4.30e9)
    assert bands[3][1] == pytest.approx(4.24e9)
    assert bands[0][0] > bands[15][0]


def test_osc_table_garbled_raises(tmp_path):
    path = tmp_path / "osc_table.txt"
    rows = "\n".join(f"{k} 4.0 4.1 100.0" for k in range(15))
    path.write_text(OSC_TABLE.format(bands=rows))
    with pytest.raises(ValueError, match="lacks"):
        read_osc_table(path)
    path.write_text(OSC_TABLE.format(bands=rows + "\n15 4.0 x"))
    with pytest.raises(ValueError):
        read_osc_table(path)


def test_slip_delays_fb_by_one_period():
    def rises_after(slip):
        plant = kicked_plant(flat_table(4.0e9))
        plant.cycle(running(div_clr=1))
        for _ in range(3):
            plant.cycle(running(div_run=1))
        if slip:
            plant.slip()
        edges = []
        for _ in range(4):
            edges += plant.cycle(running(div_run=1)).fb_edges
        return [time for time, level in edges if level == 1]

    steady, slipped = rises_after(False), rises_after(True)
    assert len(steady) == 4 and len(slipped) == 3
    assert slipped[0] == pytest.approx(steady[1])


# LOGIC TRIM

def test_logic_trim_rounds_like_the_logic():
    from eisrot.plant import GAIN_PRODUCT, logic_trim
    assert logic_trim(66) == (8, 24)                  # 1584 / 66 = 24 units exactly
    assert logic_trim(64) == (9, 25)                  # 24.75 rounds up
    assert logic_trim(70) == (7, 23)                  # 22.6 rounds up
    assert logic_trim(99) == (0, 16)                  # 16.0 units, the first code
    assert logic_trim(34) == (31, 47)                 # 46.6 units, the last code


@pytest.mark.parametrize("difference", [0, -3, 103, 33])  # 15.4 and 48 units
def test_logic_trim_fails_outside_the_range(difference):
    from eisrot.plant import logic_trim
    with pytest.raises(ValueError, match="calibration fails"):
        logic_trim(difference)


def test_logic_trim_matches_the_rtl():
    import re
    from pathlib import Path
    from eisrot.plant import GAIN_PRODUCT
    source = (Path(__file__).resolve().parent.parent / "rtl" / "eisrot_sequencer.sv").read_text()
    found = re.search(r"GAIN_PRODUCT\s*=\s*15'd(\d+)", source)
    assert found and int(found.group(1)) == GAIN_PRODUCT


# TAP ACTIVITY

def start_readings(plant, band=7):
    """cw and taps_ok read after each of four holds and kicks."""
    readings = []
    for _ in range(4):
        plant.cycle(running(ring_hold=1, det_en=1, band=band))
        plant.cycle(running(kick=1, det_en=1, band=band))
        output = plant.cycle(running(det_en=1, band=band))
        readings.append((output.cw, output.taps_ok))
    return readings


def test_taps_ok_follows_the_outcomes():
    plant = Plant(flat_table(starts=[["dead", "ccw", "none", "cw"]]))
    # a ring with dead taps reads the intended sense, so only taps_ok tells it apart
    assert start_readings(plant) == [(1, 0), (0, 1), (0, 0), (1, 1)]
    assert plant.kick_bands == [7, 7, 7, 7]


def test_dead_ring_runs_at_its_band():
    plant = kicked_plant(flat_table(starts=[["dead"]]))
    assert plant.frequency(7, 0.6) == 4.0e9
    assert plant.frequency(8, 0.6) == pytest.approx(3.96e9)


def test_taps_ok_defaults_to_live_taps():
    table = flat_table()
    assert "dead_bands" not in table
    plant = kicked_plant(table)
    for band in range(16):
        assert plant.cycle(running(det_en=1, band=band)).taps_ok == 1


def test_band_step_into_a_dead_band_breaks_the_ring_until_held():
    table = flat_table()
    table["dead_bands"] = [12, 3]
    plant = kicked_plant(table)
    assert plant.cycle(running(det_en=1, band=11)).taps_ok == 1
    assert plant.cycle(running(det_en=1, band=12)).taps_ok == 0
    # stepped back, the ring keeps its dead taps
    output = plant.cycle(running(det_en=1, band=8))
    assert (output.cw, output.taps_ok) == (1, 0)
    assert plant.mode == "dead"
    plant.cycle(running(ring_hold=1, det_en=1, band=8))
    plant.cycle(running(kick=1, det_en=1, band=8))
    assert plant.cycle(running(det_en=1, band=8)).taps_ok == 1


def test_detector_holds_taps_ok_while_disabled():
    plant = kicked_plant(flat_table(starts=[["cw"]]))
    plant.cycle(running(ring_hold=1))
    assert plant.cycle(running(ring_hold=1)).taps_ok == 1
    assert plant.cycle(running(ring_hold=1, det_en=1)).taps_ok == 0


def test_long_kick_under_the_detector_reads_as_a_dead_tap():
    plant = Plant(flat_table(starts=[["cw"]]))
    plant.cycle(running(ring_hold=1))
    plant.cycle(running(kick=1, kick_long=1, det_en=1))
    assert plant.cycle(running(det_en=1)).taps_ok == 0
    assert plant.cycle(running(det_en=1)).cw == 1
    # the fault clears with the detector, and a window opened after the kick reads the live taps
    plant.cycle(running())
    assert plant.cycle(running(det_en=1)).taps_ok == 1


def test_long_kick_before_the_detector_reads_live_taps():
    plant = Plant(flat_table(starts=[["cw"]]))
    plant.cycle(running(ring_hold=1))
    plant.cycle(running(kick=1, kick_long=1))
    assert plant.cycle(running(det_en=1)).taps_ok == 1
    # the short kick under the detector reads live taps too
    plant.cycle(running(ring_hold=1))
    plant.cycle(running(kick=1, det_en=1))
    assert plant.cycle(running(det_en=1)).taps_ok == 1


@pytest.mark.parametrize("bands", [[16], [-1], ["7"], [True], 7, [7.0]])
def test_garbled_dead_bands_raise(bands):
    table = flat_table()
    table["dead_bands"] = bands
    with pytest.raises(ValueError, match="dead_bands"):
        check_table(table)


def test_dead_outcome_is_known_and_a_typo_is_not():
    check_table(flat_table(starts=[["dead", "cw"]]))
    with pytest.raises(ValueError, match="outcome"):
        check_table(flat_table(starts=[["dead_tap"]]))
