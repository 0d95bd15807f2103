# =============================================================================
# plot_thd.py  Generates doc/model_thd.png from the model sweeps
# =============================================================================
"""THD against peak-to-peak photocurrent, model and transistors, both ranges.

Reads build/model/sweeps/thd.csv as model/sweeps.py writes it and draws
doc/model_thd.png. Needs matplotlib, which CI does not install.
"""

import csv
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join(ROOT, "build", "model", "sweeps", "thd.csv")
PICTURE = os.path.join(ROOT, "doc", "model_thd.png")
FREQUENCY_HZ = 4e6
LIMIT_DBC = -40


def read_rows(path):
    rows = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            thd = float(row["thd_dbc"])
            if math.isnan(thd):
                continue
            rows.append({"range": row["range"], "kind": row["kind"],
                         "pp_ua": float(row["pp_ua"]), "freq_hz": float(row["freq_hz"]),
                         "thd_dbc": thd})
    if not rows:
        raise ValueError("%s holds no THD figure" % path)
    return rows


def main():
    try:
        rows = read_rows(RESULTS)
    except (OSError, ValueError, KeyError) as exc:
        print("plot_thd.py: error: %s (run model/sweeps.py first)" % exc, file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.8), dpi=100, sharey=True)
    for axis, name in zip(axes, ("high", "low")):
        for kind, style in (("model", "-o"), ("transistors", "s")):
            points = sorted((row["pp_ua"], row["thd_dbc"]) for row in rows
                            if row["range"] == name and row["kind"] == kind
                            and row["freq_hz"] == FREQUENCY_HZ)
            if points:
                pp, thd = zip(*points)
                axis.semilogx(pp, thd, style, markersize=3, label=kind)
        axis.axhline(LIMIT_DBC, color="grey", linewidth=0.8, linestyle="--")
        axis.set_title("%s range, %g MHz" % (name, FREQUENCY_HZ / 1e6), fontsize=9)
        axis.set_xlabel("photocurrent (uA peak-to-peak)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.xaxis.set_minor_formatter(NullFormatter())
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("THD (dBc)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PICTURE)
    print("wrote %s" % os.path.relpath(PICTURE, ROOT))
    return 0


if __name__ == "__main__":
    sys.exit(main())
