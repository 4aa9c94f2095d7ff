#!/usr/bin/env python3
# =============================================================================
# plot_tuning.py   ring tuning curves from the vco bench table
# =============================================================================
"""Plots frequency against vcoarse for every band from tuning.txt.

The vco bench writes the table with ngspice wrdata: a header line naming
band_column, vcoarse_v and frequency_mhz, then one row a point.

    plot_tuning.py TABLE OUTPUT.png --corner tt
"""

import argparse
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

COLUMNS = ("band_column", "vcoarse_v", "frequency_mhz")
BANDS = 16
MIN_POINTS = 2
LIMITS_MHZ = (500.0, 1000.0)


class TableError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def read_table(path):
    """Curves {band: (vcoarse list, frequency list)}, vcoarse rising."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise TableError(f"{path}: header is not {' '.join(COLUMNS)}")

    curves = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} fields")
        try:
            band, coarse, frequency = (float(field) for field in fields)
        except ValueError:
            raise TableError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in (band, coarse, frequency)):
            raise TableError(f"{path}:{number}: not finite")
        if band != round(band) or not 0 <= band < BANDS:
            raise TableError(f"{path}:{number}: band {band}")
        if frequency <= 0:
            raise TableError(f"{path}:{number}: no frequency measured")
        curves.setdefault(int(band), []).append((coarse, frequency))

    missing = [band for band in range(BANDS) if len(curves.get(band, ())) < MIN_POINTS]
    if missing:
        raise TableError(f"{path}: bands {missing} have fewer than {MIN_POINTS} points")

    result = {}
    for band, points in curves.items():
        points.sort()
        coarse = [point[0] for point in points]
        if len(set(coarse)) != len(coarse):
            raise TableError(f"{path}: band {band} repeats a vcoarse value")
        result[band] = (coarse, [point[1] for point in points])
    return result


# -----------------------------------------------------------------------------
# Figure
# -----------------------------------------------------------------------------

def plot(curves, title, caption):
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    colours = plt.get_cmap("viridis")
    for band in sorted(curves):
        coarse, frequency = curves[band]
        axes.plot(coarse, frequency, marker=".", lw=1.0, color=colours(band / (BANDS - 1)),
                  label=f"band {band}")
    for limit in LIMITS_MHZ:
        axes.axhline(limit, color="red", lw=0.8, ls="--")
    axes.set_xlabel("vcoarse (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=5.5, ncol=2, loc="upper left", frameon=False)
    figure.text(0.01, 0.01, caption, fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the vco bench tuning table.")
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--bench", default="vco")
    arguments = parser.parse_args(argv)

    try:
        curves = read_table(arguments.table)
    except (OSError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    title = (f"{arguments.bench} bench, {arguments.corner} corner, schematic: "
             "frequency against vcoarse, vfine at VDD/2")
    caption = (f"From tuning.txt of benches/{arguments.bench}.sp, plotted by model/plot_tuning.py. "
               "Dashed: 500 and 1000 MHz.")
    figure = plot(curves, title, caption)
    figure.savefig(arguments.output, dpi=100)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
