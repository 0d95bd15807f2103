# =============================================================================
# sweeps.py  THD and dynamic-range sweeps on the model
# =============================================================================
"""Long runs on the front-end model, outside CI.

The fitted model of the last `signoff sim ... model --corner tt` run is swept
over photocurrent amplitude and frequency in both ranges, a few points are
repeated on transistors, and the noise of noise_high and noise_low at tt
gives the floor of each range. Results go to build/model/sweeps/thd.csv and
doc/model_runs.rst, failed runs included.
"""

import csv
import datetime
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))

from bench import STDCELLS, BenchError, bench_deck, render, simulate  # noqa: E402
from records import MeasurementError  # noqa: E402
from thd import measure_thd  # noqa: E402

MODEL_RUN = os.path.join(ROOT, "build", "signoff", "coolbeam.sim.model")
MODEL_DIR = os.path.join(MODEL_RUN, "spec", "model", "tt")
NOISE_VALUES = os.path.join(ROOT, "build", "signoff", "coolbeam.sim.noise_%s", "spec", "values.csv")
OUT_DIR = os.path.join(ROOT, "build", "model", "sweeps")
DOC = os.path.join(ROOT, "doc", "model_runs.rst")
COMMAND = "make model-sweeps"

# -----------------------------------------------------------------------------
# Sweep grid
# -----------------------------------------------------------------------------
# Peak-to-peak photocurrent on a mean of half of it, so the light goes down
# to dark at each trough. Full scale is 6 uA and 30 uA.

RANGES = {
    "high": {"range_n": "0",   "full_scale_ua": 6.0,
             "pp_ua": [1.5, 3, 6, 9, 12, 15, 18, 24, 30],
             "freq_hz": [1e6, 4e6, 10e6, 20e6, 40e6]},
    "low":  {"range_n": "{vdd}", "full_scale_ua": 30.0,
             "pp_ua": [7.5, 15, 30, 60, 90, 120, 180, 240, 300, 360],
             "freq_hz": [1e6, 4e6, 10e6, 40e6, 100e6]},
}
CHECK_FREQUENCY_HZ = 4e6
CHECK_FREQUENCIES_HZ = [1e6, 4e6, 10e6]
CHECK_PP_FACTORS = [1, 3]
LIMIT_DBC = -40.0
PERIODS = 8
SETTLE_S = 2e-6
POINTS_PER_PERIOD = 250


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def tone(name, frontend, range_n, pp_ua, frequency):
    """One THD run; returns a row with thd_dbc or the reason it failed."""
    row = {"name": name, "range_n": range_n, "pp_ua": pp_ua, "freq_hz": frequency}
    folder = os.path.join(OUT_DIR, name)
    period = 1 / frequency
    tokens = {
        "ROOT": ROOT,
        "SIGNOFF_HEADER": os.path.join(MODEL_DIR, "header.spice"),
        "STDCELLS": os.path.expandvars(STDCELLS),
        "FRONTEND": frontend,
        "MEAN_UA": "%g" % (pp_ua / 2),
        "AMPLITUDE_UA": "%g" % (pp_ua / 2),
        "FREQUENCY": "%g" % frequency,
        "STEP": "%g" % (period / POINTS_PER_PERIOD),
        "STOP": "%g" % (SETTLE_S + PERIODS * period),
    }
    try:
        simulate(folder, "thd_run", render(bench_deck("thd_run"), tokens, {"range_n": range_n}))
        result = measure_thd(os.path.join(folder, "tone.txt"), frequency, PERIODS,
                             current_pp=pp_ua * 1e-6, current_mean=pp_ua * 0.5e-6)
        row["thd_dbc"] = result["thd_dbc"]
        row["error"] = ""
    except (BenchError, MeasurementError, OSError) as exc:
        row["thd_dbc"] = math.nan
        row["error"] = str(exc).replace(ROOT + "/", "")
    return row


def crossing(points):
    """Peak-to-peak current where THD first rises through the limit, by log interpolation."""
    points = [(pp, thd) for pp, thd in points if not math.isnan(thd)]
    for (pp0, thd0), (pp1, thd1) in zip(points, points[1:]):
        if thd0 < LIMIT_DBC <= thd1:
            share = (LIMIT_DBC - thd0) / (thd1 - thd0)
            return math.exp(math.log(pp0) + share * (math.log(pp1) - math.log(pp0)))
    return math.nan


def noise_na(name):
    path = NOISE_VALUES % name
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "noise_%s" % name and row["where"] == "tt":
                return float(row["value"]), row["netlist"]
    raise BenchError("%s holds no noise_%s value at tt" % (path, name))


# -----------------------------------------------------------------------------
# Document
# -----------------------------------------------------------------------------

def cell(value, digits=1):
    return "failed" if math.isnan(value) else "%.*f" % (digits, value)


