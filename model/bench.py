# =============================================================================
# bench.py  Model bench: block fits, model and transistor bandwidths
# =============================================================================
"""Command bench of the front-end model.

The fit reads only the block benches, never the ac_high and ac_low responses
that the model is compared with.
"""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))

from bandwidth import measure_bandwidth  # noqa: E402
from fit import (FitError, bandwidth_hz, closed_loop, fit_admittance,  # noqa: E402
                 fit_ceiling, fit_cubic, fit_one_pole, fit_two_pole)
from records import MeasurementError, print_figures, read_record  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "coolbeam_frontend.osdi")
VERILOG_A = os.path.join(ROOT, "model", "coolbeam_frontend.va")
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# -----------------------------------------------------------------------------
# Ranges
# -----------------------------------------------------------------------------
# The polynomial is fitted up to full scale, and the sweep goes on until OUT
# stops at its ceiling, which the model keeps as a soft limit. The two poles
# are fitted from 1 MHz, above the bootstrap's high-pass corner, to 1.5 times
# the bandwidth of the loop that the blocks make.

RANGES = {
    "high": {"range_n": "0",     "full_scale_ua": 6.0,  "sweep_ua": 40.0,  "step_ua": 0.1},
    "low":  {"range_n": "{vdd}", "full_scale_ua": 30.0, "sweep_ua": 400.0, "step_ua": 1.0},
}
LOOP_LOW_HZ       = 1e6
LOOP_SPAN         = 1.5
FEEDBACK_BAND_HZ  = (1e6, 3e8)
AMPLIFIER_BAND_HZ = (1e7, 1e9)
INPUT_BAND_HZ     = (1e7, 5e8)


class BenchError(Exception):
    """A simulation that failed or left no record."""


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: %s not set" % ", ".join(missing))
    env = {name: os.environ[name] for name in names}

    # the decks take supply and temperature from the header, so it must be
    # the header of this corner
    with open(env["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    temp = re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.MULTILINE)
    if not temp or not vdd:
        raise BenchError("%s sets no .temp or no vdd" % env["SIGNOFF_HEADER"])
    if (abs(float(temp.group(1)) - float(env["SIGNOFF_TEMP"])) > 1e-6
            or abs(float(vdd.group(1)) - float(env["SIGNOFF_VDD"])) > 1e-6):
        raise BenchError("%s is not the header of corner %s (%s V, %s C)" % (
            env["SIGNOFF_HEADER"], env["SIGNOFF_CORNER"], env["SIGNOFF_VDD"],
            env["SIGNOFF_TEMP"]))
    return env


def render(template, tokens, params):
    """Deck text from a template: $NAME tokens replaced, .param lines added."""
    with open(template) as handle:
        text = handle.read()

    def token(match):
        name = match.group(1)
        if name not in tokens:
            raise BenchError("%s: no value for $%s" % (template, name))
        return str(tokens[name])

    title, body = text.split("\n", 1)
    body = re.sub(r"\$([A-Z_]+)", token, body)
    lines = ["%s" % title]
    lines += [".param %s=%s" % (name, value) for name, value in params.items()]
    return "\n".join(lines) + "\n" + body


def simulate(folder, name, text):
    """Run one deck in its own folder; raise when ngspice reports any error."""
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|aborted|timestep too small|singular matrix|"
                        r"could not|cannot|no such|unknown", line, re.IGNORECASE)]
    if done.returncode != 0 or bad:
        raise BenchError("%s: ngspice failed (exit %d)%s" % (
            deck, done.returncode, (": " + bad[0].strip()) if bad else ""))
    return log


def printed(log, name):
    match = re.search(r"^\s*%s\s*=\s*(\S+)" % re.escape(name), log, re.MULTILINE)
    if not match:
        raise BenchError("no value of %s in the log" % name)
    return float(match.group(1))


# -----------------------------------------------------------------------------
# Block benches and fit
# -----------------------------------------------------------------------------

