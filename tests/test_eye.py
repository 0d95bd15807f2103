# =============================================================================
# test_eye.py  Tests of the eye opening measurement
# =============================================================================

import numpy as np
import pytest
from scipy.special import ndtr

import synth
from conftest import figures
from eye import measure_eye, main
from prbs import pattern_text, prbs7, read_pattern
from records import MeasurementError

RATE = 100e6
T = 1.0 / RATE
BITS = prbs7(90)
SWING = 0.2          # V between a zero and a one
OFFSET = -0.05       # V of a zero
STOP = 2 * 127 * T + 5e-9
TAIL = 0.25


@pytest.fixture
def pattern_path(tmp_path):
    path = tmp_path / "prbs7_100m.pwl"
    path.write_text(pattern_text(str(path), RATE, 2, 0.5e-6, 5.5e-6, 1e-9, seed=90))
    return path


@pytest.fixture
def pattern(pattern_path):
    return read_pattern(str(pattern_path))


def sequence(periods=3):
    return np.tile(BITS, periods).astype(float)


def stepped(path, levels, edge=0.2e-9, delay=0.0, stop=STOP, seed=1, name="v(out)-v(ref)"):
    """Record of ``levels`` per bit with sharp linear edges."""
    corners, values = synth.bit_corners(levels, RATE, edge, delay)
    time = synth.link_time(stop, corners, 0.1e-9, seed)
    signal = OFFSET + SWING * np.interp(time, corners, values)
    return synth.link_record(path, time, signal, name)


def smooth(path, delay=0.0, sigma=3e-9, stop=STOP, time=None):
    """Record of the pattern through a Gaussian filter, eye centre at T / 2 + delay.

    By default the record is sampled every T / 200, on the phases eye.py reads,
    so the interpolation adds no error and the answers are exact.
    """
    if time is None:
        time = np.arange(int(round(stop / T * 200)) + 1) * (T / 200)
    time = np.unique([float("%.8e" % value) for value in time])
    bits = sequence()
    signal = np.full_like(time, bits[0])
    for k in np.flatnonzero(np.diff(bits)) + 1:
        signal += (bits[k] - bits[k - 1]) * ndtr((time - k * T - delay) / sigma)
    return synth.link_record(path, time, OFFSET + SWING * signal)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_clean_eye_opens_fully(tmp_path, pattern):
    opening, phase, swing = measure_eye(pattern, str(stepped(tmp_path / "r.txt", sequence())))
    assert opening == pytest.approx(1.0, abs=1e-6)
    assert swing == pytest.approx(SWING, rel=1e-6)
    # a flat eye reads the middle of its open phases, 0.2 ns to 9.95 ns
    assert phase == pytest.approx(5.1e-9, abs=1e-12)


def test_only_the_second_period_is_read(tmp_path, pattern):
    # noise that closes the eye in the first period and after the second
    levels = sequence()
    corners, values = synth.bit_corners(levels, RATE, 0.2e-9)
    time = synth.link_time(STOP + 20e-9, corners, 0.1e-9)
    signal = OFFSET + SWING * np.interp(time, corners, values)
    outside = (time < 127 * T - 1e-9) | (time > 254 * T + 1e-9)
    signal[outside] += np.random.default_rng(7).uniform(-0.15, 0.15, np.count_nonzero(outside))
    path = synth.link_record(tmp_path / "r.txt", time, signal)
    assert measure_eye(pattern, str(path))[0] == pytest.approx(1.0, abs=1e-6)


def test_one_bit_tail_gives_exact_opening(tmp_path, pattern):
    levels = sequence() + TAIL * np.roll(sequence(), 1)
    path = stepped(tmp_path / "r.txt", levels)

    # exact answer from the levels of the second period
    second = levels[127:254]
    ones, zeros = second[BITS == 1], second[BITS == 0]
    exact = (ones.min() - zeros.max()) / (ones.mean() - zeros.mean())
    # by hand: (1 - a) / (1 + a (32/64 - 32/63)) = 0.75 / (1 - 0.25/126)
    assert exact == pytest.approx(0.75 / (1 - 0.25 / 126), rel=1e-12)

    opening, _, swing = measure_eye(pattern, str(path))
    assert opening == pytest.approx(exact, rel=1e-6)
    assert swing == pytest.approx(SWING * (1 - TAIL / 126), rel=1e-6)


@pytest.mark.parametrize("tail", [0.1, 0.4])
def test_opening_follows_the_tail(tmp_path, pattern, tail):
    levels = sequence() + tail * np.roll(sequence(), 1)
    opening, _, _ = measure_eye(pattern, str(stepped(tmp_path / "r.txt", levels)))
    assert opening == pytest.approx((1 - tail) / (1 - tail / 126), rel=1e-6)


