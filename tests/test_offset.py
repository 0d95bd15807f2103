# =============================================================================
# test_offset.py  Tests of the dark offset measurement
# =============================================================================

import pytest

import synth
from conftest import figures
from offset import measure_offset, measure_offsets
from records import MeasurementError


@pytest.fixture
def high(tmp_path):
    return synth.dark_record(tmp_path / "high.txt", +7e-3)


@pytest.fixture
def low(tmp_path):
    return synth.dark_record(tmp_path / "low.txt", -4e-3, seed=5)


def test_known_offsets(high, low):
    result = measure_offsets(str(high), str(low))
    assert result["offset_high_mv"] == pytest.approx(7.0, abs=0.01)
    assert result["offset_low_mv"] == pytest.approx(-4.0, abs=0.01)


def test_swapped_files_swap_results(high, low):
    result = measure_offsets(str(low), str(high))
    assert result["offset_high_mv"] == pytest.approx(-4.0, abs=0.01)
    assert result["offset_low_mv"] == pytest.approx(7.0, abs=0.01)


def test_unsettled_tail_fails(tmp_path):
    # a window reaching back into the 100 ns settling tail is not settled
    path = synth.dark_record(tmp_path / "r.txt", 1e-3, stop=1.05e-6)
    with pytest.raises(MeasurementError, match="not settled"):
        measure_offset(str(path), window=1e-6)


def test_slow_drift_within_limit_passes(tmp_path):
    path = synth.dark_record(tmp_path / "r.txt", 2e-3, ramp_v_per_s=300.0)   # 0.3 mV/us
    offset, drift = measure_offset(str(path))
    assert drift * 1e3 == pytest.approx(0.3, abs=0.02)


def test_drift_fails(tmp_path):
    path = synth.dark_record(tmp_path / "r.txt", 2e-3, ramp_v_per_s=-1000.0)  # 1 mV/us
    with pytest.raises(MeasurementError, match="not settled"):
        measure_offset(str(path))


def test_short_record_fails(tmp_path):
    path = synth.dark_record(tmp_path / "r.txt", 2e-3, stop=0.8e-6)
    with pytest.raises(MeasurementError, match="shorter than the"):
        measure_offset(str(path))


def test_pasted_in_wrong_order_fails(high):
    lines = high.read_text().splitlines()
    third = len(lines) // 3
    high.write_text("\n".join([lines[0]] + lines[third:] + lines[1:third]) + "\n")
    with pytest.raises(MeasurementError, match="time is not strictly increasing"):
        measure_offset(str(high))


def test_missing_ref_vector_fails(tmp_path):
    path = synth.write_record(tmp_path / "r.txt", "time", [0.0, 1e-6, 2e-6],
                              [("v(out)", [1.0, 1.0, 1.0])])
    with pytest.raises(MeasurementError, match="no vector v\\(ref\\)"):
        measure_offset(str(path))


def test_cut_mid_line_fails(high):
    high.write_text(high.read_text()[:-30])
    with pytest.raises(MeasurementError, match="cut mid-line"):
        measure_offset(str(high))


def test_command_line(script, high, low):
    done = script("offset.py", high, low, "--window", "1e-6")
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["offset_high_mv", "offset_low_mv"]
    assert result["offset_high_mv"] == pytest.approx(7.0, abs=0.01)
    assert result["offset_low_mv"] == pytest.approx(-4.0, abs=0.01)


def test_command_line_drift_fails(script, tmp_path, low):
    path = synth.dark_record(tmp_path / "r.txt", 2e-3, ramp_v_per_s=1000.0)
    done = script("offset.py", low, path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.count("\n") == 1 and "not settled" in done.stderr
