# =============================================================================
# test_records.py  Tests of the wrdata reader and worst()
# =============================================================================

import math

import numpy as np
import pytest

import synth
from records import MeasurementError, read_record, worst


# ---------------------------------------------------------------------------
# worst()
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[3, -5], [-5, 3]])
@pytest.mark.parametrize("sense, expected", [("min", -5), ("max", 3), ("abs", -5)])
def test_worst_both_orders(values, sense, expected):
    assert worst(values, sense) == expected


@pytest.mark.parametrize("values", [[5, -3], [-3, 5]])
def test_worst_abs_keeps_positive_sign(values):
    assert worst(values, "abs") == 5


def test_worst_single_value():
    assert worst([-2.5], "abs") == -2.5


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("nan")]])
def test_worst_rejects_empty_and_nan(values):
    for sense in ("min", "max", "abs"):
        with pytest.raises(ValueError):
            worst(values, sense)


def test_worst_rejects_unknown_sense():
    with pytest.raises(ValueError):
        worst([1, 2], "mean")


# ---------------------------------------------------------------------------
# read_record()
# ---------------------------------------------------------------------------

def test_reads_complex_and_real_columns(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text(" frequency       v(out)          v(out)          vdb(out)       \n"
                    " 1.00000000e+03  9.99960523e-01 -6.28293727e-03 -1.71449205e-04 \n"
                    " 1.00000000e+04  9.96067682e-01 -6.25847783e-02 -1.71115043e-02 \n")
    record = read_record(str(path), "frequency")
    assert record.names() == ["v(out)", "vdb(out)"]
    np.testing.assert_allclose(record.scale, [1e3, 1e4])
    vout = record.vector("V(OUT)", "complex")
    assert vout[1] == pytest.approx(0.996067682 - 0.0625847783j)
    assert record.vector("vdb(out)", "real")[0] == pytest.approx(-1.71449205e-4)
    with pytest.raises(MeasurementError, match="complex"):
        record.vector("vdb(out)", "complex")
    with pytest.raises(MeasurementError, match="no vector v\\(ref\\)"):
        record.vector("v(ref)", "real")


def test_reads_real_transient(tmp_path):
    path = synth.write_record(tmp_path / "t.txt", "time", [0.0, 1e-9, 2e-9],
                              [("v(out)", [0.1, 0.2, 0.3]), ("i_light", [1e-6, 2e-6, 3e-6])])
    record = read_record(str(path), "time")
    assert record.vector("i_light", "real")[2] == pytest.approx(3e-6)
    with pytest.raises(MeasurementError, match="expected a real vector|complex"):
        # a complex vector asked for as real is refused
        read_record(str(synth.write_record(
            tmp_path / "c.txt", "time", [0.0, 1.0], [("v(out)", np.array([1 + 1j, 2]))])),
            "time").vector("v(out)", "real")


BAD_RECORDS = {
    "empty": ("", "empty"),
    "blank": ("\n\n", "empty"),
    "no header": (" 1.00000000e+03  1.00000000e+00 \n 2.00000000e+03  1.00000000e+00 \n",
                  "header"),
    "header only": (" time            v(out)         \n", "at least 2"),
    "one line": (" time            v(out)         \n 0.00000000e+00  1.00000000e+00 \n",
                 "at least 2"),
    "wrong scale": (" frequency       v(out)         \n 1.0e+00 1.0e+00 \n 2.0e+00 1.0e+00 \n",
                    "scale is frequency"),
    "repeated scale": (" time v(out) time v(ref)\n"
                       " 0.0e+00 1.0e+00 0.0e+00 1.0e+00 \n 1.0e+00 1.0e+00 1.0e+00 1.0e+00 \n",
                       "wr_singlescale"),
    "short line": (" time v(out)\n 0.0e+00 1.0e+00 \n 1.0e+00 \n", "line 3 has 1 columns"),
    "long line": (" time v(out)\n 0.0e+00 1.0e+00 \n 1.0e+00 1.0e+00 2.0e+00 \n",
                  "line 3 has 3 columns"),
    "garbage field": (" time v(out)\n 0.0e+00 1.0e+00 \n 1.0e+00 x.5e+00 \n", "not a number"),
    "nan": (" time v(out)\n 0.0e+00 1.0e+00 \n 1.0e+00 nan \n", "non-finite"),
    "cut mid-line": (" time v(out)\n 0.0e+00 1.0e+00 \n 1.0e+00 1.00", "cut mid-line"),
    "cut mid-number": (" time v(out)\n 0.0e+00 1.0e+00 \n 1.0e+00 1.00000000e-0",
                       "cut mid-line"),
    "second header": (" time v(out)\n 0.0e+00 1.0e+00 \n time v(out)\n 1.0e+00 1.0e+00 \n",
                      "line 3.*not a number"),
    "repeated point": (" time v(out)\n 0.0e+00 1.0e+00 \n 0.0e+00 1.0e+00 \n",
                       "not strictly increasing at line 3"),
    "reversed": (" time v(out)\n 1.0e+00 1.0e+00 \n 0.0e+00 1.0e+00 \n",
                 "not strictly increasing"),
}


@pytest.mark.parametrize("case", sorted(BAD_RECORDS))
def test_refuses_bad_records(tmp_path, case):
    text, message = BAD_RECORDS[case]
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_record(str(path), "time")


def test_refuses_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such record"):
        read_record(str(tmp_path / "absent.txt"), "time")


def test_refuses_binary_file(tmp_path):
    path = tmp_path / "bin.txt"
    path.write_bytes(b"\x00\xff\xfe\x01\n")
    with pytest.raises(MeasurementError):
        read_record(str(path), "time")


def test_values_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = synth.write_record(tmp_path / "t.txt", "time", time, [("v(out)", np.cos(time * 1e6))])
    record = read_record(str(path), "time")
    np.testing.assert_allclose(record.vector("v(out)", "real"), np.cos(time * 1e6), rtol=1e-8)
    assert math.isclose(record.scale[-1], 1e-6)
