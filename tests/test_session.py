# ----------------------------------------------------------------------------
# test_session.py  ngspice driven over its pipes
# ----------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import pytest

from arolla.session import FAILED, Session, SimulationError, parse_values
from arolla.transfer import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "rc_session.sp"
    shutil.copy(CASES / "rc_session.sp", path)
    return path


def last_values(session):
    return session.values("let last = length(time) - 1", "let t_now = time[last]", "let v_now = v(out)[last]",
                          "print t_now v_now", names=("t_now", "v_now"))


def test_pause_alter_and_resume_follow_the_rc_charge(deck, tmp_path):
    with Session(deck, tmp_path / "session.log") as session:
        session.command("stop when time > 1e-6", "tran 10n 5u 0 10n")
        first = last_values(session)
        assert first["t_now"] == pytest.approx(1e-6, abs=11e-9)
        assert first["v_now"] == pytest.approx(1.0, abs=1e-6)

        # a step of 1 V charges through one time constant of 1 us
        session.command("alter vsource dc=2", "delete all", "stop when time > 2e-6", "resume")
        second = last_values(session)
        expected = 1 + (1 - math.exp(-(second["t_now"] - first["t_now"]) / 1e-6))
        assert second["v_now"] == pytest.approx(expected, abs=5e-3)
        assert abs(second["v_now"] - (1 + (1 - math.exp(-0.5)))) > 0.1     # a time constant of 2 us

        # the rest of the run after the last pause
        session.command("delete all", "resume")
        assert last_values(session)["t_now"] == pytest.approx(5e-6, rel=1e-6)
    assert "condition met" in (tmp_path / "session.log").read_text()


def test_a_refused_command_raises(deck, tmp_path):
    with Session(deck, tmp_path / "session.log") as session:
        with pytest.raises(SimulationError):
            session.command("no_such_command_here")
        with pytest.raises(SimulationError):
            session.command("print no_such_vector")


def test_a_missing_deck_or_ended_process_raises(deck, tmp_path):
    with pytest.raises(SimulationError):
        Session(tmp_path / "missing.sp", tmp_path / "session.log")
    session = Session(deck, tmp_path / "session.log")
    session.close()
    with pytest.raises(SimulationError):
        session.command("print 1")


def test_failures_in_the_output_are_seen():
    assert FAILED.search("Error: no such vector m0_d0")
    assert FAILED.search("doAnalyses: TRAN:  Timestep too small; time = 1e-7")
    assert FAILED.search("Error on line 12 :\n  xbad a b nosuchcell")
    assert not FAILED.search("Warning: Dynamic gmin stepping failed\nNote: done")
    assert not FAILED.search("1 : condition met: stop  when time > 1e-06\nsimulation interrupted")


def test_parse_values_reads_each_name_once():
    assert parse_values("a = 1.5e-3\nb = -2\n", ["a", "b"]) == {"a": 1.5e-3, "b": -2.0}
    with pytest.raises(MeasurementError):
        parse_values("a = 1\na = 2\n", ["a"])
    with pytest.raises(MeasurementError):
        parse_values("a = 1.0x\n", ["a"])
    with pytest.raises(MeasurementError):
        parse_values("b = 1\n", ["a"])
