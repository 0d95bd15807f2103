# =============================================================================
# records.py  Strict reader for ngspice wrdata records
# =============================================================================
"""Shared reading code for records written by ngspice ``wrdata``.

The decks are expected to set ``wr_singlescale`` and ``wr_vecnames`` before
``wrdata``.  ngspice 45 then writes:

* one header line of vector names, the scale first, for example
  ``frequency v(out) v(out)`` or ``time v(out) v(ref)``;
* one line per point, every field written as ``%.8e`` and every line ending
  with a space and a newline;
* a real vector as one column, a complex vector as two adjacent columns that
  both carry the vector name (real part, then imaginary part).

Anything else is refused with a ``MeasurementError`` that says what is wrong.
"""

import math
import re
import sys

import numpy as np

# a number as wrdata prints it: mantissa with a decimal point and an exponent
_FIELD = re.compile(r"[-+]?\d+\.\d+[eE][-+]\d+\Z")
# a plain number (used only to recognise a missing header line)
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\Z")


class MeasurementError(Exception):
    """A record or a measurement that cannot be trusted."""


class Record:
    """One wrdata record: a real scale and named real or complex vectors."""

    def __init__(self, path, scale_name, scale, vectors):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self.vectors = vectors

    def __len__(self):
        return len(self.scale)

    def names(self):
        return list(self.vectors)

    def vector(self, name, kind):
        """Return vector ``name``; ``kind`` is "real" or "complex"."""
        key = name.lower()
        if key not in self.vectors:
            raise MeasurementError(
                "%s: no vector %s in the record (it holds: %s)"
                % (self.path, name, ", ".join(self.vectors) or "none"))
        values = self.vectors[key]
        is_complex = np.iscomplexobj(values)
        if kind == "complex" and not is_complex:
            raise MeasurementError(
                "%s: vector %s is written as one real column, expected a "
                "complex vector (two columns of the same name)" % (self.path, name))
        if kind == "real" and is_complex:
            raise MeasurementError(
                "%s: vector %s is written as two columns (complex), expected "
                "a real vector" % (self.path, name))
        return values


def _group_columns(path, names):
    """Map header names to (name, first column, column count)."""
    groups = []
    i = 0
    while i < len(names):
        width = 1
        while i + width < len(names) and names[i + width] == names[i]:
            width += 1
        if width > 2:
            raise MeasurementError(
                "%s: header repeats %s %d times in a row" % (path, names[i], width))
        groups.append((names[i], i, width))
        i += width
    seen = set()
    for name, _, _ in groups:
        if name in seen:
            hint = (" (the scale is repeated: write the record with "
                    "'set wr_singlescale')" if name == names[0] else "")
            raise MeasurementError(
                "%s: vector %s appears twice in the header%s" % (path, name, hint))
        seen.add(name)
    return groups


def read_text(path, what="record"):
    """Whole text of an ASCII file, or a MeasurementError that names ``what``."""
    try:
        with open(path, "r", encoding="ascii", newline="") as handle:
            return handle.read()
    except FileNotFoundError:
        raise MeasurementError("%s: no such %s" % (path, what)) from None
    except UnicodeDecodeError:
        raise MeasurementError("%s: not a text %s (non-ASCII bytes)" % (path, what)) from None
    except OSError as exc:
        raise MeasurementError("%s: cannot read %s: %s" % (path, what, exc.strerror)) from None


def read_record(path, scale_name):
    """Read a wrdata record whose scale must be called ``scale_name``."""
    text = read_text(path)

    if not text.strip():
        raise MeasurementError("%s: empty record" % path)
    if not text.endswith("\n"):
        raise MeasurementError(
            "%s: last line is not terminated (record cut mid-line?)" % path)
    lines = text[:-1].split("\n")
    while lines and not lines[-1].strip():
        lines.pop()

    names = [name.lower() for name in lines[0].split()]
    if any(_NUMBER.match(name) for name in names):
        raise MeasurementError(
            "%s: line 1 is not a header of vector names (write the record "
            "with 'set wr_vecnames')" % path)
    if len(names) < 2:
        raise MeasurementError("%s: header names no vector after the scale" % path)
    if names[0] != scale_name:
        raise MeasurementError(
            "%s: scale is %s, expected %s" % (path, names[0], scale_name))
    groups = _group_columns(path, names)
    if groups[0][2] != 1:
        raise MeasurementError("%s: scale %s is written as two columns" % (path, names[0]))

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                "%s: line %d has %d columns, the header has %d"
                % (path, number, len(fields), len(names)))
        for field in fields:
            if field.lstrip("+-").lower() in ("nan", "inf", "infinity"):
                raise MeasurementError(
                    "%s: line %d holds a non-finite value %r" % (path, number, field))
            if not _FIELD.match(field):
                raise MeasurementError(
                    "%s: line %d: %r is not a number" % (path, number, field))
        row = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError("%s: line %d holds a non-finite value" % (path, number))
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError("%s: record holds %d data lines, need at least 2"
                               % (path, len(rows)))

    data = np.array(rows, dtype=float)
    scale = data[:, 0]
    steps = np.diff(scale)
    if not np.all(steps > 0):
        bad = int(np.argmax(steps <= 0)) + 3
        raise MeasurementError(
            "%s: %s is not strictly increasing at line %d (records pasted in "
            "the wrong order, swapped columns or a repeated point?)"
            % (path, scale_name, bad))

    vectors = {}
    for name, first, width in groups[1:]:
        if width == 2:
            vectors[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            vectors[name] = data[:, first]
    return Record(path, names[0], scale, vectors)


def worst(values, sense):
    """Worst of ``values``: "min" lowest, "max" highest, "abs" largest magnitude.

    With "abs" the value is returned with its sign; on a tie of magnitudes the
    first one in the list wins.
    """
    values = [float(value) for value in values]
    if not values:
        raise ValueError("worst() of an empty list")
    if any(math.isnan(value) for value in values):
        raise ValueError("worst() of a list holding NaN")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    if sense == "abs":
        return max(values, key=abs)
    raise ValueError("worst(): sense must be 'min', 'max' or 'abs', not %r" % (sense,))


def print_figures(figures):
    """Print figures as ``name = number`` lines."""
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


def run(prog, measure):
    """Run ``measure()`` and turn a MeasurementError into exit status 1."""
    try:
        figures = measure()
    except MeasurementError as exc:
        print("%s: error: %s" % (prog, exc), file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
