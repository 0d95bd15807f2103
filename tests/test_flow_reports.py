# =============================================================================
# test_flow_reports.py  Router report reading of flow/run.py
# =============================================================================

import importlib.util
import os

import pytest

RUN_PY = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                      "flow", "run.py")
spec = importlib.util.spec_from_file_location("flow_run", RUN_PY)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

DONE = "[INFO DRT-0198] Complete detail routing.\n"
MARKER = "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"


def write(tmp_path, log, report):
    if log is not None:
        (tmp_path / "5_2_route.log").write_text(log)
    if report is not None:
        (tmp_path / "5_route_drc.rpt").write_text(report)
    return tmp_path, tmp_path


def count_line(count):
    return f"[INFO DRT-0199]   Number of violations = {count}.\n"


def test_clean_route_reads_zero(tmp_path):
    log = count_line(6) + count_line(0) + DONE
    assert run.route_violations(*write(tmp_path, log, "")) == 0


def test_listed_violations_are_counted(tmp_path):
    log = count_line(2) + DONE
    assert run.route_violations(*write(tmp_path, log, MARKER * 2)) == 2


@pytest.mark.parametrize("log, report", [
    (count_line(0) + DONE, None),                       # report missing
    (None, ""),                                         # log missing
    (count_line(0), ""),                                # router did not finish
    (DONE, ""),                                         # no count at all
    (count_line(6) + "[INFO DRT-0199]   Number of violations = zero.\n" + DONE, ""),
    (count_line(0) + DONE, MARKER),                     # log and report disagree
    (count_line(1) + DONE, "garbled\n"),                # report unreadable
])
def test_unreadable_reports_fail(tmp_path, log, report):
    with pytest.raises(run.FlowError):
        run.route_violations(*write(tmp_path, log, report))
