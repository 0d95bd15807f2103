# =============================================================================
# plot_ac.py  Generates the transimpedance plot of the datasheet
# =============================================================================
"""Plot the transimpedance against frequency from the four AC benches.

Usage: plot_ac.py RUNS PICTURE.png [--corner tt ss_hot ff_hot] [--title TEXT]

RUNS is signoff's build folder; each bench's record is read from
RUNS/coolbeam.sim.BENCH/spec/BENCH/CORNER/ac.txt, as `signoff sim` leaves it.
Each corner gets a panel of its own. This script generated
doc/transimpedance.png (make pictures).
"""

import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import MeasurementError, read_record  # noqa: E402

CURVES = [
    ("ac_high",        "high range, bootstrap on",  "C0", "-"),
    ("ac_high_noboot", "high range, bootstrap held", "C0", "--"),
    ("ac_low",         "low range, bootstrap on",   "C1", "-"),
    ("ac_low_noboot",  "low range, bootstrap held",  "C1", "--"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs")
    parser.add_argument("picture")
    parser.add_argument("--corner", nargs="+", default=["tt"])
    parser.add_argument("--title", default="extracted")
    args = parser.parse_args()

    count = len(args.corner)
    figure, panels = plt.subplots(1, count, figsize=(3.2 * count + 0.4, 3.4), dpi=100,
                                  sharey=True, squeeze=False)
    for corner, axes in zip(args.corner, panels[0]):
        for bench, label, colour, style in CURVES:
            path = os.path.join(args.runs, "coolbeam.sim.%s" % bench, "spec", bench,
                                corner, "ac.txt")
            try:
                record = read_record(path, "frequency")
            except (MeasurementError, OSError) as error:
                print("plot_ac.py: %s" % error, file=sys.stderr)
                return 1
            tz_db = 20 * np.log10(np.abs(record.vector("v(out)", "complex")) / 1e-6)
            axes.semilogx(record.scale, tz_db, style, color=colour, label=label)
        axes.set_xlim(1e5, 2e9)
        axes.set_ylim(40, 95)
        axes.set_xlabel("Frequency (Hz)")
        axes.set_title("%s, %s" % (corner, args.title), fontsize=9)
        axes.grid(True, which="both", linewidth=0.3)
    panels[0][0].set_ylabel("Transimpedance (dB Ohm)")
    panels[0][0].legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.picture)
    return 0


if __name__ == "__main__":
    sys.exit(main())
