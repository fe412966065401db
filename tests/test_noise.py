import numpy as np
import pytest

from eisrot import noise
from eisrot.model import Loop

F_TABLE = np.array([1e3, 1e5, 1e7, 1e8])
LOOP = Loop(200e6, 2.6e-3, 1.5e3, 200e-12, 6e-12, 5.4e-9)


# INTEGRATION

def test_flat_minus_100_dbc():
    # S_phi = 2e-10 rad^2/Hz over 39.99 MHz: 89.43 mrad, 3.558 ps at 4 GHz
    psd = noise.phase_from_dbc(np.full(F_TABLE.size, -100.0))
    assert noise.integrated_jitter(F_TABLE, psd, 4e9) == pytest.approx(3.558e-12, rel=1e-3, abs=0)
    # the same phase at 2 GHz is twice the time
    assert noise.integrated_jitter(F_TABLE, psd, 2e9) == pytest.approx(7.116e-12, rel=1e-3, abs=0)


def test_slope_of_minus_20_db_a_decade():
    # S = 1e-4 / f^2 integrates to 1e-4 (1/f_low - 1/f_high)
    f = np.array([1e3, 1e9])
    expected = np.sqrt(1e-4 * (1 / 10e3 - 1 / 40e6)) / (2 * np.pi * 4e9)
    assert noise.integrated_jitter(f, 1e-4 / f**2, 4e9) == pytest.approx(expected, rel=1e-4, abs=0)


def test_band_limits_count():
    psd = noise.phase_from_dbc(np.full(F_TABLE.size, -100.0))
    narrow = noise.integrated_jitter(F_TABLE, psd, 4e9, 10e3, 10e6)
    assert narrow == pytest.approx(3.558e-12 * np.sqrt(9.99 / 39.99), rel=1e-3, abs=0)


def test_swapped_limits_fail():
    psd = noise.phase_from_dbc(np.full(F_TABLE.size, -100.0))
    with pytest.raises(ValueError, match="f_low < f_high"):
        noise.integrated_jitter(F_TABLE, psd, 4e9, 40e6, 10e3)


def test_table_short_of_the_band_fails():
    with pytest.raises(ValueError, match="covers"):
        noise.integrated_jitter([1e5, 1e8], [1e-10, 1e-10], 4e9)


@pytest.mark.parametrize("f, psd", [([1e3, 1e8, 1e5], [1e-10] * 3), ([1e3, 1e8], [1e-10, -1e-10]),
                                    ([1e3, 1e8], [1e-10, np.nan]), ([1e3, 1e8], [1e-10])])
def test_garbled_table_fails(f, psd):
    with pytest.raises(ValueError):
        noise.integrated_jitter(f, psd, 4e9)


# TRANSFER TO THE OUTPUT

def test_ring_noise_is_high_passed():
    f = np.array([1e3, 1e9])
    out = noise.output_phase_psd(LOOP, "ring_phase", f, np.ones(2))
    assert out[0] < 1e-4
    assert out[1] == pytest.approx(1.0, rel=1e-2, abs=0)


def test_pump_noise_gain_in_band():
    # in band the output follows N times the input-referred phase 2 pi i / Icp
    out = noise.output_phase_psd(LOOP, "pump_current", [1e3], [1e-22])
    assert out[0] == pytest.approx((2 * np.pi * 32 / 2.6e-3) ** 2 * 1e-22, rel=1e-3, abs=0)


def test_vctrl_noise_above_band():
    # far above the crossover the ring integrates vctrl: (Kvco/f)^2
    out = noise.output_phase_psd(LOOP, "vctrl_voltage", [1e9], [1e-16])
    assert out[0] == pytest.approx((200e6 / 1e9) ** 2 * 1e-16, rel=1e-2, abs=0)


