# =============================================================================
# prbs.py  PRBS7 light pattern for the link benches
# =============================================================================
"""PRBS7 photocurrent pattern as an ngspice PWL source at node ``light``.

The sequence comes from a 7-bit Fibonacci LFSR with the polynomial
x^7 + x^6 + 1, so bit n is bit n-7 XOR bit n-6.  The seed is the initial
register, and the first seven bits are the seed read from its bit 6 down to
its bit 0.  Every nonzero seed gives the same 127-bit cycle, started at a
different place.

Bit k occupies [k T, (k + 1) T) with T = 1 / rate.  A change of level ramps
linearly from k T for ``--edge`` seconds, and only the corner points are
written.  Node light takes 1 V per uA of photocurrent.  The parameters and one
period of bits are repeated as ``* key value unit`` comment lines, which
read_pattern() parses back for eye.py.

Usage: prbs.py --rate 100e6 --out benches/link/prbs7_100m.pwl [--periods 2]
               [--low 0.5e-6] [--high 5.5e-6] [--edge 1e-9] [--seed 90]
"""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import MeasurementError, read_text  # noqa: E402

LENGTH = 127
DEFAULT_SEED = 0x5A
VOLTS_PER_AMP = 1e6
RULE = "* " + "=" * 77

# comment fields of a pattern file and their units
FIELDS = [
    ("rate",    "bit/s"),
    ("seed",    ""),
    ("periods", ""),
    ("low",     "A"),
    ("high",    "A"),
    ("edge",    "s"),
    ("bits",    ""),
]


# -----------------------------------------------------------------------------
# Sequence and points
# -----------------------------------------------------------------------------

def prbs7(seed=DEFAULT_SEED, count=LENGTH):
    """``count`` bits of PRBS7 from the register ``seed`` (1 to 127)."""
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError("seed must be an integer, got %r" % (seed,))
    if not 1 <= seed <= 0x7F:
        raise ValueError("seed must be 1 to 127 (a nonzero 7-bit register), got %d" % seed)
    state = int(seed)
    bits = np.zeros(count, dtype=np.int8)
    for n in range(count):
        bits[n] = (state >> 6) & 1
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def check_parameters(rate, periods, low, high, edge):
    """Raise ValueError for a pattern that cannot be written."""
    values = {"rate": rate, "low": low, "high": high, "edge": edge}
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError("%s must be finite, got %r" % (name, value))
    if not rate > 0:
        raise ValueError("rate must be positive, got %g bit/s" % rate)
    if periods < 1:
        raise ValueError("periods must be at least 1, got %d" % periods)
    if low < 0:
        raise ValueError("low must not be negative, got %g A" % low)
    if not high > low:
        raise ValueError("high (%g A) must be above low (%g A)" % (high, low))
    if not 0 < edge < 1.0 / rate:
        raise ValueError("edge must be above 0 and below one bit (%g s), got %g s"
                         % (1.0 / rate, edge))


def pwl_points(bits, rate, periods, low, high, edge):
    """Corner times in s and levels in V of ``periods`` repeats of ``bits``."""
    sequence = np.tile(np.asarray(bits), periods)
    levels = np.where(sequence == 1, high, low) * VOLTS_PER_AMP
    times = [0.0]
    values = [levels[0]]
    for k in np.flatnonzero(np.diff(sequence)) + 1:
        times += [k / rate, k / rate + edge]
        values += [levels[k - 1], levels[k]]
    return np.array(times), np.array(values)


# -----------------------------------------------------------------------------
# Pattern file
# -----------------------------------------------------------------------------

def pattern_text(name, rate, periods, low, high, edge, seed=DEFAULT_SEED):
    """Text of the include file ``name`` (the banner shows only its base name)."""
    check_parameters(rate, periods, low, high, edge)
    bits = prbs7(seed)
    values = {
        "rate":    "%.12g" % rate,
        "seed":    "%d" % seed,
        "periods": "%d" % periods,
        "low":     "%.12g" % low,
        "high":    "%.12g" % high,
        "edge":    "%.12g" % edge,
        "bits":    "".join(str(bit) for bit in bits),
    }
    lines = [
        RULE,
        "* %s  PRBS7 light pattern, written by scripts/prbs.py" % os.path.basename(name),
        RULE,
        "* Edit scripts/prbs.py and rerun it rather than editing this file.",
        "* Node light takes 1 V per uA of photocurrent.",
    ]
    for key, unit in FIELDS:
        lines.append(("* %-8s %s %s" % (key, values[key], unit)).rstrip())
    lines += ["", "vlight light 0 pwl("]
    times, levels = pwl_points(bits, rate, periods, low, high, edge)
    for time, level in zip(times, levels):
        lines.append("+ %-14s %.12g" % ("%.12g" % time, level))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


class Pattern:
    """Parameters, one period of bits and the PWL points of a pattern file."""

    def __init__(self, path, fields, bits, times, levels):
        self.path = path
        self.rate = fields["rate"]
        self.seed = fields["seed"]
        self.periods = fields["periods"]
        self.low = fields["low"]
        self.high = fields["high"]
        self.edge = fields["edge"]
        self.bits = bits
        self.times = times
        self.levels = levels


def _field_value(path, key, text):
    if key in ("seed", "periods"):
        if not text.isdigit():
            raise MeasurementError("%s: %s %r is not a whole number" % (path, key, text))
        return int(text)
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError("%s: %s %r is not a number" % (path, key, text)) from None
    if not math.isfinite(value):
        raise MeasurementError("%s: %s %r is not finite" % (path, key, text))
    return value


