# =============================================================================
# test_command_lines.py  Every script fails cleanly on bad files
# =============================================================================

import os

import pytest

import bandwidth
import eye
import offset
import synth
import thd

F = 4e6
MAINS = {"bandwidth.py": bandwidth.main, "thd.py": thd.main, "offset.py": offset.main,
         "eye.py": eye.main}
PATTERN = os.path.join(os.path.dirname(__file__), "..", "benches", "link", "prbs7_100m.pwl")
GARBLED = " time v(out)\n 0.0e+00 1.0e+00 \n@@ garbage @@\n"


@pytest.fixture
def dark(tmp_path):
    return synth.dark_record(tmp_path / "dark.txt", 1e-3)


def commands(bad, dark):
    """Each script once with ``bad`` in place of each of its records."""
    return [
        ("bandwidth.py", [bad]),
        ("thd.py", [bad, "--frequency", "4e6"]),
        ("offset.py", [bad, dark]),
        ("offset.py", [dark, bad]),
        ("eye.py", [PATTERN, bad, "link"]),
    ]


def bad_file(tmp_path, kind):
    bad = tmp_path / ("%s.txt" % kind)
    if kind == "garbled":
        bad.write_text(GARBLED)
    elif kind == "empty":
        bad.write_text("")
    elif kind == "nan":
        bad.write_text(" time v(out)\n 0.0e+00 nan \n 1.0e+00 1.0e+00 \n")
    return bad


@pytest.mark.parametrize("kind", ["missing", "garbled", "empty", "nan"])
def test_every_main_fails_on_bad_file(capsys, tmp_path, dark, kind):
    bad = bad_file(tmp_path, kind)
    for name, args in commands(bad, dark):
        status = MAINS[name]([str(arg) for arg in args])
        out, err = capsys.readouterr()
        assert status == 1, (name, args)
        assert out == ""
        assert err.count("\n") == 1, err
        assert err.startswith(name + ": error: " + str(bad))


def test_every_script_fails_on_missing_file(script, tmp_path, dark):
    bad = bad_file(tmp_path, "missing")
    for name, args in commands(bad, dark)[:3]:
        done = script(name, *args)
        assert done.returncode == 1, (name, args)
        assert done.stdout == ""
        assert done.stderr.count("\n") == 1, done.stderr
        assert done.stderr.startswith(name + ": error: " + str(bad))


@pytest.mark.parametrize("name", sorted(MAINS))
def test_usage_error(capsys, name):
    with pytest.raises(SystemExit) as stop:
        MAINS[name]([])
    assert stop.value.code == 2
    assert "usage:" in capsys.readouterr().err
