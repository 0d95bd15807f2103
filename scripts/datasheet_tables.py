# =============================================================================
# datasheet_tables.py  Generates the datasheet's tables of signed-off rows
# =============================================================================
"""Write the tables of doc/datasheet_rows.rst from a sign-off run.

Usage: datasheet_tables.py VALUES.csv CONFIG.toml OUTPUT.rst --run "TEXT"

VALUES.csv is spec/values.csv of `signoff run` (one line for each row and
corner), CONFIG.toml the configuration whose rows it judged, with its
includes. TEXT names the run. This script generated doc/datasheet_rows.rst
(make datasheet).
"""

import argparse
import csv
import os
import sys
import tomllib

# what each bench simulates; the four drawn blocks are extracted in every
# transistor run
SOURCES = {
    "model": "model and extraction",
    "chain": "extraction and RTL",
    "logic": "RTL",
    "flow":  "routed layout",
}

# rows that simulate no SPICE corner, which values.csv files under tt
CORNERS = {
    "logic_bench":     "none",
    "logic_reset":     "none",
    "flow_slack_slow": "slow",
    "flow_slack_fast": "fast",
    "flow_routing":    "none",
}
TRANSISTORS = "extraction"


class TableError(Exception):
    pass


def read_rows(config_path, locked=False):
    """Return the [[spec]] tables of a configuration and of its includes.

    Rows of an included limits file are marked as locked.
    """
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    include = config.get("include", [])
    for path in [include] if isinstance(include, str) else include:
        rows += read_rows(path, locked=True)
    return rows + [dict(row, locked=locked) for row in config.get("spec", [])]


def read_values(values_path):
    """Return {row: [(corner, value, unit)]} from a values.csv."""
    values = {}
    with open(values_path, newline="") as handle:
        for line in csv.DictReader(handle):
            try:
                value = float(line["value"])
            except (KeyError, ValueError):
                raise TableError("%s: no number in %r" % (values_path, line))
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    return values


def limit_text(row):
    if "min" in row and "max" in row:
        return "%g to %g" % (row["min"], row["max"])
    if "min" in row:
        return "at least %g" % row["min"]
    if "max" in row:
        return "at most %g" % row["max"]
    return "reported"


def worst(row, entries):
    """Return (corner, value, margin) of the entry nearest its limit."""
    def margin(value):
        sides = []
        if "min" in row:
            sides.append(value - row["min"])
        if "max" in row:
            sides.append(row["max"] - value)
        return min(sides) if sides else None

    if "min" not in row and "max" not in row:
        corner, value, _ = min(entries, key=lambda entry: entry[1])
        return corner, value, None
    corner, value, _ = min(entries, key=lambda entry: margin(entry[1]))
    return corner, value, margin(value)


def table(title, lines):
    if not lines:
        return []
    header = ["Row", "Limit", "Worst", "Unit", "Corner", "Margin", "Source"]
    lines = [[str(cell) for cell in line] for line in lines]
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [title, "", rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)), rule]
    out += ["  ".join(str(c).ljust(w) for c, w in zip(line, widths)) for line in lines]
    return out + [rule, ""]


# topic tables, by row name; the rest go by locked or own
TOPICS = [
    ("Range switching is given in the following table. ready_margin is the time from "
     "OUT and OUT - REF settling within 0.2 mV to ready, the worse of the two directions.",
     ["switch_settle_low", "switch_settle_high", "switch_settle_difference_low",
      "switch_settle_difference_high", "ready_drop", "ready_margin"]),
    ("The output levels are given in the following table. The high range swings 150 mV "
     "above the dark level at full scale (6 uA), the low range 75 mV (30 uA).",
     ["dark_level", "reference_level", "cascode_swing", "offset_high", "offset_low"]),
    ("The bandwidth, peaking and phase margin with the bootstrap disabled are given in "
     "the following table.",
     ["bw_high_no_bootstrap", "bw_low_no_bootstrap", "peaking_high_no_bootstrap",
      "peaking_low_no_bootstrap", "pm_high_no_bootstrap", "pm_low_no_bootstrap"]),
]


def build(rows, values, run):
    lines, missing = {}, []
    for row in rows:
        entries = values.get(row["name"])
        if not entries:
            missing.append(row["name"])
            continue
        corner, value, margin = worst(row, entries)
        bench = row["figure"].split(".")[0]
        shown = "%.4g" % value
        corner = CORNERS.get(row["name"], corner)
        if margin is None:
            numbers = [entry[1] for entry in entries]
            shown = "%.4g to %.4g" % (min(numbers), max(numbers))
            corner = "%d corners" % len(entries) if len(entries) > 1 else corner
        lines[row["name"]] = [row["name"], limit_text(row), shown, row.get("unit", ""),
                              corner, "" if margin is None else "%.3g" % margin,
                              SOURCES.get(bench, TRANSISTORS)]

    topical = {name for _, names in TOPICS for name in names}
    locked = [lines[r["name"]] for r in rows
              if r["locked"] and r["name"] in lines and r["name"] not in topical]
    own = [lines[r["name"]] for r in rows
           if not r["locked"] and r["name"] in lines and r["name"] not in topical]

    out = [".. Generated by scripts/datasheet_tables.py from %s; do not edit." % run, ""]
    out += ["The figures in these tables come from %s. A limit row is shown at its worst "
            "corner with its margin, a reported row with its span over the corners." % run, ""]
    out += table("The rows of the specification are given in the following table.", locked)
    out += table("The rows of the project's own are given in the following table.", own)
    for title, names in TOPICS:
        out += table(title, [lines[name] for name in names if name in lines])
    if missing:
        out += ["Rows without a figure in this run: %s." % ", ".join(sorted(missing)), ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values")
    parser.add_argument("config")
    parser.add_argument("output")
    parser.add_argument("--run", required=True)
    args = parser.parse_args()
    try:
        text = build(read_rows(args.config), read_values(args.values), args.run)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print("datasheet_tables.py: %s" % error, file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
