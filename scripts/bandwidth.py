# =============================================================================
# bandwidth.py  -3 dB bandwidth and transimpedance from an AC record
# =============================================================================
"""Transimpedance, -3 dB bandwidth and peaking from an AC record.

The record holds ``frequency`` and the complex ``v(out)`` for a drive at the
node ``light``; one volt of light is ``--amps-per-volt`` amperes of
photocurrent, so the transimpedance in ohms is |v(out)| / amps-per-volt.

Usage: bandwidth.py RECORD [--amps-per-volt 1e-6] [--reference-hz 1e5]

Prints tz_kohm, bw_mhz and peaking_db.
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import MeasurementError, read_record, run  # noqa: E402

OUTPUT_VECTOR = "v(out)"
MINUS_3DB = 20.0 * math.log10(math.sqrt(0.5))


def measure_bandwidth(path, amps_per_volt=1e-6, reference_hz=1e5):
    """Return tz_kohm, bw_mhz and peaking_db of the record at ``path``."""
    if not amps_per_volt > 0:
        raise MeasurementError("--amps-per-volt must be positive")
    if not reference_hz > 0:
        raise MeasurementError("--reference-hz must be positive")
    record = read_record(path, "frequency")
    freq = record.scale
    if freq[0] <= 0:
        raise MeasurementError("%s: frequency must be positive, first point is %g Hz"
                               % (path, freq[0]))
    tz = np.abs(record.vector(OUTPUT_VECTOR, "complex")) / amps_per_volt
    if np.any(tz <= 0):
        raise MeasurementError("%s: |%s| is zero at some frequency" % (path, OUTPUT_VECTOR))
    if not freq[0] <= reference_hz <= freq[-1]:
        raise MeasurementError(
            "%s: reference %g Hz is outside the record (%g Hz to %g Hz)"
            % (path, reference_hz, freq[0], freq[-1]))

    logf = np.log10(freq)
    db = 20.0 * np.log10(tz)
    log_ref = math.log10(reference_hz)
    ref_db = float(np.interp(log_ref, logf, db))
    target_db = ref_db + MINUS_3DB

    # the response from the reference upwards, starting at the reference itself
    above = freq > reference_hz
    seg_logf = np.concatenate(([log_ref], logf[above]))
    seg_db = np.concatenate(([ref_db], db[above]))
    below = np.nonzero(seg_db <= target_db)[0]
    below = below[below > 0]
    if below.size == 0:
        raise MeasurementError(
            "%s: the record ends at %g Hz before the response falls 3 dB below "
            "its value at %g Hz (truncated record?)" % (path, freq[-1], reference_hz))
    k = int(below[0])
    x0, x1 = seg_logf[k - 1], seg_logf[k]
    y0, y1 = seg_db[k - 1], seg_db[k]
    log_bw = x0 + (target_db - y0) * (x1 - x0) / (y1 - y0)
    peaking = max(0.0, float(np.max(seg_db)) - ref_db)

    return {
        "tz_kohm": 10.0 ** (ref_db / 20.0) / 1e3,
        "bw_mhz": 10.0 ** float(log_bw) / 1e6,
        "peaking_db": peaking,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="bandwidth.py",
        description="Transimpedance, -3 dB bandwidth and peaking from an AC record.")
    parser.add_argument("record", help="wrdata record: frequency and complex v(out)")
    parser.add_argument("--amps-per-volt", type=float, default=1e-6,
                        help="photocurrent per volt at node light (default 1e-6)")
    parser.add_argument("--reference-hz", type=float, default=1e5,
                        help="frequency where the transimpedance is read (default 1e5)")
    args = parser.parse_args(argv)
    return run(parser.prog, lambda: measure_bandwidth(
        args.record, args.amps_per_volt, args.reference_hz))


if __name__ == "__main__":
    sys.exit(main())