def test_by_source_adds_in_power():
    flat = noise.phase_from_dbc(np.full(F_TABLE.size, -100.0))
    sources = {"ring": ("ring_phase", F_TABLE, flat), "pump": ("pump_current", F_TABLE, np.full(4, 1e-22))}
    jitter = noise.jitter_by_source(LOOP, sources)
    assert jitter["total"] == pytest.approx(np.hypot(jitter["ring"], jitter["pump"]), rel=1e-6, abs=0)
    # most of the band lies above the crossover, where the ring noise passes with some peaking
    assert 0.8 * 3.558e-12 < jitter["ring"] < 1.2 * 3.558e-12


def test_by_source_rejects():
    with pytest.raises(ValueError, match="no noise sources"):
        noise.jitter_by_source(LOOP, {})
    with pytest.raises(ValueError, match="unknown noise kind"):
        noise.jitter_by_source(LOOP, {"ring": ("reference", F_TABLE, np.ones(4))})
    with pytest.raises(ValueError, match="pump"):
        noise.jitter_by_source(LOOP, {"pump": ("pump_current", F_TABLE[1:], np.ones(3))})


# IMPULSE SENSITIVITY

def kicked_run(sensitivity, phases, charge=10e-15, period=250e-12, edges=400):
    reference = np.arange(edges) * period + 3e-9
    kicks = reference[20] + (np.arange(phases.size) * 12 + phases) * period
    kicked = reference.copy()
    for time, h in zip(kicks, sensitivity):
        kicked[reference > time] += h * charge
    return reference, kicked, kicks


def test_sensitivity_recovered():
    phases = np.linspace(0, 1, 20, endpoint=False) + 0.01
    sensitivity = 20 * np.sin(2 * np.pi * phases) + 5  # s/C, 0.2 ps for 10 fC at most
    reference, kicked, kicks = kicked_run(sensitivity, phases)
    found_phases, found = noise.impulse_sensitivity(reference, kicked, kicks, 10e-15)
    assert found_phases == pytest.approx(phases, abs=1e-9)
    assert found == pytest.approx(sensitivity, rel=1e-4, abs=0)
    # a charge of the other sign reads the sensitivity with the other sign
    flipped = noise.impulse_sensitivity(reference, kicked, kicks, -10e-15)[1]
    assert flipped == pytest.approx(-sensitivity, rel=1e-6, abs=0)


def test_sensitivity_rejects():
    phases = np.linspace(0, 1, 20, endpoint=False)
    reference, kicked, kicks = kicked_run(np.full(20, 10.0), phases)
    with pytest.raises(ValueError, match="edges"):
        noise.impulse_sensitivity(reference, kicked[:-1], kicks, 10e-15)
    with pytest.raises(ValueError, match="charge"):
        noise.impulse_sensitivity(reference, kicked, kicks, 0.0)
    with pytest.raises(ValueError, match="quarter period"):
        noise.impulse_sensitivity(reference, kicked + 100e-12, kicks, 10e-15)


def test_ring_timing_white():
    # constant h and white S: S_t = n h^2 S / (2 pi f)^2
    f = np.array([1e4, 1e6])
    phases = np.linspace(0, 1, 8, endpoint=False)
    bias = np.linspace(0, 1, 4, endpoint=False) + 0.1
    table_f = np.array([1e3, 1e9])
    psd = np.full((1, 4, 2), 1e-22)
    timing = noise.ring_timing_psd(f, phases, np.full(8, 3e-11), bias, table_f, psd, 32)
    assert timing == pytest.approx(32 * (3e-11) ** 2 * 1e-22 / (2 * np.pi * f) ** 2, rel=1e-6, abs=0)


