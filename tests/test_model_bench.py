# =============================================================================
# test_model_bench.py  Model bench refuses runs it cannot trust
# =============================================================================

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "model", "bench.py")


def run_bench(environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(environment)
    return subprocess.run([sys.executable, BENCH], capture_output=True, text=True, env=env,
                          cwd=ROOT)


def corner(tmp_path, header_text, netlist_text=""):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    return {
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
    }


def test_outside_signoff_fails():
    done = run_bench({})
    assert done.returncode == 1
    assert done.stdout == ""
    assert "not run by signoff" in done.stderr


def test_header_of_another_corner_fails(tmp_path):
    done = run_bench(corner(tmp_path, "* ss_cold\n.temp -40\n.param vdd=1.08\n"))
    assert done.returncode == 1
    assert done.stdout == ""
    assert "not the header of corner tt" in done.stderr


def test_failed_simulation_fails(tmp_path):
    # the header is right but no cell is defined, so the first deck cannot run
    done = run_bench(corner(tmp_path, "* tt\n.temp 27\n.param vdd=1.2\n"))
    assert done.returncode == 1
    assert done.stdout == ""
    assert "ngspice failed" in done.stderr or "make model" in done.stderr