def table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width)
                             for item, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)).rstrip()
              for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def model_parameters(path):
    """Instance parameters of the written model, in order."""
    values = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\+\s*(\w+)\s*=\s*(\S+)", line)
            if match:
                values.append((match.group(1), float(match.group(2))))
    if not values:
        raise BenchError("%s holds no instance parameters" % path)
    return values


def bench_figures(path):
    """Figures that the model bench printed at tt."""
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"(\w+) = (\S+)$", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    for name in ("bw_err_high_pct", "bw_err_low_pct"):
        if name not in figures:
            raise BenchError("%s holds no %s" % (path, name))
    return figures


PARAMETER_UNITS = {
    "vref": ("V", 1), "vin": ("V", 1), "vanode": ("V", 1), "idd": ("mA", 1e3),
    "offset": ("mV", 1e3), "tz": ("kOhm", 1e-3), "f0": ("MHz", 1e-6), "q": ("", 1),
    "a2": ("V/A^2", 1), "a3": ("V/A^3", 1), "top": ("V", 1), "knee": ("mV", 1e3),
}


def parameter_rows(parameters):
    rows = []
    for name, value in parameters:
        unit, scale = PARAMETER_UNITS[name.split("_")[0]]
        rows.append([name, "%.4g" % (value * scale), unit])
    return rows