def test_record_one_bit_late_fails(tmp_path, pattern):
    # the pattern read one bit late: ones and zeros then differ by the
    # correlation of neighbouring bits only, 32/64 - 32/63 of the swing
    path = stepped(tmp_path / "r.txt", np.roll(sequence(), 1))
    with pytest.raises(MeasurementError, match="not higher for ones than for zeros"):
        measure_eye(pattern, str(path))


@pytest.mark.parametrize("delay", [T, -T])
def test_smooth_record_one_bit_off_reads_closed(tmp_path, pattern, delay):
    # the best phase then lies on a crossing, one bit away from the eye
    right = measure_eye(pattern, str(smooth(tmp_path / "right.txt")))[0]
    wrong = measure_eye(pattern, str(smooth(tmp_path / "wrong.txt", delay)))[0]
    assert wrong < 0 < right


@pytest.mark.parametrize("delay", [3e-9, -3e-9])
def test_delay_moves_the_phase_only(tmp_path, pattern, delay):
    base = measure_eye(pattern, str(smooth(tmp_path / "base.txt")))
    moved = measure_eye(pattern, str(smooth(tmp_path / "moved.txt", delay)))
    assert base[1] == pytest.approx(5e-9, abs=1e-12)
    assert 0.5 < base[0] < 0.95
    assert moved[0] == pytest.approx(base[0], abs=1e-7)
    assert moved[1] == pytest.approx(base[1] + delay, abs=1e-12)
    assert moved[2] == pytest.approx(base[2], rel=1e-7)


def test_latency_moves_the_window(tmp_path, pattern):
    # an eye centred at 12 ns lies past a window of [0, T) and inside [4 ns, T + 4 ns)
    base = measure_eye(pattern, str(smooth(tmp_path / "base.txt")))
    late = str(smooth(tmp_path / "late.txt", 7e-9, stop=STOP + 5e-9))
    cut = measure_eye(pattern, late)
    moved = measure_eye(pattern, late, latency=4e-9)
    assert cut[0] < base[0] - 0.1
    assert moved[0] == pytest.approx(base[0], abs=1e-7)
    assert moved[1] == pytest.approx(base[1] + 7e-9, abs=1e-12)


@pytest.mark.parametrize("latency", [-1e-9, T])
def test_latency_outside_one_bit_fails(tmp_path, pattern, latency):
    with pytest.raises(MeasurementError, match="latency"):
        measure_eye(pattern, str(smooth(tmp_path / "r.txt")), latency=latency)


def test_closed_eye_is_a_result(tmp_path, pattern):
    # a tail above one bit puts some zeros above some ones
    levels = sequence() + 1.5 * np.roll(sequence(), 1)
    opening, _, swing = measure_eye(pattern, str(stepped(tmp_path / "r.txt", levels)))
    assert opening == pytest.approx(-0.5 / (1 - 1.5 / 126), rel=1e-6)
    assert swing > 0


def test_uneven_sampling_does_not_matter(tmp_path, pattern):
    uniform = measure_eye(pattern, str(smooth(tmp_path / "a.txt")))
    time = synth.uneven_time(STOP, 0.05e-9, seed=5)
    uneven = measure_eye(pattern, str(smooth(tmp_path / "b.txt", time=time)))
    assert uneven[0] == pytest.approx(uniform[0], abs=2e-4)
    assert uneven[1] == pytest.approx(uniform[1], abs=0.2e-9)


# -----------------------------------------------------------------------------
# Refused records
# -----------------------------------------------------------------------------

def test_inverted_record_fails(tmp_path, pattern):
    path = stepped(tmp_path / "r.txt", 1.0 - sequence())
    with pytest.raises(MeasurementError, match="not higher for ones than for zeros"):
        measure_eye(pattern, str(path))


def test_flat_record_fails(tmp_path, pattern):
    path = stepped(tmp_path / "r.txt", 0.0 * sequence())
    with pytest.raises(MeasurementError, match="mean swing over the bit 0 mV"):
        measure_eye(pattern, str(path))


@pytest.mark.parametrize("stop", [1.9 * 127 * T, 2 * 127 * T - 0.5 * T])
def test_truncated_record_fails(tmp_path, pattern, stop):
    path = stepped(tmp_path / "r.txt", sequence(), stop=stop)
    with pytest.raises(MeasurementError, match="before the end of the second pattern period"):
        measure_eye(pattern, str(path))


def test_record_ending_exactly_at_the_second_period_is_read(tmp_path, pattern):
    path = stepped(tmp_path / "r.txt", sequence(), stop=2 * 127 * T)
    assert measure_eye(pattern, str(path))[0] == pytest.approx(1.0, abs=1e-6)


def test_late_start_fails(tmp_path, pattern):
    path = stepped(tmp_path / "r.txt", sequence())
    lines = path.read_text().splitlines(keepends=True)
    late = [i for i, line in enumerate(lines[1:], start=1) if float(line.split()[0]) > 5e-9]
    path.write_text(lines[0] + "".join(lines[late[0]:]))
    with pytest.raises(MeasurementError, match="starts at 5.*e-09 s"):
        measure_eye(pattern, str(path))


