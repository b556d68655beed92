import math
import signal
import subprocess
from contextlib import contextmanager

import pytest

from isobleed import ROOT, ngspice as ngspice_module, session as session_module
from isobleed.ngspice import SimulationError
from isobleed.session import Session

CASES = ROOT / "tests" / "cases"
RC = (CASES / "session_rc.sp").read_text()
TRAN = "tran 1p 5n"
HALF = "meas tran t_half when v(out)=0.5 rise=1"


@contextmanager
def deadline(seconds):
    # a session that waits on ngspice forever must fail the test, not stall the suite
    def expire(signum, frame):
        raise TimeoutError(f"ngspice gave no answer within {seconds} s")

    previous = signal.signal(signal.SIGALRM, expire)
    signal.setitimer(signal.ITIMER_REAL, seconds)
    try:
        yield
    finally:
        signal.setitimer(signal.ITIMER_REAL, 0)
        signal.signal(signal.SIGALRM, previous)


@pytest.fixture
def started(monkeypatch):
    # every ngspice a test starts, ended afterwards by its own handle
    processes = []

    class Recorded(subprocess.Popen):
        def __init__(self, *args, **kwargs):
            super().__init__(*args, **kwargs)
            processes.append(self)

    monkeypatch.setattr(session_module.subprocess, "Popen", Recorded)
    yield processes
    for process in processes:
        if process.poll() is None:
            process.kill()
        process.wait()
        process.stdin.close()
        process.stdout.close()


@pytest.fixture(scope="module")
def rc(tmp_path_factory):
    with deadline(10):
        session = Session(tmp_path_factory.mktemp("rc"), RC)
    with session:
        yield session


def half_time(resistance, capacitance):
    # the input ramp takes 10 ps, so its 50% point is 5 ps in
    return 5e-12 + resistance * capacitance * math.log(2)


# points

def test_points_return_their_own_figures(rc):
    with deadline(10):
        first = rc.point({"rval": 1e3, "cval": 1e-12}, TRAN, [HALF])
        second = rc.point({"rval": 2e3, "cval": 1e-12}, TRAN, [HALF, "meas tran v_end find v(out) at=4n"])
        third = rc.point({"rval": 1e3, "cval": 0.5e-12}, TRAN, [HALF])
    assert list(first) == ["t_half"]
    assert list(second) == ["t_half", "v_end"]
    assert first["t_half"] == pytest.approx(half_time(1e3, 1e-12), rel=0.01)
    assert second["t_half"] == pytest.approx(half_time(2e3, 1e-12), rel=0.01)
    assert third["t_half"] == pytest.approx(half_time(1e3, 0.5e-12), rel=0.01)
    assert second["v_end"] == pytest.approx(1 - math.exp(-(4e-9 - 5e-12) / 2e-9), rel=0.01)


def test_deck_and_spiceinit_are_written(rc):
    assert (rc.folder / "session.sp").read_text() == RC
    lines = (rc.folder / ".spiceinit").read_text().splitlines()
    assert lines[-1] == "set num_threads=1"
    assert any(line.startswith("osdi") for line in lines)


# errors inside a block

@pytest.mark.parametrize("measures, message", [
    (["meas tran t_half when v(nowhere)=0.5 rise=1"], "no such vector"),
    (["meas tran t_half when v(out)=2 rise=1"], "out of interval"),
    (["frobnicate"], "no such command"),
    ([], "no figures"),
    (['echo "t_half = 0.4.0"'], "not a number"),
])
def test_bad_block_raises(rc, measures, message):
    with deadline(10):
        with pytest.raises(SimulationError, match=f"{message}.*session.log"):
            rc.point({"rval": 1e3, "cval": 1e-12}, TRAN, measures)


def test_session_reads_the_next_point_after_an_error(rc):
    with deadline(10):
        with pytest.raises(SimulationError):
            rc.point({"rval": 1e3, "cval": 1e-12}, TRAN, ["frobnicate", HALF])
        figures = rc.point({"rval": 2e3, "cval": 1e-12}, TRAN, [HALF])
    assert figures["t_half"] == pytest.approx(half_time(2e3, 1e-12), rel=0.01)


def test_ngspice_ending_inside_a_block_raises(tmp_path):
    with deadline(10):
        session = Session(tmp_path, RC)
        try:
            with pytest.raises(SimulationError, match="ended inside a block"):
                session.point({"rval": 1e3, "cval": 1e-12}, TRAN, ["quit", HALF])
            with pytest.raises(SimulationError, match="has ended"):
                session.point({"rval": 1e3, "cval": 1e-12}, TRAN, [HALF])
        finally:
            session.close()


def test_output_that_ended_before_the_process_is_reaped_counts_as_ended(tmp_path):
    # under load the process may still run for a moment after its output has ended
    with deadline(10):
        session = Session(tmp_path, RC)
        try:
            with pytest.raises(SimulationError, match="ended inside a block"):
                session.point({"rval": 1e3, "cval": 1e-12}, TRAN, ["quit", HALF])
            session.process.poll = lambda: None
            with pytest.raises(SimulationError, match="has ended"):
                session.point({"rval": 1e3, "cval": 1e-12}, TRAN, [HALF])
        finally:
            del session.process.poll
            session.close()


# errors in the deck

def test_deck_error_raises(tmp_path, started):
    with deadline(10):
        with pytest.raises(SimulationError, match="unknown subckt.*session.log"):
            Session(tmp_path, (CASES / "session_unknown_subckt.sp").read_text())


def test_failed_start_leaves_no_ngspice_running(tmp_path, started):
    with deadline(10):
        with pytest.raises(SimulationError):
            Session(tmp_path, (CASES / "session_unknown_subckt.sp").read_text())
    assert [process.poll() is not None for process in started] == [True]


def test_undefined_parameter_raises(tmp_path, started):
    with deadline(2):
        with pytest.raises(SimulationError):
            Session(tmp_path, (CASES / "session_undefined_param.sp").read_text())


# a session that cannot start

def test_unset_pdk_root_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        Session(tmp_path, RC)


def test_wrong_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice_module, "KIT", "nokit")
    with pytest.raises(SimulationError, match="nokit.* is missing"):
        Session(tmp_path, RC)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(session_module, "NGSPICE", "ngspice-not-installed")
    with pytest.raises(SimulationError, match="not on the PATH"):
        Session(tmp_path, RC)