def test_ring_timing_one_steady_source_cancels_with_odd_sensitivity():
    # one source, the same at every bias point: its flicker upconverts through the cycle mean of h,
    # none for a pure sine
    f = np.array([1e4])
    phases = np.linspace(0, 1, 16, endpoint=False)
    bias = np.linspace(0, 1, 16, endpoint=False)
    table_f = np.array([1e3, 1e9])
    flicker_only = np.tile([1e-18, 1e-24], (1, 16, 1))
    sine = noise.ring_timing_psd(f, phases, 1e-11 * np.sin(2 * np.pi * phases), bias, table_f, flicker_only, 1)
    offset = noise.ring_timing_psd(f, phases, 1e-11 + 0 * phases, bias, table_f, flicker_only, 1)
    assert sine[0] < 1e-3 * offset[0]
    # 1e-18 A^2/Hz at 1 kHz falls as 1/f to 1e-19 at 10 kHz
    assert offset[0] == pytest.approx((1e-11) ** 2 * 1e-19 / (2 * np.pi * 1e4) ** 2, rel=1e-3, abs=0)


# Two devices, each conducting for half the cycle: h is +H over the first half and -H over the
# second, four bias points of a quarter cycle each. "nmos" carries flicker 4e-18 A^2/Hz at 1 kHz
# (1/f, so 4e-19 at 10 kHz) in the first half, "pmos" 1e-18 (1e-19) in the second; each is 1e-40,
# flat, where it is off. The flicker of one device is <h sqrt(S)>^2:
#   nmos: (2 x 0.25 x H x sqrt(4e-19))^2 = 0.25 H^2 4e-19
#   pmos: (2 x 0.25 x -H x sqrt(1e-19))^2 = 0.25 H^2 1e-19
# White: 4e-24 and 1e-24 at 1 GHz where on, 2 x 0.25 H^2 each, and the sum over 2 pi f squared.
H = 1e-11
HALVES_PHASES = np.array([0.0, 0.25, 0.5, 0.75])
HALVES_H = np.array([H, H, -H, -H])
HALVES_F = np.array([1e3, 1e9])


def halves_table(first, second):
    """(2, 4, 2) PSD: a 1/f device on in the first half, another in the second."""
    off = [1e-40, 1e-40]
    on = lambda level: [level, level * 1e-6]
    return np.array([[on(first), on(first), off, off], [off, off, on(second), on(second)]])


def halves_expected(first, second, f=1e4):
    flicker = [0.25 * H**2 * first * 1e3 / f, 0.25 * H**2 * second * 1e3 / f]
    white = [0.5 * H**2 * first * 1e-6, 0.5 * H**2 * second * 1e-6]
    return (sum(flicker) + sum(white)) / (2 * np.pi * f) ** 2


@pytest.mark.parametrize("first, second", [(4e-18, 1e-18), (1e-18, 4e-18)])
def test_ring_timing_two_devices_add(first, second):
    timing = noise.ring_timing_psd([1e4], HALVES_PHASES, HALVES_H, HALVES_PHASES, HALVES_F,
                                   halves_table(first, second), 1)
    assert timing[0] == pytest.approx(halves_expected(first, second), rel=1e-3, abs=0)
    # 1.25e-41 over (2 pi 10 kHz)^2; one amplitude summed over the two would leave a fifth of the
    # flicker, (0.5 H (sqrt(4e-19) - sqrt(1e-19)))^2 = 0.25 H^2 1e-19
    assert timing[0] == pytest.approx(3.17e-51, rel=1e-2, abs=0)
    # 32 equal nodes give 32 times one
    assert noise.ring_timing_psd([1e4], HALVES_PHASES, HALVES_H, HALVES_PHASES, HALVES_F,
                                 halves_table(first, second), 32)[0] == pytest.approx(32 * timing[0], rel=1e-6, abs=0)


def test_ring_timing_equal_devices_do_not_cancel():
    # equal devices on opposite halves of h: a summed amplitude would give no flicker at all
    timing = noise.ring_timing_psd([1e4], HALVES_PHASES, HALVES_H, HALVES_PHASES, HALVES_F,
                                   halves_table(2e-18, 2e-18), 1)
    assert timing[0] == pytest.approx(halves_expected(2e-18, 2e-18), rel=1e-3, abs=0)
    one = noise.ring_timing_psd([1e4], HALVES_PHASES, HALVES_H, HALVES_PHASES, HALVES_F,
                                halves_table(2e-18, 2e-18)[:1], 1)
    assert timing[0] == pytest.approx(2 * one[0], rel=1e-3, abs=0)