def block_fit(name, settings, tokens, folder):
    """Run the three block benches of one range and fit its parameters."""
    here = os.path.join(folder, name)
    params = {"range_n": settings["range_n"]}

    # DC transfer, dark levels and polynomial
    dc_tokens = dict(tokens, SWEEP_UA=settings["sweep_ua"], LIGHT_STEP_UA=settings["step_ua"])
    simulate(here, "dc_transfer", render(bench_deck("dc_transfer"), dc_tokens, params))
    dc = read_record(os.path.join(here, "dc.txt"), "v-sweep")
    current = dc.vector("iph", "real")
    vout = dc.vector("v(out)", "real")
    full_scale = settings["full_scale_ua"] * 1e-6
    inside = current <= full_scale * (1 + 1e-9)
    cubic = fit_cubic(current[inside], vout[inside])
    ceiling = fit_ceiling(current, vout, cubic)
    levels = {
        "vref":   dc.vector("v(ref)", "real")[0],
        "vin":    dc.vector("v(pdk)", "real")[0],
        "vanode": dc.vector("v(pda)", "real")[0],
        "idd":    dc.vector("idd", "real")[0],
    }

    # loop blocks at the dark levels of this range
    params.update(vin_dark="%.9g" % levels["vin"], vout_dark="%.9g" % vout[0])
    log = simulate(here, "amplifier_open", render(bench_deck("amplifier_open"), tokens, params))
    if abs(printed(log, "out_dc") - vout[0]) > 0.02:
        raise BenchError("%s: the amplifier bench sits %.1f mV away from dark OUT"
                         % (name, 1e3 * (printed(log, "out_dc") - vout[0])))
    simulate(here, "input_admittance", render(bench_deck("input_admittance"), tokens, params))
    gain_record = read_record(os.path.join(here, "amplifier.txt"), "frequency")
    freq = gain_record.scale
    gain = gain_record.vector("v(out)", "complex")
    admittance = read_record(os.path.join(here, "admittance.txt"), "frequency")
    reverse = read_record(os.path.join(here, "reverse.txt"), "frequency")
    anode = read_record(os.path.join(here, "anode.txt"), "frequency")
    for record in (admittance, reverse, anode):
        if len(record) != len(freq) or not np.allclose(record.scale, freq):
            raise BenchError("%s: %s is on another frequency grid" % (name, record.path))
    y_total = admittance.vector("y_total", "complex")
    y_feedback = admittance.vector("y_feedback", "complex")
    y_reverse = reverse.vector("y_reverse", "complex")
    anode_return = anode.vector("anode_return", "complex")

    # closed loop from the blocks, two poles fitted up to 1.5 times its bandwidth
    loop = closed_loop(gain, y_total, y_reverse, anode_return)
    blocks_bw = bandwidth_hz(freq, loop)
    poles = fit_two_pole(freq, loop, LOOP_LOW_HZ, LOOP_SPAN * blocks_bw)

    # block figures, printed only
    amplifier = fit_one_pole(freq, gain, *AMPLIFIER_BAND_HZ)
    feedback = fit_admittance(freq, y_feedback, *FEEDBACK_BAND_HZ)
    shunt = fit_admittance(freq, y_total + y_reverse, *INPUT_BAND_HZ)

    return {
        "levels": levels,
        "offset": cubic["v0"] - levels["vref"],
        "top": ceiling["top"] - levels["vref"],
        "knee": ceiling["knee"],
        "tz": cubic["tz"],
        "a2": cubic["a2"],
        "a3": cubic["a3"],
        "f0": poles["f0_hz"],
        "q": poles["q"],
        "figures": {
            "tz_%s_kohm" % name:          cubic["tz"] / 1e3,
            "f0_%s_mhz" % name:           poles["f0_hz"] / 1e6,
            "q_%s" % name:                poles["q"],
            "pole_fit_err_%s_pct" % name: 100 * poles["max_error"],
            "square_%s_pct" % name:       100 * cubic["a2"] * full_scale / cubic["tz"],
            "cube_%s_pct" % name:         100 * cubic["a3"] * full_scale ** 2 / cubic["tz"],
            "dark_offset_%s_mv" % name:   1e3 * (cubic["v0"] - levels["vref"]),
            "ceiling_%s_v" % name:        ceiling["top"],
            "knee_%s_mv" % name:          1e3 * ceiling["knee"],
            "amp_gain_%s" % name:         float(abs(gain[0])),
            "amp_pole_%s_mhz" % name:     amplifier["pole_hz"] / 1e6,
            "rf_%s_kohm" % name:          1 / feedback["g"] / 1e3,
            "cf_%s_ff" % name:            feedback["c"] * 1e15,
            "cin_%s_ff" % name:           shunt["c"] * 1e15,
            "bw_blocks_%s_mhz" % name:    blocks_bw / 1e6,
        },
    }