def write_document(started, rows, checks, ranges, parameters, figures):
    text = []
    title = "coolbeam-frontend model runs"
    text.append("=" * len(title))
    text.append(title)
    text.append("=" * len(title))
    text.append("")
    text.append(".. This file is generated by model/sweeps.py. Edit the generator, not the file.")
    text.append("")
    text.append("The results below were made by ``%s`` on %s UTC. The model takes its "
                "parameters from the block benches of the model bench at tt (1.2 V, 27 C), and "
                "the noise floors come from noise_high and noise_low at tt. Each THD point is "
                "a sine of photocurrent on a mean of half its peak-to-peak value, read over %d "
                "periods after %g us with scripts/thd.py. Transistor runs and the noise benches "
                "simulate all four blocks extracted. signoff labels them schematic because the "
                "testbench drives RANGE and BOOT_DIS through the kit's inverter, which it "
                "simulates from its SPICE netlist."
                % (COMMAND, started, PERIODS, SETTLE_S * 1e6))
    text.append("")

    section = 1
    text.append("%d Fitted model at tt" % section)
    text.append("=" * len(text[-1]))
    text.append("")
    text.append("The instance parameters that the model bench fitted are given in the "
                "following table. OUT is vref plus offset, the polynomial of the filtered "
                "photocurrent and the soft ceiling top, each per range.")
    text.append("")
    text.append(table(["Parameter", "Value", "Unit"], parameter_rows(parameters)))
    text.append("")
    text.append("The bandwidths of the same model bench run are given in the following table.")
    text.append("")
    body = [[name, "%.1f" % figures["bw_transistors_%s_mhz" % name],
             "%.1f" % figures["bw_model_%s_mhz" % name],
             "%+.2f" % figures["bw_err_%s_pct" % name]] for name in ("high", "low")]
    text.append(table(["Range", "Transistors (MHz)", "Model (MHz)", "Error (%)"], body))
    text.append("")
    section += 1

    for name in ("high", "low"):
        settings = RANGES[name]
        text.append("%d THD of the %s range" % (section, name))
        text.append("=" * len(text[-1]))
        text.append("")
        text.append("THD on the model in dBc is given in the following table, by peak-to-peak "
                    "photocurrent (rows) and frequency (columns). Full scale is %g uA."
                    % settings["full_scale_ua"])
        text.append("")
        header = ["pp (uA)"] + ["%g MHz" % (f / 1e6) for f in settings["freq_hz"]]
        body = []
        for pp in settings["pp_ua"]:
            line = ["%g" % pp]
            for frequency in settings["freq_hz"]:
                match = [row for row in rows
                         if row["range"] == name and row["pp_ua"] == pp
                         and row["freq_hz"] == frequency]
                line.append(cell(match[0]["thd_dbc"]) if match else "not run")
            body.append(line)
        text.append(table(header, body))
        text.append("")
        section += 1

    text.append("%d Model against transistors" % section)
    text.append("=" * len(text[-1]))
    text.append("")
    text.append("The same set-up was run on transistors (all four blocks extracted) at full "
                "scale and three times full scale. Both are given in the following table.")
    text.append("")
    body = [[row["range"], "%g" % row["pp_ua"], "%g" % (row["freq_hz"] / 1e6),
             cell(row["model_dbc"]), cell(row["transistors_dbc"])] for row in checks]
    text.append(table(["Range", "pp (uA)", "MHz", "Model (dBc)", "Transistors (dBc)"], body))
    text.append("")
    section += 1

    text.append("%d Dynamic range" % section)
    text.append("=" * len(text[-1]))
    text.append("")
    text.append("The dynamic range runs from the input-referred noise (1 kHz to 60 MHz) to the "
                "rms photocurrent of the sine whose THD on the model reaches %g dBc at %g MHz. "
                "The figures are given in the following table." % (LIMIT_DBC,
                                                                    CHECK_FREQUENCY_HZ / 1e6))
    text.append("")
    body = []
    for name in ("high", "low"):
        item = ranges[name]
        body.append([name, "%s (%s)" % (cell(item["noise_na"]), item["noise_netlist"]),
                     cell(item["pp_at_limit_ua"]), cell(item["rms_at_limit_ua"], 2),
                     cell(item["dynamic_range_db"])])
    text.append(table(["Range", "Noise (nA rms)", "pp at -40 dBc (uA)",
                       "rms at -40 dBc (uA)", "Dynamic range (dB)"], body))
    text.append("")

    failed = [row for row in rows + [row for row in checks if row.get("error")]
              if row.get("error")]
    section += 1
    text.append("%d Failed runs" % section)
    text.append("=" * len(text[-1]))
    text.append("")
    if failed:
        text.append("The following runs gave no figure.")
        text.append("")
        for row in failed:
            text.append("- %s: %s" % (row["name"], row["error"]))
    else:
        text.append("Every run of this sweep gave a figure.")
    text.append("")
    with open(DOC, "w") as handle:
        handle.write("\n".join(text))


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    model_file = os.path.join(MODEL_DIR, "model.spice")
    transistor_file = os.path.join(MODEL_DIR, "transistors.spice")
    for path in (model_file, transistor_file):
        if not os.path.isfile(path):
            print("sweeps.py: error: %s is missing (run the model bench at tt first)" % path,
                  file=sys.stderr)
            return 1
    try:
        parameters = model_parameters(model_file)
        figures = bench_figures(os.path.join(MODEL_DIR, "command.log"))
    except (OSError, BenchError) as exc:
        print("sweeps.py: error: %s" % exc, file=sys.stderr)
        return 1
    os.environ["SPICE_USERINIT_DIR"] = os.path.join(MODEL_RUN, "spice")
    os.makedirs(OUT_DIR, exist_ok=True)

    jobs = []
    for name, settings in RANGES.items():
        for frequency in settings["freq_hz"]:
            for pp in settings["pp_ua"]:
                jobs.append((name, "model", model_file, pp, frequency))
        for factor in CHECK_PP_FACTORS:
            for frequency in CHECK_FREQUENCIES_HZ:
                jobs.append((name, "transistors", transistor_file,
                             factor * settings["full_scale_ua"], frequency))

    def work(job):
        name, kind, frontend, pp, frequency = job
        label = "%s_%s_%gua_%gmhz" % (name, kind, pp, frequency / 1e6)
        row = tone(label, frontend, RANGES[name]["range_n"], pp, frequency)
        row.update(range=name, kind=kind)
        print("%-40s %s" % (label, cell(row["thd_dbc"]) if not row["error"] else row["error"]),
              flush=True)
        return row

    # two runs at a time, each ngspice on one thread
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(work, jobs))
    rows = [row for row in results if row["kind"] == "model"]

    checks = []
    for row in results:
        if row["kind"] != "transistors":
            continue
        model = [other for other in rows if other["range"] == row["range"]
                 and other["pp_ua"] == row["pp_ua"] and other["freq_hz"] == row["freq_hz"]]
        checks.append({"name": row["name"], "range": row["range"], "pp_ua": row["pp_ua"],
                       "freq_hz": row["freq_hz"],
                       "model_dbc": model[0]["thd_dbc"] if model else math.nan,
                       "transistors_dbc": row["thd_dbc"], "error": row["error"]})

    ranges = {}
    for name in RANGES:
        points = sorted((row["pp_ua"], row["thd_dbc"]) for row in rows
                        if row["range"] == name and row["freq_hz"] == CHECK_FREQUENCY_HZ)
        pp = crossing(points)
        rms = pp / (2 * math.sqrt(2))
        try:
            noise, netlist = noise_na(name)
        except (OSError, BenchError) as exc:
            print("sweeps.py: error: %s" % exc, file=sys.stderr)
            noise, netlist = math.nan, "missing"
        ranges[name] = {
            "noise_na": noise, "noise_netlist": netlist, "pp_at_limit_ua": pp,
            "rms_at_limit_ua": rms, "dynamic_range_db": 20 * np.log10(rms * 1e3 / noise),
        }

    with open(os.path.join(OUT_DIR, "thd.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["range", "kind", "pp_ua", "freq_hz", "thd_dbc", "error"])
        for row in results:
            writer.writerow([row["range"], row["kind"], row["pp_ua"], row["freq_hz"],
                             row["thd_dbc"], row["error"]])
    write_document(started, rows, checks, ranges, parameters, figures)

    for name, item in ranges.items():
        print("dynamic_range_%s_db = %s" % (name, cell(item["dynamic_range_db"])))
    failed = any(row["error"] for row in results) or any(
        math.isnan(item["dynamic_range_db"]) for item in ranges.values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
