import importlib.util

import numpy as np
import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("retry_bench", ROOT / "benches" / "retry.py")
retry = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(retry)

VDD = 1.2
STEP = 5e-12
F_RING = 4.0e9
KICK = retry.KICK + retry.LOGIC_DELAY
DECIDED = retry.KICK + retry.DECIDE_PERIODS * retry.PERIOD


def pulse(t, start, stop):
    """High from start to stop (None: never falls), 100 ps edges."""
    rise = np.clip((t - start) / 100e-12, 0.0, 1.0)
    fall = 0.0 if stop is None else np.clip((t - stop) / 100e-12, 0.0, 1.0)
    return VDD * (rise - fall)


def run(taps_ok, cw, hold_after=0, sense_lags=(45, 90, 135), det_en_at=KICK + 8e-9, det_en_off=None):
    """A retry's waves: the kick at KICK, taps turning from the kick, det_en on and off as given."""
    t = np.arange(0.0, retry.STOP, STEP)
    phase = F_RING * np.clip(t - KICK, 0.0, None)
    wave = {"time": t}
    for k, lag in enumerate((0, *sense_lags)):
        wave[f"v(p{k})"] = np.where(((phase - lag / 360.0) % 1.0) < 0.5, VDD, 0.0)
    wave["v(ref)"] = np.zeros_like(t)
    wave["v(kick)"] = pulse(t, KICK, KICK + retry.PERIOD)
    wave["v(long)"] = pulse(t, KICK, None)
    off = DECIDED + retry.LOGIC_DELAY if det_en_off is None else det_en_off
    wave["v(det_en)"] = pulse(t, det_en_at, off)
    wave["v(hold)"] = pulse(t, DECIDED + retry.LOGIC_DELAY, None) if hold_after else np.zeros_like(t)
    wave["v(taps_ok)"] = pulse(t, *taps_ok)
    wave["v(cw)"] = pulse(t, *cw)
    return wave


def test_live_retry_reads_four_and_goes_on():
    figures = retry.judge(run((KICK + 8.7e-9, DECIDED + 0.3e-9), (KICK + 8.5e-9, None)), VDD)
    assert (figures["taps_reads"], figures["sense_reads"], figures["search_started"]) == (4, 4, 1)
    assert figures["det_en_after_kick_ns"] == pytest.approx(8.0, abs=0.1)
    assert figures["taps_rise_ns"] == pytest.approx(8.7, abs=0.02)
    assert figures["rotation_intended"] == 1


def test_kick_fault_reads_no_tap_and_holds_again():
    # taps_ok rises 0.99 ns after the kick and falls 1.79 ns after it, as at tt and 125 C
    figures = retry.judge(run((KICK + 0.99e-9, KICK + 1.79e-9), (KICK + 0.5e-9, None), hold_after=1,
                              det_en_at=KICK), VDD)
    assert (figures["taps_reads"], figures["sense_reads"], figures["search_started"]) == (0, 4, 0)
    assert figures["taps_rise_ns"] == pytest.approx(0.99, abs=0.02)
    assert figures["taps_fall_ns"] == pytest.approx(1.79, abs=0.02)
    assert figures["det_en_after_kick_ns"] == pytest.approx(0.0, abs=0.1)


def test_reads_are_counted_at_the_synchronizer_edges():
    # taps_ok falls between the second and third sample: two reads, in either order of the edges
    second, third = retry.KICK + 5 * retry.PERIOD, retry.KICK + 6 * retry.PERIOD
    middle = (second + third) / 2
    assert retry.judge(run((KICK + 9e-9, middle), (middle, None)), VDD)["taps_reads"] == 2
    figures = retry.judge(run((middle, None), (KICK + 9e-9, middle)), VDD)
    assert (figures["taps_reads"], figures["sense_reads"]) == (2, 2)


def test_wrong_sense_is_seen_on_the_taps():
    figures = retry.judge(run((KICK + 9e-9, None), (KICK + 9e-9, None), sense_lags=(315, 270, 225)), VDD)
    assert figures["rotation_intended"] == 0


def test_missing_or_garbled_runs_fail():
    live = run((KICK + 9e-9, None), (KICK + 9e-9, None))
    without = {key: value for key, value in live.items() if key != "v(taps_ok)"}
    with pytest.raises(KeyError):
        retry.judge(without, VDD)
    short = {key: value[value.size // 2:] if key != "time" else value[value.size // 2:] for key, value in live.items()}
    with pytest.raises((ValueError, RuntimeError)):
        retry.judge(short, VDD)
    # det_en that never falls: READ never decided
    with pytest.raises(RuntimeError, match="deciding edge"):
        retry.judge(run((KICK + 9e-9, None), (KICK + 9e-9, None), det_en_off=retry.STOP + 1e-9), VDD)
    garbled = dict(live)
    garbled["v(cw)"] = live["v(cw)"].copy()
    garbled["v(cw)"][100] = np.nan
    with pytest.raises(ValueError):
        retry.judge(garbled, VDD)