def _bits_value(path, text):
    if any(char not in "01" for char in text):
        bad = sorted(set(char for char in text if char not in "01"))
        raise MeasurementError("%s: bits line holds characters other than 0 and 1 (%s)"
                               % (path, " ".join(repr(char) for char in bad)))
    if len(text) != LENGTH:
        raise MeasurementError("%s: bits line holds %d bits, one PRBS7 period is %d"
                               % (path, len(text), LENGTH))
    return np.array([int(char) for char in text], dtype=np.int8)


def _pwl_lines(path, numbered):
    """Points of the source; ``numbered`` is a list of (line number, text)."""
    if not numbered or " ".join(numbered[0][1].lower().split()) != "vlight light 0 pwl(":
        raise MeasurementError("%s: no 'vlight light 0 pwl(' line after the comments" % path)
    times, levels = [], []
    for number, text in numbered[1:]:
        fields = text.split()
        if fields == ["+", ")"]:
            if number != numbered[-1][0]:
                raise MeasurementError("%s: line %d: text after the closing '+ )'"
                                       % (path, number))
            return np.array(times), np.array(levels)
        if len(fields) != 3 or fields[0] != "+":
            raise MeasurementError("%s: line %d is not a '+ time value' point" % (path, number))
        try:
            times.append(float(fields[1]))
            levels.append(float(fields[2]))
        except ValueError:
            raise MeasurementError("%s: line %d: point %s %s is not numeric"
                                   % (path, number, fields[1], fields[2])) from None
    raise MeasurementError("%s: the pwl source has no closing '+ )' line (cut short?)" % path)


def read_pattern(path):
    """Read a pattern file written by pattern_text(); refuse anything else."""
    text = read_text(path, "pattern file").replace("\r\n", "\n")

    # comment fields
    units = dict(FIELDS)
    fields = {}
    bits = None
    netlist = []
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] != "*":
            netlist.append((number, line))
            continue
        if len(words) < 2 or words[1] not in units:
            continue
        key = words[1]
        if key in fields:
            raise MeasurementError("%s: line %d: %s is given twice" % (path, number, key))
        expected = 3 + (1 if units[key] else 0)
        if len(words) != expected or (units[key] and words[3] != units[key]):
            raise MeasurementError("%s: line %d: expected '* %s VALUE%s'"
                                   % (path, number, key, " " + units[key] if units[key] else ""))
        if key == "bits":
            bits = _bits_value(path, words[2])
            fields[key] = words[2]
        else:
            fields[key] = _field_value(path, key, words[2])
    missing = [key for key, _ in FIELDS if key not in fields]
    if missing:
        raise MeasurementError("%s: no %s line in the comments (not written by prbs.py?)"
                               % (path, ", ".join(missing)))

    # the fields must describe a valid pattern, and the bits must be its PRBS7
    try:
        check_parameters(fields["rate"], fields["periods"], fields["low"], fields["high"],
                         fields["edge"])
        expected_bits = prbs7(fields["seed"])
    except ValueError as exc:
        raise MeasurementError("%s: %s" % (path, exc)) from None
    if not np.array_equal(bits, expected_bits):
        raise MeasurementError("%s: bits line is not the PRBS7 period of seed %d"
                               % (path, fields["seed"]))

    # the source must follow the fields
    times, levels = _pwl_lines(path, netlist)
    want_times, want_levels = pwl_points(bits, fields["rate"], fields["periods"],
                                         fields["low"], fields["high"], fields["edge"])
    if len(times) != len(want_times):
        raise MeasurementError("%s: pwl source holds %d points, the bits line gives %d"
                               % (path, len(times), len(want_times)))
    wrong = ~(np.isclose(times, want_times, rtol=0, atol=1e-6 / fields["rate"])
              & np.isclose(levels, want_levels, rtol=1e-9, atol=1e-12))
    if np.any(wrong):
        first = int(np.argmax(wrong))
        raise MeasurementError(
            "%s: pwl point %d is (%g s, %g V), the bits line gives (%g s, %g V)"
            % (path, first + 1, times[first], levels[first], want_times[first],
               want_levels[first]))
    return Pattern(path, fields, bits, times, levels)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="prbs.py", description="PRBS7 photocurrent pattern as an ngspice PWL source.")
    parser.add_argument("--rate", type=float, required=True, help="bit rate in bit/s")
    parser.add_argument("--out", required=True, help="include file to write")
    parser.add_argument("--periods", type=int, default=2,
                        help="127-bit periods to write (default 2)")
    parser.add_argument("--low", type=float, default=0.5e-6,
                        help="photocurrent of a zero in A (default 0.5e-6)")
    parser.add_argument("--high", type=float, default=5.5e-6,
                        help="photocurrent of a one in A (default 5.5e-6)")
    parser.add_argument("--edge", type=float, default=1e-9,
                        help="ramp time of a change of level in s (default 1e-9)")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=DEFAULT_SEED,
                        help="initial LFSR register, 1 to 127 (default 90, 0x5A)")
    args = parser.parse_args(argv)
    try:
        text = pattern_text(args.out, args.rate, args.periods, args.low, args.high,
                            args.edge, args.seed)
    except ValueError as exc:
        parser.error(str(exc))
    folder = os.path.dirname(args.out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(args.out, "w", encoding="ascii") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
