# =============================================================================
# test_ngspice.py  End-to-end check on records written by ngspice
# =============================================================================
"""Run one tiny ngspice deck and measure its records.

The deck models a 25 kOhm transimpedance with an 80 MHz pole (AC) and an
output with a second harmonic at exactly -40 dBc (transient), so the answers
are known.  Without ngspice on PATH the tests fail, because the record
format cannot be checked.
"""

import os
import shutil
import subprocess

import pytest

from bandwidth import measure_bandwidth
from offset import measure_offsets
from thd import measure_thd

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "known_answers.cir")


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the record format cannot be checked")
    folder = tmp_path_factory.mktemp("ngspice")
    shutil.copy(DECK, folder / "deck.cir")
    done = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    # give the vectors the names the scripts read
    tone = (folder / "tone.txt").read_text()
    assert tone.split("\n", 1)[0].split() == ["time", "vout", "i_light"]
    (folder / "tone.txt").write_text(tone.replace("vout  ", "v(out)", 1))
    dark = (folder / "dark.txt").read_text()
    assert dark.split("\n", 1)[0].split() == ["time", "v(dark)", "v(ref)"]
    (folder / "dark.txt").write_text(dark.replace("v(dark)", "v(out) ", 1))
    return folder


def test_ac_header_names_complex_vector_twice(records):
    assert (records / "ac.txt").read_text().split("\n", 1)[0].split() == [
        "frequency", "v(out)", "v(out)"]


def test_bandwidth_of_ngspice_record(records):
    result = measure_bandwidth(str(records / "ac.txt"))
    assert result["tz_kohm"] == pytest.approx(25.0, rel=0.01)
    assert result["bw_mhz"] == pytest.approx(80.0, rel=0.01)
    assert result["peaking_db"] == 0.0


def test_thd_of_ngspice_record(records):
    result = measure_thd(str(records / "tone.txt"), 4e6)
    assert result["thd_dbc"] == pytest.approx(-40.0, abs=0.3)
    assert result["current_pp_ua"] == pytest.approx(6.0, rel=0.005)
    assert result["current_mean_ua"] == pytest.approx(3.0, rel=0.005)


def test_offset_of_ngspice_record(records):
    dark = str(records / "dark.txt")
    result = measure_offsets(dark, dark)
    assert result["offset_high_mv"] == pytest.approx(7.0, abs=0.01)
