# =============================================================================
# test_feedback_structure.py  One peaking capacitor across each range resistor
# =============================================================================

import os
import subprocess

import pytest

from netlist_structure import NetlistError, peaking_report, read_subcircuit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# the 25 kOhm from IN to OUT and the low branch from IN to its switch
RANGES = {("in", "out"): "high range", ("br", "in"): "low range"}


def check_ranges(report):
    assert sorted(report) == sorted(RANGES), "rppd chains %s" % sorted(report)
    for ends, count in report.items():
        assert count == 1, "%s resistor %s-%s has %d cap_cmim across it" % (
            RANGES[ends], ends[0], ends[1], count)


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def test_segments_join_into_chains():
    with open(os.path.join(CASES, "feedback_segments.spice")) as handle:
        report = peaking_report(handle.read())
    assert report == {("in", "out"): 0, ("br", "in"): 1}


def test_missing_capacitor_fails_the_check():
    with open(os.path.join(CASES, "feedback_segments.spice")) as handle:
        report = peaking_report(handle.read())
    with pytest.raises(AssertionError, match="high range"):
        check_ranges(report)


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no subcircuit"):
        read_subcircuit("* empty\n.end\n", "feedback")


def test_cut_netlist_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        read_subcircuit(".subckt feedback in out\nX0 in out vss rppd l=1u w=1u\n", "feedback")


def test_unread_line_fails():
    with pytest.raises(NetlistError, match="unread line"):
        read_subcircuit(".subckt feedback in out\nR0 in out 25k\n.ends\n", "feedback")


# -----------------------------------------------------------------------------
# Feedback network as drawn and as schematic
# -----------------------------------------------------------------------------

def test_schematic_has_one_peaking_capacitor_per_range():
    path = os.path.join(ROOT, "build", "cells", "feedback.spice")
    with open(path) as handle:
        check_ranges(peaking_report(handle.read()))


def test_extracted_has_one_peaking_capacitor_per_range(tmp_path):
    subprocess.run(["signoff", "extract", "signoff/feedback.toml", "feedback", "--to", str(tmp_path)],
                   cwd=ROOT, check=True, capture_output=True, text=True, timeout=300)
    with open(tmp_path / "feedback.spice") as handle:
        check_ranges(peaking_report(handle.read()))
