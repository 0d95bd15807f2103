# =============================================================================
# conftest.py  Test setup: import paths and script runner
# =============================================================================
"""Put scripts/ and tests/ on the import path and offer a script runner."""

import os
import subprocess
import sys

import pytest

sys.dont_write_bytecode = True   # keep scripts/ and tests/ free of caches

TESTS = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(os.path.dirname(TESTS), "scripts")
for folder in (SCRIPTS, TESTS):
    if folder not in sys.path:
        sys.path.insert(0, folder)


def run_script(name, *args):
    """Run scripts/<name> in a fresh interpreter; return the CompletedProcess."""
    return subprocess.run(
        [sys.executable, os.path.join(SCRIPTS, name)] + [str(arg) for arg in args],
        capture_output=True, text=True, timeout=60)


def figures(stdout):
    """Parse ``name = number`` lines into a dict."""
    result = {}
    for line in stdout.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, "line is not 'name = number': %r" % line
        result[name] = float(value)
    return result


@pytest.fixture
def script():
    return run_script
