# =============================================================================
# test_bandwidth.py  Tests of the AC bandwidth measurement
# =============================================================================

import math

import numpy as np
import pytest

import synth
from bandwidth import measure_bandwidth
from conftest import figures
from records import MeasurementError

REF = 1e5


def one_pole_bw(pole_hz, ref=REF):
    # |H(f)| = |H(ref)| / sqrt(2)  <=>  1 + (f/fp)^2 = 2 (1 + (ref/fp)^2)
    return pole_hz * math.sqrt(1.0 + 2.0 * (ref / pole_hz) ** 2)


def two_pole_bw(f0_hz, q):
    a = 2.0 - 1.0 / q ** 2
    return f0_hz * math.sqrt((a + math.sqrt(a * a + 4.0)) / 2.0)


def two_pole_peaking_db(q):
    if q <= 1.0 / math.sqrt(2.0):
        return 0.0
    return 20.0 * math.log10(q / math.sqrt(1.0 - 1.0 / (4.0 * q * q)))


@pytest.fixture
def one_pole_record(tmp_path):
    freq = synth.frequencies(1e3, 1e10, 20)
    return synth.ac_record(tmp_path / "ac.txt", freq, synth.one_pole(freq, 25e3, 80e6))


def test_one_pole(one_pole_record):
    result = measure_bandwidth(str(one_pole_record))
    assert result["tz_kohm"] == pytest.approx(25.0, rel=0.01)
    assert result["bw_mhz"] == pytest.approx(one_pole_bw(80e6) / 1e6, rel=0.01)
    assert result["peaking_db"] == 0.0


@pytest.mark.parametrize("tz_ohm, pole_hz", [(25e3, 80e6), (50e3, 40e6), (5e3, 400e6)])
def test_one_pole_catches_factor_of_two(tmp_path, tz_ohm, pole_hz):
    freq = synth.frequencies(1e3, 1e10, 20)
    path = synth.ac_record(tmp_path / "ac.txt", freq, synth.one_pole(freq, tz_ohm, pole_hz))
    result = measure_bandwidth(str(path))
    assert abs(result["tz_kohm"] / (tz_ohm / 1e3) - 1.0) < 0.01
    assert abs(result["bw_mhz"] / (one_pole_bw(pole_hz) / 1e6) - 1.0) < 0.01


def test_amps_per_volt_scales_tz(tmp_path):
    freq = synth.frequencies(1e3, 1e10, 20)
    path = synth.ac_record(tmp_path / "ac.txt", freq,
                           synth.one_pole(freq, 25e3, 80e6, amps_per_volt=1e-3))
    result = measure_bandwidth(str(path), amps_per_volt=1e-3)
    assert result["tz_kohm"] == pytest.approx(25.0, rel=0.01)


@pytest.mark.parametrize("q", [0.5, 0.9, 1.5])
def test_two_pole_peaking_and_bandwidth(tmp_path, q):
    freq = synth.frequencies(1e3, 1e10, 200)
    path = synth.ac_record(tmp_path / "ac.txt", freq, synth.two_pole(freq, 20e3, 100e6, q))
    result = measure_bandwidth(str(path))
    assert result["tz_kohm"] == pytest.approx(20.0, rel=0.01)
    assert result["peaking_db"] == pytest.approx(two_pole_peaking_db(q), abs=0.05)
    assert result["bw_mhz"] == pytest.approx(two_pole_bw(100e6, q) / 1e6, rel=0.01)


def test_two_pole_known_peaking_value(tmp_path):
    # Q = 1.5: peak = Q / sqrt(1 - 1/(4 Q^2)) = 1.591 = 4.03 dB
    freq = synth.frequencies(1e3, 1e10, 200)
    path = synth.ac_record(tmp_path / "ac.txt", freq, synth.two_pole(freq, 20e3, 100e6, 1.5))
    assert measure_bandwidth(str(path))["peaking_db"] == pytest.approx(4.03, abs=0.05)


def test_reference_between_points(tmp_path):
    freq = synth.frequencies(1e3, 1e10, 7)
    path = synth.ac_record(tmp_path / "ac.txt", freq, synth.one_pole(freq, 25e3, 80e6))
    result = measure_bandwidth(str(path), reference_hz=1.234e5)
    assert result["tz_kohm"] == pytest.approx(25.0, rel=0.001)


@pytest.mark.parametrize("reference", [1e2, 2e10])
def test_reference_outside_record_fails(one_pole_record, reference):
    with pytest.raises(MeasurementError, match="outside the record"):
        measure_bandwidth(str(one_pole_record), reference_hz=reference)


def test_truncated_before_3db_fails(tmp_path):
    freq = synth.frequencies(1e3, 5e7, 20)   # stops below the 80 MHz pole
    path = synth.ac_record(tmp_path / "ac.txt", freq, synth.one_pole(freq, 25e3, 80e6))
    with pytest.raises(MeasurementError, match="before the response falls 3 dB"):
        measure_bandwidth(str(path))


def test_cut_mid_line_fails(one_pole_record):
    text = one_pole_record.read_text()
    cut = text[: text.index("\n", len(text) // 2) + 20]
    one_pole_record.write_text(cut)
    with pytest.raises(MeasurementError, match="cut mid-line"):
        measure_bandwidth(str(one_pole_record))


def test_reversed_frequency_fails(tmp_path):
    freq = synth.frequencies(1e3, 1e10, 20)[::-1]
    path = synth.ac_record(tmp_path / "ac.txt", freq, synth.one_pole(freq, 25e3, 80e6))
    with pytest.raises(MeasurementError, match="frequency is not strictly increasing"):
        measure_bandwidth(str(path))


def test_sweeps_pasted_in_wrong_order_fail(tmp_path):
    low = synth.frequencies(1e3, 1e6, 20)
    high = synth.frequencies(1e6 * 10 ** 0.05, 1e10, 20)
    freq = np.concatenate((high, low))
    path = synth.ac_record(tmp_path / "ac.txt", freq, synth.one_pole(freq, 25e3, 80e6))
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        measure_bandwidth(str(path))


def test_swapped_columns_fail(one_pole_record):
    lines = one_pole_record.read_text().splitlines()
    swapped = [lines[0]]
    for line in lines[1:]:
        f, re_, im = line.split()
        swapped.append(" %s %s %s " % (re_, f, im))
    one_pole_record.write_text("\n".join(swapped) + "\n")
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        measure_bandwidth(str(one_pole_record))


def test_real_magnitude_column_fails(tmp_path):
    freq = synth.frequencies(1e3, 1e10, 20)
    path = synth.ac_record(tmp_path / "ac.txt", freq,
                           np.abs(synth.one_pole(freq, 25e3, 80e6)))
    with pytest.raises(MeasurementError, match="expected a complex vector"):
        measure_bandwidth(str(path))


def test_command_line(script, one_pole_record):
    done = script("bandwidth.py", one_pole_record, "--amps-per-volt", "1e-6",
                  "--reference-hz", "1e5")
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["tz_kohm", "bw_mhz", "peaking_db"]
    assert result["tz_kohm"] == pytest.approx(25.0, rel=0.01)
    assert result["bw_mhz"] == pytest.approx(80.0, rel=0.01)


def test_command_line_truncated_fails(script, tmp_path):
    freq = synth.frequencies(1e3, 5e7, 20)
    path = synth.ac_record(tmp_path / "ac.txt", freq, synth.one_pole(freq, 25e3, 80e6))
    done = script("bandwidth.py", path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.count("\n") == 1 and "truncated" in done.stderr
