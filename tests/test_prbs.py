# =============================================================================
# test_prbs.py  Tests of the PRBS7 pattern generator
# =============================================================================

import os

import numpy as np
import pytest

from conftest import TESTS
from prbs import pattern_text, prbs7, pwl_points, read_pattern
from records import MeasurementError

ROOT = os.path.dirname(TESTS)


# -----------------------------------------------------------------------------
# Sequence
# -----------------------------------------------------------------------------

def test_known_first_bits_of_seed_90():
    # seed 90 = 0x5A = 1011010, read from bit 6 down, gives bits 0 to 6.
    # Then bit n = bit n-7 XOR bit n-6:
    #   b7  = b0 ^ b1 = 1 ^ 0 = 1     b8  = b1 ^ b2 = 0 ^ 1 = 1
    #   b9  = b2 ^ b3 = 1 ^ 1 = 0     b10 = b3 ^ b4 = 1 ^ 0 = 1
    #   b11 = b4 ^ b5 = 0 ^ 1 = 1     b12 = b5 ^ b6 = 1 ^ 0 = 1
    #   b13 = b6 ^ b7 = 0 ^ 1 = 1     b14 = b7 ^ b8 = 1 ^ 1 = 0
    expected = [1, 0, 1, 1, 0, 1, 0, 1, 1, 0, 1, 1, 1, 1, 0]
    assert list(prbs7(90, 15)) == expected
    assert list(prbs7(0x5A, 15)) == expected


def test_seed_1_starts_with_six_zeros():
    assert list(prbs7(1, 8)) == [0, 0, 0, 0, 0, 0, 1, 0]


@pytest.mark.parametrize("seed", [1, 90, 127])
def test_period_is_127(seed):
    bits = prbs7(seed, 3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], bits[shift:shift + 127]), shift


@pytest.mark.parametrize("seed", range(1, 128))
def test_64_ones_per_period(seed):
    assert int(np.sum(prbs7(seed))) == 64


def test_every_seed_is_a_rotation_of_one_cycle():
    cycle = prbs7(1, 2 * 127)
    starts = set()
    for seed in range(1, 128):
        bits = prbs7(seed)
        found = [k for k in range(127) if np.array_equal(cycle[k:k + 127], bits)]
        assert len(found) == 1, seed
        starts.add(found[0])
    assert len(starts) == 127


@pytest.mark.parametrize("seed", [0, 128, 255, -1])
def test_seed_out_of_range_is_refused(seed):
    with pytest.raises(ValueError, match="1 to 127"):
        prbs7(seed)


@pytest.mark.parametrize("seed", ["0", "128", "0x80"])
def test_command_line_refuses_seed(script, tmp_path, seed):
    out = tmp_path / "pattern.pwl"
    done = script("prbs.py", "--rate", "100e6", "--seed", seed, "--out", out)
    assert done.returncode == 2
    assert "1 to 127" in done.stderr
    assert not out.exists()


# -----------------------------------------------------------------------------
# Points
# -----------------------------------------------------------------------------

def test_points_of_a_tiny_pattern():
    # 1 1 0 1 0 0 twice at 100 Mb/s, 2 ns edges, 1 uA and 3 uA
    times, levels = pwl_points([1, 1, 0, 1, 0, 0], 100e6, 2, 1e-6, 3e-6, 2e-9)
    expected = [
        (0.0, 3), (20e-9, 3), (22e-9, 1), (30e-9, 1), (32e-9, 3), (40e-9, 3),
        (42e-9, 1), (60e-9, 1), (62e-9, 3), (80e-9, 3), (82e-9, 1), (90e-9, 1),
        (92e-9, 3), (100e-9, 3), (102e-9, 1),
    ]
    assert np.allclose(times, [t for t, _ in expected], rtol=0, atol=1e-18)
    assert np.allclose(levels, [v for _, v in expected], rtol=1e-12)


def test_only_corners_are_written():
    times, levels = pwl_points(prbs7(90), 50e6, 2, 0.5e-6, 5.5e-6, 1e-9)
    ramps = np.diff(levels[1:])[0::2]
    flats = np.diff(levels[1:])[1::2]
    assert np.all(ramps != 0)
    assert np.all(flats == 0)
    assert np.allclose(np.diff(times[1:])[0::2], 1e-9, rtol=1e-6)
    assert np.all(np.diff(times) > 0)


def test_file_points_and_fields(tmp_path):
    path = tmp_path / "tiny.pwl"
    path.write_text(pattern_text(str(path), 100e6, 1, 1e-6, 3e-6, 2e-9, seed=90))
    lines = path.read_text().splitlines()
    assert lines[1] == "* tiny.pwl  PRBS7 light pattern, written by scripts/prbs.py"
    assert lines[0] == lines[2] and set(lines[0][2:]) == {"="}
    assert "* rate     100000000 bit/s" in lines
    assert "* seed     90" in lines
    assert "* periods  1" in lines
    assert "* low      1e-06 A" in lines
    assert "* high     3e-06 A" in lines
    assert "* edge     2e-09 s" in lines
    assert "* bits     " + "".join(str(b) for b in prbs7(90)) in lines

    start = lines.index("vlight light 0 pwl(")
    assert lines[-1] == "+ )"
    points = [tuple(float(x) for x in line.split()[1:]) for line in lines[start + 1:-1]]
    # bits 1 0 1 1 0 1 0 of seed 90
    expected = [(0.0, 3), (10e-9, 3), (12e-9, 1), (20e-9, 1), (22e-9, 3), (40e-9, 3),
                (42e-9, 1), (50e-9, 1), (52e-9, 3), (60e-9, 3), (62e-9, 1)]
    assert np.allclose(points[:len(expected)], expected, rtol=1e-12, atol=1e-18)
    assert len(points) == 1 + 2 * int(np.count_nonzero(np.diff(prbs7(90))))


