# =============================================================================
# offset.py  Dark output offset of both ranges
# =============================================================================
"""Dark offset OUT - REF of the high and the low range.

Each record is a dark transient holding ``time``, the real ``v(out)`` and the
real ``v(ref)``.  The offset is the time-weighted mean of OUT - REF over the
last ``--window`` seconds.  A record whose OUT - REF still drifts across that
window by more than 0.5 mV (least-squares line over the window) is refused as
not settled.

Usage: offset.py HIGH_RECORD LOW_RECORD [--window 1e-6]

Prints offset_high_mv and offset_low_mv.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import MeasurementError, read_record, run  # noqa: E402

OUTPUT_VECTOR = "v(out)"
REFERENCE_VECTOR = "v(ref)"
MAX_DRIFT = 0.5e-3
GRID = 4096


def measure_offset(path, window=1e-6):
    """Return (offset, drift) of OUT - REF in volts over the last ``window``."""
    if not window > 0:
        raise MeasurementError("--window must be positive")
    record = read_record(path, "time")
    time = record.scale
    diff = record.vector(OUTPUT_VECTOR, "real") - record.vector(REFERENCE_VECTOR, "real")
    span = time[-1] - time[0]
    if span < window * (1.0 - 1e-9):
        raise MeasurementError("%s: record spans %g s, shorter than the %g s window"
                               % (path, span, window))
    start = time[-1] - window

    # time-weighted mean: the points inside the window plus its start point
    keep = time > start
    t = np.concatenate(([start], time[keep]))
    d = np.concatenate(([np.interp(start, time, diff)], diff[keep]))
    offset = float(np.sum(0.5 * (d[1:] + d[:-1]) * np.diff(t)) / window)

    # drift: least-squares line through a uniform resampling of the window
    grid = np.linspace(start, time[-1], GRID)
    slope = np.polyfit(grid - start, np.interp(grid, time, diff), 1)[0]
    drift = float(slope * window)
    if abs(drift) > MAX_DRIFT:
        raise MeasurementError(
            "%s: OUT - REF drifts by %.3g mV across the last %g s (limit %g mV): "
            "not settled" % (path, drift * 1e3, window, MAX_DRIFT * 1e3))
    return offset, drift


def measure_offsets(high_path, low_path, window=1e-6):
    """Return offset_high_mv and offset_low_mv."""
    high, _ = measure_offset(high_path, window)
    low, _ = measure_offset(low_path, window)
    return {"offset_high_mv": high * 1e3, "offset_low_mv": low * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="offset.py",
        description="Dark offset OUT - REF of the high and the low range.")
    parser.add_argument("high_record", help="dark transient of the high range")
    parser.add_argument("low_record", help="dark transient of the low range")
    parser.add_argument("--window", type=float, default=1e-6,
                        help="averaging window at the end of each record in s (default 1e-6)")
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure_offsets(
        args.high_record, args.low_record, args.window))


if __name__ == "__main__":
    sys.exit(main())