def test_ring_timing_silent_device():
    # exact zeros where a device is off, as ngspice gives them, add nothing
    silent = halves_table(4e-18, 1e-18)
    silent[0, 2:] = 0.0
    silent[1, :2] = 0.0
    timing = noise.ring_timing_psd([1e4], HALVES_PHASES, HALVES_H, HALVES_PHASES, HALVES_F, silent, 1)
    assert timing[0] == pytest.approx(halves_expected(4e-18, 1e-18), rel=1e-3, abs=0)


def test_ring_timing_rejects():
    phases = np.linspace(0, 1, 8, endpoint=False)
    bias = np.array([0.1, 0.6])
    with pytest.raises(ValueError, match="one row"):
        noise.ring_timing_psd([1e4], phases, np.ones(8), bias, [1e3, 1e9], np.ones((1, 3, 2)), 1)
    with pytest.raises(ValueError, match="cycles"):
        noise.ring_timing_psd([1e4], phases + 1, np.ones(8), bias, [1e3, 1e9], np.ones((1, 2, 2)), 1)
    # a table summed over devices is not taken for one device
    with pytest.raises(ValueError, match="one table a device"):
        noise.ring_timing_psd([1e4], phases, np.ones(8), bias, [1e3, 1e9], np.ones((2, 2)), 1)
    with pytest.raises(ValueError, match="one table a device"):
        noise.ring_timing_psd([1e4], phases, np.ones(8), bias, [1e3, 1e9], np.ones((0, 2, 2)), 1)
    with pytest.raises(ValueError, match="device 1, bias point 0"):
        noise.ring_timing_psd([1e4], phases, np.ones(8), bias, [1e3, 1e9],
                              np.array([np.ones((2, 2)), [[1.0, 0.0], [1.0, 1.0]]]), 1)


def test_timing_to_phase():
    assert noise.timing_to_phase(1e-30, 4e9) == pytest.approx((2 * np.pi * 4e9) ** 2 * 1e-30, rel=1e-6, abs=0)


# NOISE TABLES

def test_read_raw_divider(cases):
    # 1k over 2k: each resistor's noise at the output, and their sum 3.324 nV/sqrt(Hz) (ngspice at 27 C)
    names, values = noise.read_ascii_raw(cases / "noise_divider.txt")
    assert names[0] == "frequency"
    assert values[:, 0] == pytest.approx([1e3, 1e4, 1e5], rel=1e-6, abs=0)
    devices = noise.device_noise(names, values)
    assert sorted(devices) == ["r1", "r2"]
    kt4 = 4 * 1.380649e-23 * 300.15
    # r1's own noise at the output: 4kT R1 (R2/(R1 + R2))^2
    assert devices["r1"] == pytest.approx(np.full(3, kt4 * 1e3 * (2 / 3) ** 2), rel=1e-3, abs=0)
    assert devices["r2"] == pytest.approx(np.full(3, kt4 * 2e3 * (1 / 3) ** 2), rel=1e-3, abs=0)


def test_read_raw_rejects(tmp_path, cases):
    text = (cases / "noise_divider.txt").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("\n", 4)[0])
    with pytest.raises(ValueError, match="values"):
        noise.read_ascii_raw(short)
    with pytest.raises(ValueError, match="cannot read"):
        noise.read_ascii_raw(tmp_path / "missing.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("No. Points", "Points"))
    with pytest.raises(ValueError, match="not an ngspice"):
        noise.read_ascii_raw(garbled)


def test_device_noise_must_add_up():
    names = ["frequency", "onoise_r1", "onoise_r2", "onoise_spectrum"]
    values = np.array([[1e3, 1.0, 1.0, 1.0]])
    with pytest.raises(ValueError, match="add up"):
        noise.device_noise(names, values)