def test_read_pattern_round_trip(tmp_path):
    path = tmp_path / "pattern.pwl"
    path.write_text(pattern_text(str(path), 50e6, 3, 0.5e-6, 5.5e-6, 1e-9, seed=17))
    pattern = read_pattern(str(path))
    assert (pattern.rate, pattern.seed, pattern.periods) == (50e6, 17, 3)
    assert (pattern.low, pattern.high, pattern.edge) == (0.5e-6, 5.5e-6, 1e-9)
    assert np.array_equal(pattern.bits, prbs7(17))


@pytest.mark.parametrize("name, rate", [("prbs7_50m.pwl", 50e6), ("prbs7_100m.pwl", 100e6)])
def test_committed_patterns_are_current(name, rate):
    path = os.path.join(ROOT, "benches", "link", name)
    with open(path) as handle:
        assert handle.read() == pattern_text(name, rate, 2, 0.5e-6, 5.5e-6, 1e-9, seed=90)


def test_command_line_writes_what_pattern_text_gives(script, tmp_path):
    out = tmp_path / "link" / "p.pwl"
    done = script("prbs.py", "--rate", "100e6", "--periods", "2", "--low", "0.5e-6",
                  "--high", "5.5e-6", "--edge", "1e-9", "--seed", "0x5A", "--out", out)
    assert done.returncode == 0, done.stderr
    assert done.stdout == ""
    assert out.read_text() == pattern_text(str(out), 100e6, 2, 0.5e-6, 5.5e-6, 1e-9, 90)


@pytest.mark.parametrize("args, message", [
    (["--edge", "10e-9"], "below one bit"),
    (["--edge", "0"], "above 0"),
    (["--high", "0.4e-6"], "must be above low"),
    (["--periods", "0"], "at least 1"),
    (["--low=-1e-6"], "not be negative"),
])
def test_command_line_refuses_bad_parameters(script, tmp_path, args, message):
    done = script("prbs.py", "--rate", "100e6", "--out", tmp_path / "p.pwl", *args)
    assert done.returncode == 2
    assert message in done.stderr


# -----------------------------------------------------------------------------
# Reading a damaged pattern
# -----------------------------------------------------------------------------

@pytest.fixture
def pattern_file(tmp_path):
    path = tmp_path / "pattern.pwl"
    path.write_text(pattern_text(str(path), 100e6, 2, 0.5e-6, 5.5e-6, 1e-9, seed=90))
    return path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


BITS = "".join(str(b) for b in prbs7(90))


@pytest.mark.parametrize("old, new, message", [
    ("* bits     " + BITS, "* bits     " + BITS[:-1], "holds 126 bits"),
    ("* bits     " + BITS, "* bits     " + BITS + "1", "holds 128 bits"),
    ("* bits     " + BITS, "* bits     2" + BITS[1:], "other than 0 and 1"),
    ("* bits     " + BITS, "* bits     x" + BITS[1:], "other than 0 and 1"),
    ("* bits     " + BITS, "* bits     " + BITS[::-1], "not the PRBS7 period of seed 90"),
    ("* rate     100000000 bit/s\n", "", "no rate line"),
    ("* edge     1e-09 s\n", "", "no edge line"),
    ("* bits     " + BITS + "\n", "", "no bits line"),
    ("* periods  2\n", "", "no periods line"),
    ("100000000 bit/s", "fast bit/s", "rate 'fast' is not a number"),
    ("100000000 bit/s", "100000000 Hz", "expected '\\* rate VALUE bit/s'"),
    ("100000000 bit/s", "nan bit/s", "not finite"),
    ("* periods  2", "* periods  2.5", "not a whole number"),
    ("* seed     90", "* seed     0", "1 to 127"),
    ("* seed     90", "* seed     91", "not the PRBS7 period of seed 91"),
    ("* edge     1e-09 s", "* edge     1e-09 s\n* edge     1e-09 s", "edge is given twice"),
    ("+ 1.1e-08        0.5", "+ 1.2e-08        0.5", "pwl point 3"),
    ("+ 1.1e-08        0.5", "+ 1.1e-08        0.7", "pwl point 3"),
    ("+ 1.1e-08        0.5", "+ 1.1e-08        0.5 0", "line \\d+ is not a '\\+ time value'"),
    ("+ 1.1e-08        0.5", "+ 1.1e-08        abc", "not numeric"),
    ("+ 1.1e-08        0.5\n", "", "holds 256 points"),
    ("+ )\n", "", "no closing"),
    ("vlight light 0 pwl(", "vlight light 0 dc 0", "no 'vlight light 0 pwl\\(' line"),
])
def test_damaged_pattern_is_refused(pattern_file, old, new, message):
    edit(pattern_file, old, new)
    with pytest.raises(MeasurementError, match=message):
        read_pattern(str(pattern_file))


def test_missing_pattern_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no such pattern file"):
        read_pattern(str(tmp_path / "none.pwl"))
