# =============================================================================
# test_thd.py  Tests of the transient THD measurement
# =============================================================================

import math

import numpy as np
import pytest

import synth
from conftest import figures
from records import MeasurementError
from thd import measure_thd

F = 4e6
HARMONICS = ((2, -46.0, 0.7), (3, -52.0, -1.1))
EXACT = synth.exact_thd_dbc(HARMONICS)          # -45.03 dBc


def test_exact_sum_is_what_we_think():
    assert EXACT == pytest.approx(10 * math.log10(10 ** -4.6 + 10 ** -5.2))
    assert EXACT == pytest.approx(-45.03, abs=0.01)


@pytest.fixture
def tone(tmp_path):
    return synth.tone_record(tmp_path / "tone.txt", F, harmonics=HARMONICS)


def test_known_harmonics(tone):
    result = measure_thd(str(tone), F)
    assert result["thd_dbc"] == pytest.approx(EXACT, abs=0.3)
    assert result["current_pp_ua"] == pytest.approx(6.0, rel=0.002)
    assert result["current_mean_ua"] == pytest.approx(3.0, rel=0.002)


def test_single_harmonic_level(tmp_path):
    path = synth.tone_record(tmp_path / "tone.txt", F, harmonics=((5, -60.0, 0.3),))
    assert measure_thd(str(path), F)["thd_dbc"] == pytest.approx(-60.0, abs=0.3)


def test_harmonic_beyond_count_is_ignored(tmp_path):
    path = synth.tone_record(tmp_path / "tone.txt", F,
                             harmonics=((2, -50.0, 0.0), (11, -30.0, 0.0)))
    assert measure_thd(str(path), F, harmonics=9)["thd_dbc"] == pytest.approx(-50.0, abs=0.3)


def test_flipped_harmonic_sign_gives_same_thd(tmp_path, tone):
    flipped = tuple((n, level, phase + math.pi) for n, level, phase in HARMONICS)
    path = synth.tone_record(tmp_path / "flipped.txt", F, harmonics=flipped)
    assert measure_thd(str(path), F)["thd_dbc"] == pytest.approx(
        measure_thd(str(tone), F)["thd_dbc"], abs=0.01)


def test_inverted_output_gives_same_thd(tmp_path, tone):
    path = synth.tone_record(tmp_path / "inverted.txt", F, harmonics=HARMONICS, invert=True)
    assert measure_thd(str(path), F)["thd_dbc"] == pytest.approx(
        measure_thd(str(tone), F)["thd_dbc"], abs=0.01)


def test_uses_last_whole_periods(tmp_path):
    # a start-up burst in the first periods must not leak into the result
    path = synth.tone_record(tmp_path / "tone.txt", F, cycles=12.6, harmonics=HARMONICS)
    lines = path.read_text().splitlines()
    out = [lines[0]]
    for line in lines[1:]:
        t, v, i = (float(x) for x in line.split())
        if t < 3.0 / F:
            v += 0.2 * math.sin(2 * math.pi * 2 * F * t)
        out.append("".join("% .8e " % x for x in (t, v, i)))
    path.write_text("\n".join(out) + "\n")
    assert measure_thd(str(path), F)["thd_dbc"] == pytest.approx(EXACT, abs=0.3)


def test_wrong_current_pp_fails(tmp_path):
    path = synth.tone_record(tmp_path / "tone.txt", F, harmonics=HARMONICS, current_pp=5.4e-6)
    with pytest.raises(MeasurementError, match="peak-to-peak"):
        measure_thd(str(path), F)


def test_wrong_current_mean_fails(tmp_path):
    path = synth.tone_record(tmp_path / "tone.txt", F, harmonics=HARMONICS, current_mean=3.1e-6)
    with pytest.raises(MeasurementError, match="mean"):
        measure_thd(str(path), F)


def test_reversed_current_fails(tmp_path):
    path = synth.tone_record(tmp_path / "tone.txt", F, harmonics=HARMONICS, current_mean=-3e-6)
    with pytest.raises(MeasurementError, match="mean"):
        measure_thd(str(path), F)


def test_current_within_two_percent_passes(tmp_path):
    path = synth.tone_record(tmp_path / "tone.txt", F, harmonics=HARMONICS,
                             current_pp=6.1e-6, current_mean=2.95e-6)
    result = measure_thd(str(path), F)
    assert result["current_pp_ua"] == pytest.approx(6.1, rel=0.002)


def test_other_current_vector(tmp_path):
    path = synth.tone_record(tmp_path / "tone.txt", F, harmonics=HARMONICS, current_name="i_pd")
    with pytest.raises(MeasurementError, match="no vector i_light"):
        measure_thd(str(path), F)
    assert measure_thd(str(path), F, current_vector="i_pd")["thd_dbc"] == pytest.approx(
        EXACT, abs=0.3)


def test_too_few_periods_fails(tmp_path):
    path = synth.tone_record(tmp_path / "tone.txt", F, cycles=7.5, harmonics=HARMONICS)
    with pytest.raises(MeasurementError, match="fewer than the 8 periods"):
        measure_thd(str(path), F)


def test_wrong_frequency_needs_more_periods(tone):
    with pytest.raises(MeasurementError, match="fewer than"):
        measure_thd(str(tone), 1e6)


def test_segments_pasted_in_wrong_order_fail(tone):
    lines = tone.read_text().splitlines()
    half = len(lines) // 2
    tone.write_text("\n".join([lines[0]] + lines[half:] + lines[1:half]) + "\n")
    with pytest.raises(MeasurementError, match="time is not strictly increasing"):
        measure_thd(str(tone), F)


def test_cut_mid_line_fails(tone):
    text = tone.read_text()
    tone.write_text(text[:-9])
    with pytest.raises(MeasurementError, match="cut mid-line"):
        measure_thd(str(tone), F)


def test_command_line(script, tone):
    done = script("thd.py", tone, "--frequency", "4e6", "--periods", "8", "--harmonics", "9",
                  "--current-vector", "i_light", "--current-pp", "6e-6",
                  "--current-mean", "3e-6")
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert list(result) == ["thd_dbc", "current_pp_ua", "current_mean_ua"]
    assert result["thd_dbc"] == pytest.approx(EXACT, abs=0.3)


def test_command_line_wrong_light_fails(script, tmp_path):
    path = synth.tone_record(tmp_path / "tone.txt", F, harmonics=HARMONICS, current_pp=5.4e-6)
    done = script("thd.py", path, "--frequency", "4e6")
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.count("\n") == 1 and "peak-to-peak" in done.stderr


def test_uniform_and_uneven_sampling_agree(tmp_path):
    a = synth.tone_record(tmp_path / "a.txt", F, harmonics=HARMONICS, seed=3)
    b = synth.tone_record(tmp_path / "b.txt", F, harmonics=HARMONICS, seed=4,
                          points_per_cycle=333)
    assert np.isclose(measure_thd(str(a), F)["thd_dbc"], measure_thd(str(b), F)["thd_dbc"],
                      atol=0.05)
