# =============================================================================
# test_logic.py  Tests of the logic bench's log reading
# =============================================================================

import os

import pytest

import logic
from logic import LogicError, read_figure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_known_logs():
    assert read_figure(case("logic_bench.log"), "failures") == 0
    assert read_figure(case("logic_bench_fault.log"), "failures") == 1656
    assert read_figure(case("logic_reset.log"), "reset_unknowns") == 0


def test_missing_line_raises():
    text = case("logic_bench.log").replace("failures = 0\n", "")
    with pytest.raises(LogicError, match="no line 'failures = N'"):
        read_figure(text, "failures")


def test_other_figure_is_not_read():
    with pytest.raises(LogicError, match="no line 'reset_unknowns = N'"):
        read_figure(case("logic_bench.log"), "reset_unknowns")


def test_repeated_line_raises():
    text = case("logic_bench.log").replace("failures = 0\n", "failures = 0\nfailures = 0\n")
    with pytest.raises(LogicError, match="printed 2 times"):
        read_figure(text, "failures")


def test_run_without_finish_raises():
    text = "".join(line for line in case("logic_reset.log").splitlines(True)
                   if "$finish" not in line)
    with pytest.raises(LogicError, match="did not reach"):
        read_figure(text, "reset_unknowns")


def test_missing_simulator_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main([]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "not on PATH" in err
