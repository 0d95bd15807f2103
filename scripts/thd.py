# =============================================================================
# thd.py  Total harmonic distortion from a transient record
# =============================================================================
"""THD of v(out) over the last whole periods of a transient record.

The record holds ``time``, the real ``v(out)`` and the photocurrent as a real
vector in amperes.  The last ``--periods`` periods of the fundamental are
resampled on a uniform power-of-two grid (linear interpolation) and the
harmonic powers are read from the FFT bins at whole multiples of the
fundamental.  The photocurrent over the same window must match its stated
peak-to-peak and mean within 2 %, so a bench that delivers the wrong light
cannot pass.

Usage: thd.py RECORD --frequency 4e6 [--periods 8] [--harmonics 9]
              [--current-vector i_light] [--current-pp 6e-6 --current-mean 3e-6]

Prints thd_dbc, current_pp_ua and current_mean_ua.
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import MeasurementError, read_record, run  # noqa: E402

OUTPUT_VECTOR = "v(out)"
CURRENT_TOLERANCE = 0.02
MIN_GRID = 4096
MAX_GRID = 1 << 20
THD_FLOOR = 1e-30  # -300 dBc, printed for a spotless tone


def _grid_size(points_in_window, periods, harmonics):
    """Power of two above the record density and the highest harmonic."""
    need = max(MIN_GRID, 2 * points_in_window, 8 * periods * harmonics)
    return min(MAX_GRID, 1 << int(math.ceil(math.log2(need))))


def measure_thd(path, frequency, periods=8, harmonics=9, current_vector="i_light",
                current_pp=6e-6, current_mean=3e-6):
    """Return thd_dbc, current_pp_ua and current_mean_ua of the record at ``path``."""
    if not frequency > 0:
        raise MeasurementError("--frequency must be positive")
    if periods < 1:
        raise MeasurementError("--periods must be at least 1")
    if harmonics < 2:
        raise MeasurementError("--harmonics must be at least 2")
    if not current_pp > 0:
        raise MeasurementError("--current-pp must be positive")

    record = read_record(path, "time")
    time = record.scale
    vout = record.vector(OUTPUT_VECTOR, "real")
    current = record.vector(current_vector, "real")

    window = periods / frequency
    span = time[-1] - time[0]
    if span < window * (1.0 - 1e-9):
        raise MeasurementError(
            "%s: record spans %g s, fewer than the %d periods (%g s) asked at %g Hz"
            % (path, span, periods, window, frequency))
    start = time[-1] - window
    inside = np.count_nonzero(time >= start)
    n = _grid_size(inside, periods, harmonics)
    if harmonics * periods >= n // 2:
        raise MeasurementError("--harmonics %d over %d periods does not fit the FFT grid"
                               % (harmonics, periods))
    grid = start + np.arange(n) * (window / n)
    v = np.interp(grid, time, vout)
    i = np.interp(grid, time, current)

    spectrum = np.fft.rfft(v - np.mean(v))
    power = np.abs(spectrum) ** 2
    fundamental = power[periods]
    if not fundamental > 0:
        raise MeasurementError("%s: no fundamental at %g Hz in %s"
                               % (path, frequency, OUTPUT_VECTOR))
    distortion = sum(power[h * periods] for h in range(2, harmonics + 1))
    thd_dbc = 10.0 * math.log10(max(distortion / fundamental, THD_FLOOR))

    # the photocurrent over the same window: the raw points and the grid
    samples = np.concatenate((current[time >= start], i))
    measured_pp = float(np.max(samples) - np.min(samples))
    measured_mean = float(np.mean(i))
    if abs(measured_pp - current_pp) > CURRENT_TOLERANCE * current_pp:
        raise MeasurementError(
            "%s: photocurrent %s is %.4g A peak-to-peak, stated %.4g A (more "
            "than %g %% off)" % (path, current_vector, measured_pp, current_pp,
                                 100 * CURRENT_TOLERANCE))
    mean_tolerance = CURRENT_TOLERANCE * (abs(current_mean) if current_mean else current_pp)
    if abs(measured_mean - current_mean) > mean_tolerance:
        raise MeasurementError(
            "%s: photocurrent %s has a mean of %.4g A, stated %.4g A (more "
            "than %g %% off)" % (path, current_vector, measured_mean, current_mean,
                                 100 * CURRENT_TOLERANCE))

    return {
        "thd_dbc": thd_dbc,
        "current_pp_ua": measured_pp * 1e6,
        "current_mean_ua": measured_mean * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="thd.py",
        description="THD of v(out) over the last whole periods of a transient record.")
    parser.add_argument("record", help="wrdata record: time, v(out) and the photocurrent")
    parser.add_argument("--frequency", type=float, required=True,
                        help="fundamental frequency in Hz")
    parser.add_argument("--periods", type=int, default=8,
                        help="whole periods at the end of the record to analyse (default 8)")
    parser.add_argument("--harmonics", type=int, default=9,
                        help="highest harmonic counted (default 9)")
    parser.add_argument("--current-vector", default="i_light",
                        help="photocurrent vector in amperes (default i_light)")
    parser.add_argument("--current-pp", type=float, default=6e-6,
                        help="stated photocurrent peak-to-peak in A (default 6e-6)")
    parser.add_argument("--current-mean", type=float, default=3e-6,
                        help="stated photocurrent mean in A (default 3e-6)")
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure_thd(
        args.record, args.frequency, args.periods, args.harmonics,
        args.current_vector, args.current_pp, args.current_mean))


if __name__ == "__main__":
    sys.exit(main())