def bench_deck(name):
    return os.path.join(ROOT, "benches", "model", name + ".sp")


# -----------------------------------------------------------------------------
# Model instance
# -----------------------------------------------------------------------------

def model_netlist(fits, osdi=OSDI):
    """coolbeam_frontend as the Verilog-A model, parameters on the instance."""
    high, low = fits["high"], fits["low"]
    values = [
        ("vref",        high["levels"]["vref"]),
        ("vin",         0.5 * (high["levels"]["vin"] + low["levels"]["vin"])),
        ("vanode",      high["levels"]["vanode"]),
        ("idd",         high["levels"]["idd"]),
        ("offset_high", high["offset"]),
        ("offset_low",  low["offset"]),
    ]
    for name in ("high", "low"):
        for key in ("tz", "f0", "q", "a2", "a3", "top", "knee"):
            values.append(("%s_%s" % (key, name), fits[name][key]))
    lines = [
        "* coolbeam_frontend as its Verilog-A model, written by model/bench.py",
        ".control",
        "pre_osdi %s" % osdi,
        ".endc",
        ".model coolbeam_va coolbeam_frontend",
        ".subckt coolbeam_frontend VDD VSS IBIAS PD_K PD_A OUT REF RANGE BOOT_DIS",
        "nfront VDD VSS IBIAS PD_K PD_A OUT REF RANGE BOOT_DIS coolbeam_va",
    ]
    lines += ["+ %-12s= %.9g" % (name, value) for name, value in values]
    lines += [".ends coolbeam_frontend"]
    return "\n".join(lines) + "\n"


def check_osdi():
    if not os.path.isfile(OSDI):
        raise BenchError("%s is missing (make model)" % OSDI)
    if os.path.getmtime(OSDI) < os.path.getmtime(VERILOG_A):
        raise BenchError("%s is older than %s (make model)" % (OSDI, VERILOG_A))


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def ac_bandwidth(folder, name, tokens, frontend, range_n):
    here = os.path.join(folder, name)
    deck = render(bench_deck("ac_run"), dict(tokens, FRONTEND=frontend),
                  {"range_n": range_n, "boot_dis_n": "{vdd}"})
    simulate(here, "ac_run", deck)
    return measure_bandwidth(os.path.join(here, "ac.txt"))


def run():
    env = environment()
    check_osdi()
    folder = env["SIGNOFF_DIR"]
    tokens = {
        "ROOT": ROOT,
        "SIGNOFF_HEADER": env["SIGNOFF_HEADER"],
        "SIGNOFF_NETLIST": env["SIGNOFF_NETLIST"],
        "STDCELLS": os.path.expandvars(STDCELLS),
    }

    fits = {name: block_fit(name, settings, tokens, folder)
            for name, settings in RANGES.items()}
    model_file = os.path.join(folder, "model.spice")
    with open(model_file, "w") as handle:
        handle.write(model_netlist(fits))
    transistor_file = os.path.join(folder, "transistors.spice")
    with open(transistor_file, "w") as handle:
        handle.write(".include %s\n.include %s\n" % (
            env["SIGNOFF_NETLIST"], os.path.join(ROOT, "spice", "coolbeam_frontend.spice")))

    figures = {}
    for name, settings in RANGES.items():
        transistors = ac_bandwidth(folder, "ac_%s_transistors" % name, tokens,
                                   transistor_file, settings["range_n"])
        model = ac_bandwidth(folder, "ac_%s_model" % name, tokens,
                             model_file, settings["range_n"])
        figures["bw_err_%s_pct" % name] = 100 * (model["bw_mhz"] / transistors["bw_mhz"] - 1)
        figures["bw_transistors_%s_mhz" % name] = transistors["bw_mhz"]
        figures["bw_model_%s_mhz" % name] = model["bw_mhz"]
        figures["tz_model_%s_kohm" % name] = model["tz_kohm"]
    for name in RANGES:
        figures.update(fits[name]["figures"])
    return figures


def main():
    try:
        figures = run()
    except (BenchError, FitError, MeasurementError, OSError) as exc:
        print("bench.py: error: %s" % exc, file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
