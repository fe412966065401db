import re
import resource
import shutil

import pytest

from eisrot import ngspice, spice_io

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def active_vectors(session):
    """Names that display lists for the current plot."""
    return set(re.findall(r"^\s+(\S+)\s+:", session.command("display"), re.MULTILINE))


@pytest.fixture
def deck(cases, tmp_path):
    def copy(name):
        return shutil.copy(cases / name, tmp_path)
    return copy


# PAUSE AND RESUME

def test_resumed_run_keeps_only_saved_vectors(deck, tmp_path):
    session = ngspice.Session(deck("rc_ladder.sp"), tmp_path)
    session.command("save v(c)")
    session.advance(20e-9)
    assert active_vectors(session) == {"c", "time"}
    session.advance(40e-9)
    assert active_vectors(session) == {"c", "time"}
    session.command("set wr_singlescale")
    session.command("set wr_vecnames")
    session.command(f"wrdata {tmp_path / 'c.txt'} v(c)")
    session.close()

    wave = spice_io.read_wrdata(tmp_path / "c.txt")
    assert list(wave) == ["time", "v(c)"]
    # paused just past each stop, not at the end of the transient
    assert 40e-9 <= wave["time"][-1] < 41e-9


def test_advance_keeps_saves_in_status(deck, tmp_path):
    session = ngspice.Session(deck("rc_ladder.sp"), tmp_path)
    session.command("save v(c)")
    session.advance(10e-9)
    session.advance(20e-9)
    status = session.command("status")
    session.close()
    assert re.search(r"^\s*\d+\s+save c\b", status, re.MULTILINE)
    # only the latest stop stays
    assert len(ngspice.BREAKPOINT.findall(status)) == 1
    assert "2e-08" in status


# FAILURES

def test_session_with_error_fails(deck, tmp_path):
    session = ngspice.Session(deck("rc_unknown_subcircuit.sp"), tmp_path)
    with pytest.raises(RuntimeError, match="unknown subckt"):
        session.command("save v(b)")
        session.advance(20e-9)
    session.process.kill()
    session.process.wait()


def test_batch_run_with_error_fails(deck, tmp_path):
    with pytest.raises(RuntimeError, match="unknown subckt"):
        ngspice.run(deck("rc_unknown_subcircuit.sp"), tmp_path)


def test_batch_run_of_good_deck_passes(deck, tmp_path):
    text = ngspice.run(deck("rc_ladder_batch.sp"), tmp_path)
    found = re.search(r"c_end\s*=\s*(\S+)", text)
    assert float(found.group(1)) == pytest.approx(1.0, abs=0.01)


def test_cpu_seconds_match_the_finished_process(deck, tmp_path):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    before = children.ru_utime + children.ru_stime
    session = ngspice.Session(deck("rc_ladder.sp"), tmp_path)
    session.advance(100e-9)
    cpu = session.cpu_seconds()
    session.close()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert cpu > 0
    assert children.ru_utime + children.ru_stime - before == pytest.approx(cpu, abs=0.05)
