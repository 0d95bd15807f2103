# =============================================================================
# eye.py  Eye opening of PRBS7 link records
# =============================================================================
"""Vertical eye opening of transient records driven by a prbs.py pattern.

Each record holds ``time`` and one real signal (the bench writes
``v(out)-v(ref)``), from time 0 to at least the end of the second pattern
period.  The first period is dropped.  Every bit k of the second period is
sampled at k T + phase by linear interpolation, for 200 phases over one bit
from the latency (0 unless --latency is given).  At each phase the opening is

    (lowest one - highest zero) / (mean of the ones - mean of the zeros)

so a clean eye reads 1 and a closed eye reads below 0.  The phase with the
largest opening is reported.  A signal whose ones are not above its zeros on
average is refused, because OUT rises with light.

Usage: eye.py PATTERN RECORD NAME [RECORD NAME ...] [--latency SECONDS]

Prints NAME_opening, NAME_phase_ns (from the start of the bit at the light
source) and NAME_swing_mv for each record.  The latency is the front end's
delay allowed before the window; it must be under one bit, so that a record
a whole bit late still reads wrong bits.
"""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prbs import LENGTH, read_pattern  # noqa: E402
from records import MeasurementError, read_record, run  # noqa: E402

PHASES = 200
START_TOLERANCE = 1e-6   # of one bit
END_TOLERANCE = 1e-9     # of the second period's end time
TIE = 1e-9
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


def _best_phase(opening):
    """Index of the largest opening.

    Exact ties are common on a flat eye (sharp edges, no noise), so the middle
    of the widest run of tied phases is taken. The first tied phase would sit
    just after the edge, where the eye is least robust.
    """
    tied = opening >= np.max(opening) - TIE
    steps = np.diff(np.concatenate(([0], tied.astype(np.int8), [0])))
    starts = np.flatnonzero(steps == 1)
    stops = np.flatnonzero(steps == -1)
    widest = int(np.argmax(stops - starts))
    return int((starts[widest] + stops[widest]) // 2)


def measure_eye(pattern, path, latency=0.0):
    """Return (opening, phase in s, mean swing in V) of the record at ``path``."""
    if pattern.periods < 2:
        raise MeasurementError(
            "%s: pattern holds %d period, the eye needs 2 (the first is dropped)"
            % (pattern.path, pattern.periods))
    period = 1.0 / pattern.rate
    if not 0.0 <= latency < period:
        raise MeasurementError("latency %g s is not within [0, one bit of %g s)"
                               % (latency, period))

    # record
    record = read_record(path, "time")
    names = record.names()
    if len(names) != 1:
        raise MeasurementError("%s: expected one signal after time, the record holds %d (%s)"
                               % (path, len(names), ", ".join(names)))
    signal = record.vector(names[0], "real")
    time = record.scale
    if time[0] > START_TOLERANCE * period:
        raise MeasurementError("%s: record starts at %g s, the pattern starts at 0 s"
                               % (path, time[0]))
    end = 2 * LENGTH * period + latency
    if time[-1] < end * (1.0 - END_TOLERANCE):
        raise MeasurementError(
            "%s: record ends at %g s, before the end of the second pattern period at %g s "
            "(truncated run?)" % (path, time[-1], end))

    # samples of the second period, one row per bit
    phases = latency + np.arange(PHASES) * (period / PHASES)
    starts = (LENGTH + np.arange(LENGTH)) * period
    samples = np.interp(starts[:, None] + phases[None, :], time, signal)
    ones = samples[pattern.bits == 1]
    zeros = samples[pattern.bits == 0]

    # opening at each phase; phases without a positive swing cannot be the best
    swing = ones.mean(axis=0) - zeros.mean(axis=0)
    if not np.mean(swing) > 0:
        raise MeasurementError(
            "%s: %s is not higher for ones than for zeros (mean swing over the bit "
            "%.4g mV); an output that rises with light is expected (inverted, or late "
            "by a whole bit?)" % (path, names[0], 1e3 * np.mean(swing)))
    opening = np.full(PHASES, -np.inf)
    positive = swing > 0
    opening[positive] = ((ones.min(axis=0) - zeros.max(axis=0))[positive]
                         / swing[positive])
    best = _best_phase(opening)
    return float(opening[best]), float(phases[best]), float(swing[best])


def measure_eyes(pattern_path, pairs, latency=0.0):
    """Figures of every (record, name) pair against one pattern file."""
    pattern = read_pattern(pattern_path)
    figures = {}
    for path, name in pairs:
        opening, phase, swing = measure_eye(pattern, path, latency)
        figures[name + "_opening"] = opening
        figures[name + "_phase_ns"] = phase * 1e9
        figures[name + "_swing_mv"] = swing * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="eye.py", description="Vertical eye opening of PRBS7 link records.")
    parser.add_argument("pattern", help="pattern file written by prbs.py")
    parser.add_argument("pairs", nargs="+", metavar="RECORD NAME",
                        help="wrdata record (time and one signal) and its figure name")
    parser.add_argument("--latency", type=float, default=0.0,
                        help="front-end delay in s before the one-bit window, under one bit")
    args = parser.parse_args(argv)
    if len(args.pairs) % 2:
        parser.error("records and names must come in pairs (RECORD NAME ...)")
    pairs = list(zip(args.pairs[0::2], args.pairs[1::2]))
    names = [name for _, name in pairs]
    for name in names:
        if not NAME.match(name):
            parser.error("name %r is not a word of letters, digits and underscores" % name)
    if len(set(names)) != len(names):
        parser.error("every record needs its own name")
    return run(parser.prog, lambda: measure_eyes(args.pattern, pairs, args.latency))


if __name__ == "__main__":
    sys.exit(main())