def replace_field(path, line_number, column, text):
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[line_number].split()
    fields[column] = text
    lines[line_number] = " ".join(fields) + " \n"
    path.write_text("".join(lines))


@pytest.mark.parametrize("text, message", [
    ("abc", "'abc' is not a number"),
    ("nan", "non-finite"),
    ("1.0e+00x", "is not a number"),
])
def test_garbled_record_fails(tmp_path, pattern, text, message):
    path = stepped(tmp_path / "r.txt", sequence())
    replace_field(path, 5000, 1, text)
    with pytest.raises(MeasurementError, match=message):
        measure_eye(pattern, str(path))


def test_time_going_back_fails(tmp_path, pattern):
    path = stepped(tmp_path / "r.txt", sequence())
    lines = path.read_text().splitlines(keepends=True)
    lines[3000], lines[3001] = lines[3001], lines[3000]
    path.write_text("".join(lines))
    with pytest.raises(MeasurementError, match="time is not strictly increasing"):
        measure_eye(pattern, str(path))


def test_two_signal_columns_fail(tmp_path, pattern):
    time = synth.uneven_time(STOP, 0.1e-9)
    path = synth.write_record(tmp_path / "r.txt", "time", time,
                              [("v(out)", 0 * time), ("v(ref)", 0 * time)])
    with pytest.raises(MeasurementError, match="one signal after time, the record holds 2"):
        measure_eye(pattern, str(path))


def test_complex_signal_fails(tmp_path, pattern):
    time = synth.uneven_time(STOP, 0.1e-9)
    path = synth.link_record(tmp_path / "r.txt", time, 0 * time + 0j)
    with pytest.raises(MeasurementError, match="two columns"):
        measure_eye(pattern, str(path))


def test_wrong_scale_fails(tmp_path, pattern):
    time = synth.uneven_time(STOP, 0.1e-9)
    path = synth.write_record(tmp_path / "r.txt", "frequency", time + 1, [("v(out)", time)])
    with pytest.raises(MeasurementError, match="scale is frequency"):
        measure_eye(pattern, str(path))


def test_single_period_pattern_fails(tmp_path):
    path = tmp_path / "one.pwl"
    path.write_text(pattern_text(str(path), RATE, 1, 0.5e-6, 5.5e-6, 1e-9, seed=90))
    record = stepped(tmp_path / "r.txt", sequence())
    with pytest.raises(MeasurementError, match="the eye needs 2"):
        measure_eye(read_pattern(str(path)), str(record))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line(script, tmp_path, pattern_path):
    clean = stepped(tmp_path / "clean.txt", sequence())
    tail = stepped(tmp_path / "tail.txt", sequence() + TAIL * np.roll(sequence(), 1))
    done = script("eye.py", pattern_path, clean, "clean", tail, "tail")
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["clean_opening", "clean_phase_ns", "clean_swing_mv",
                            "tail_opening", "tail_phase_ns", "tail_swing_mv"]
    assert result["clean_opening"] == pytest.approx(1.0, abs=1e-5)
    assert result["clean_phase_ns"] == pytest.approx(5.1, abs=1e-5)
    assert result["clean_swing_mv"] == pytest.approx(200.0, rel=1e-5)
    assert result["tail_opening"] == pytest.approx(0.75 / (1 - 0.25 / 126), rel=1e-5)


def test_command_line_any_vector_name(script, tmp_path, pattern_path):
    path = stepped(tmp_path / "r.txt", sequence(), name="vdiff")
    done = script("eye.py", pattern_path, path, "link")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["link_opening"] == pytest.approx(1.0, abs=1e-5)


def test_command_line_one_bad_record_prints_nothing(capsys, tmp_path, pattern_path):
    clean = stepped(tmp_path / "clean.txt", sequence())
    inverted = stepped(tmp_path / "inverted.txt", 1.0 - sequence())
    assert main([str(pattern_path), str(clean), "clean", str(inverted), "inverted"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1
    assert err.startswith("eye.py: error: " + str(inverted))


def test_command_line_bad_pattern(capsys, tmp_path, pattern_path):
    clean = stepped(tmp_path / "clean.txt", sequence())
    text = pattern_path.read_text()
    pattern_path.write_text(text.replace("* rate", "* speed", 1))
    assert main([str(pattern_path), str(clean), "clean"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err == "eye.py: error: %s: no rate line in the comments (not written by " \
                  "prbs.py?)\n" % pattern_path


@pytest.mark.parametrize("args", [
    ["pattern.pwl", "r.txt"],
    ["pattern.pwl", "r.txt", "a", "s.txt"],
    ["pattern.pwl", "r.txt", "a", "s.txt", "a"],
    ["pattern.pwl", "r.txt", "a-b"],
    ["pattern.pwl"],
])
def test_usage_errors(capsys, args):
    with pytest.raises(SystemExit) as stop:
        main(args)
    assert stop.value.code == 2
    assert "usage:" in capsys.readouterr().err
