# =============================================================================
# plot_curves.py  Datasheet curves from the runs of make curves
# =============================================================================
"""Plot one datasheet curve from the records that `signoff sim --out` left.

Usage: plot_curves.py KIND RUN PICTURE.png [--corner tt ss_hot ff_hot] [--title TEXT]

KIND is one of psrr, photodiode, noise or eye. RUN holds one --out folder
a bench, so records are read from RUN/BENCH/spec/BENCH/CORNER/. This script
generated doc/psrr.png, doc/bandwidth_photodiode.png, doc/noise_density.png
and doc/eye_100m.png (make curves).
"""

import argparse
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import MeasurementError, read_record  # noqa: E402

STYLES = {"tt": "-", "ss_hot": "--", "ff_hot": ":", "ss_cold": "-.", "ff_cold": "-."}
FIGURE = re.compile(r"^bw_mhz_(\d{3})\s*=\s*(\S+)\s*$")


def folder(run, bench, corner):
    return os.path.join(run, bench, "spec", bench, corner)


# -----------------------------------------------------------------------------
# Supply rejection
# -----------------------------------------------------------------------------

def plot_psrr(run, corners, axes):
    for name, colour in (("high", "C0"), ("low", "C1")):
        for corner in corners:
            record = read_record(os.path.join(folder(run, "psrr", corner),
                                              "psrr_%s_dark.txt" % name), "frequency")
            (vector,) = record.names()
            transfer = 20 * np.log10(np.abs(record.vector(vector, "complex")))
            axes.semilogx(record.scale, transfer, STYLES.get(corner, "-"), color=colour,
                          label="%s range, %s" % (name, corner))
    axes.axhline(0, color="k", linewidth=0.6)
    axes.plot([1e2, 1e6], [-20, -20], color="k", linewidth=0.6)
    axes.set_xlim(1e3, 1e9)
    axes.set_ylim(-70, 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VDD to OUT - REF (dB)")
    axes.legend(fontsize=6, loc="upper left")


# -----------------------------------------------------------------------------
# Bandwidth against photodiode capacitance
# -----------------------------------------------------------------------------

def read_sweep(path):
    points = {}
    with open(path) as log:
        for line in log:
            match = FIGURE.match(line)
            if match:
                points[int(match.group(1)) / 100.0] = float(match.group(2))
    if len(points) < 2:
        raise MeasurementError("%s: fewer than two bw_mhz_ lines" % path)
    capacitance = np.array(sorted(points))
    return capacitance, np.array([points[c] for c in capacitance])


def plot_photodiode(run, corners, axes):
    for corner in corners:
        capacitance, bandwidth = read_sweep(os.path.join(folder(run, "bw_photodiode", corner),
                                                         "run.log"))
        axes.plot(capacitance, bandwidth, STYLES.get(corner, "-"), marker="o", markersize=3,
                  color="C0", label=corner)
    axes.axhline(60, color="k", linewidth=0.6)
    axes.axhline(90, color="k", linewidth=0.6, linestyle="--")
    axes.axvline(0.5, color="0.5", linewidth=0.6)
    axes.set_xlim(0, 2.1)
    axes.set_ylim(0, 150)
    axes.set_xlabel("Photodiode capacitance (pF)")
    axes.set_ylabel("High-range bandwidth (MHz)")
    axes.legend(fontsize=7, loc="upper right")


# -----------------------------------------------------------------------------
# Input-referred noise density
# -----------------------------------------------------------------------------

def plot_noise(run, corners, axes):
    curves = (("noise_high", "density.txt", "high range, OUT", "C0", "-"),
              ("noise_high", "density_difference.txt", "high range, OUT - REF", "C0", "--"),
              ("noise_low", "density.txt", "low range, OUT", "C1", "-"))
    for corner in corners:
        for bench, name, label, colour, style in curves:
            record = read_record(os.path.join(folder(run, bench, corner), name), "frequency")
            # the light node takes 1 V for 1 uA
            density = record.vector("inoise_spectrum", "real") * 1e-6 * 1e12
            axes.loglog(record.scale, density, style, color=colour, label=label)
    axes.set_xlim(1e3, 6e7)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (pA/rtHz)")
    axes.legend(fontsize=7, loc="upper right")


# -----------------------------------------------------------------------------
# Eye diagram
# -----------------------------------------------------------------------------

def plot_eye(run, corners, axes, bench="link_100m", bit_time=10e-9):
    corner = corners[0]
    for name, colour, label in (("link_drift.txt", "C0", "diffusion share 0"),
                                ("link_diffusion.txt", "C3", "diffusion share 0.3")):
        record = read_record(os.path.join(folder(run, bench, corner), name), "time")
        (vector,) = record.names()
        time = record.scale
        signal = record.vector(vector, "real") * 1e3
        period = 127 * bit_time
        start = period
        span = 2 * bit_time
        grid = np.arange(start, time[-1] - span, span)
        for offset in grid:
            inside = (time >= offset) & (time <= offset + span)
            axes.plot((time[inside] - offset) * 1e9, signal[inside], color=colour,
                      linewidth=0.3, alpha=0.5)
        axes.plot([], [], color=colour, label=label)
    axes.set_xlim(0, 2 * bit_time * 1e9)
    axes.set_xlabel("Time in two bits (ns)")
    axes.set_ylabel("OUT - REF (mV)")
    axes.legend(fontsize=7, loc="upper right")


PLOTS = {"psrr": plot_psrr, "photodiode": plot_photodiode, "noise": plot_noise,
         "eye": plot_eye}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=sorted(PLOTS))
    parser.add_argument("run")
    parser.add_argument("picture")
    parser.add_argument("--corner", nargs="+", default=["tt"])
    parser.add_argument("--title", default="extracted")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    try:
        PLOTS[args.kind](args.run, args.corner, axes)
    except (MeasurementError, OSError, ValueError) as error:
        print("plot_curves.py: %s" % error, file=sys.stderr)
        return 1
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.picture)

    # a palette of 64 colours keeps the eye's many traces small
    Image.open(args.picture).convert("RGB").quantize(64).save(args.picture, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
