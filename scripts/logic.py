# =============================================================================
# logic.py  range_ctrl bench and reset test in Icarus
# =============================================================================
"""Compile and run the range_ctrl bench and its reset test with Icarus.

Works in $SIGNOFF_DIR, or in build/logic when run by hand.  Each run must end
in $finish and print its figure exactly once.  Anything else (a missing tool,
a failed compile, a simulation that stops early, a missing or repeated line)
exits with status 1 and prints no figure.

Usage: logic.py

Prints failures and reset_unknowns.
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "rtl/range_ctrl.sv"

# figure, top, sources
BENCHES = [
    ("failures", "range_ctrl_tb",
     ["benches/logic/range_ctrl_tb.sv", "benches/logic/out_model.sv", DESIGN]),
    ("reset_unknowns", "range_ctrl_reset_tb",
     ["benches/logic/range_ctrl_reset_tb.sv", DESIGN]),
]

# the view that d_cosim loads is compiled too, so that it keeps step with the design
COSIM = ("range_ctrl_cosim", ["rtl/range_ctrl_cosim.sv", DESIGN])

FINISH = re.compile(r"\$finish called at \d+")


class LogicError(Exception):
    """A run that gave no trustworthy figure."""


def read_figure(text, name, source="log"):
    """Return the count printed as ``name = N`` in a finished run's log."""
    pattern = re.compile(r"^%s = (\d+)$" % re.escape(name))
    lines = text.splitlines()
    found = [(number, pattern.match(line.strip())) for number, line in enumerate(lines)]
    found = [(number, match) for number, match in found if match]
    if not found:
        raise LogicError("%s: no line '%s = N'" % (source, name))
    if len(found) > 1:
        raise LogicError("%s: '%s = N' is printed %d times" % (source, name, len(found)))
    number, match = found[0]
    if not any(FINISH.search(line) for line in lines[number + 1:]):
        raise LogicError("%s: the simulation did not reach $finish after '%s'"
                         % (source, name))
    return int(match.group(1))


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError("%s is not on PATH" % name)
    return path


def run(command, log):
    """Run a command from the project root with its output in ``log``."""
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if done.returncode != 0:
        raise LogicError("%s exited with status %d (%s)"
                         % (os.path.basename(command[0]), done.returncode, log))
    return text


def compile_view(top, sources, folder):
    image = os.path.join(folder, top + ".vvp")
    run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", image]
        + sources, os.path.join(folder, top + ".compile.log"))
    if not os.path.isfile(image):
        raise LogicError("iverilog wrote no %s" % image)
    return image


def run_benches(folder):
    vvp = tool("vvp")
    tool("iverilog")
    os.makedirs(folder, exist_ok=True)
    compile_view(COSIM[0], COSIM[1], folder)
    figures = {}
    for name, top, sources in BENCHES:
        image = compile_view(top, sources, folder)
        log = os.path.join(folder, top + ".log")
        figures[name] = read_figure(run([vvp, "-n", image], log), name, log)
    return figures


def main(argv=None):
    if argv:
        print("usage: logic.py", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    try:
        figures = run_benches(os.path.abspath(folder))
    except (LogicError, OSError) as error:
        print("logic.py: error: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %d" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
