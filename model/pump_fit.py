#!/usr/bin/env python3
# =============================================================================
# pump_fit.py   curvature and gain figures of the fine pump
# =============================================================================
"""Fits the swept-phase tables of the cp bench.

The curvature beta follows "Analytical Phase Noise Modeling and Charge Pump
Optimization for Fractional-N PLLs", Section IV-G: I = KPD * phi * (1 + beta/2 * phi),
so a parabola a + b*x + c*x^2 about the lock point gives KPD = b and
beta = (d2I/dphi2) / KPD = 2c/b.
"""

import math
import os
import sys

import numpy as np

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

REF_PERIOD = 20e-9          # s, 50 MHz reference
RB = 9e3                    # ohm, R4 parallel R5
SPAN = 1.3                  # rad, modulator phase range about the lock point
SPAN_3NS = 2 * math.pi * 3e-9 / REF_PERIOD
SLOPE_POINTS = 5            # points in each local slope fit
LOCK_WIDTH = 0.35           # rad, half width of the gain fit at the lock point
MIN_ROWS = 5

MAIN_TABLE = "cp_phase.txt"


class FitError(Exception):
    pass


# -----------------------------------------------------------------------------
# Table input
# -----------------------------------------------------------------------------

def read_table(path):
    """Return phase, fine and coarse current columns sorted by phase."""
    if not os.path.isfile(path):
        raise FitError(f"missing table {path}")
    rows = []
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise FitError(f"{path} is empty")
    if lines[0][:3] != ["phase_rad", "fine_a", "coarse_a"]:
        raise FitError(f"{path}: header is not 'phase_rad fine_a coarse_a'")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise FitError(f"{path} line {number}: expected 3 columns, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path} line {number}: not a number: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"{path} line {number}: value is not finite")
        rows.append(values)
    if len(rows) < MIN_ROWS:
        raise FitError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")
    data = np.array(rows)
    data = data[np.argsort(data[:, 0])]
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path}: repeated phase values")
    return data[:, 0], data[:, 1], data[:, 2]


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def lock_phase(phase, coarse):
    """Phase where the coarse pump's average current changes sign upwards."""
    for i in range(len(phase) - 1):
        low, high = coarse[i], coarse[i + 1]
        if low < 0 <= high:
            return phase[i] + (phase[i + 1] - phase[i]) * (-low) / (high - low)
    raise FitError("the coarse pump current never rises through zero, no lock point")


def parabola(phase, fine, centre, span=SPAN):
    """Least-squares a + b*x + c*x^2 over |x| <= span, x = phase - centre."""
    step = np.median(np.diff(phase))
    if phase[0] > centre - span + step / 2 or phase[-1] < centre + span - step / 2:
        raise FitError(f"the sweep {phase[0]:.3f} to {phase[-1]:.3f} rad does not cover "
                       f"{centre:.3f} +- {span} rad")
    x = phase - centre
    inside = np.abs(x) <= span + 1e-9
    if np.count_nonzero(inside) < MIN_ROWS:
        raise FitError("too few points inside the fit range")
    c, b, a = np.polyfit(x[inside], fine[inside], 2)
    if b <= 0:
        raise FitError(f"the fine pump gain at the lock point is not positive ({b:.3e} A/rad)")
    return a, b, c


def local_slopes(phase, fine, points=SLOPE_POINTS):
    """Slope of a straight line through each run of consecutive points."""
    half = points // 2
    centres, slopes = [], []
    for i in range(half, len(phase) - half):
        window = slice(i - half, i + half + 1)
        slope, _ = np.polyfit(phase[window], fine[window], 1)
        centres.append(phase[i])
        slopes.append(slope)
    return np.array(centres), np.array(slopes)


def lock_gain(phase, fine, centre, width=LOCK_WIDTH):
    """dI/dphi at the lock point, a straight line through centre +- width."""
    near = np.abs(phase - centre) <= width + 1e-9
    if np.count_nonzero(near) < SLOPE_POINTS:
        raise FitError("too few points next to the lock point")
    slope, _ = np.polyfit(phase[near], fine[near], 1)
    return float(slope)


def gain_deviation(phase, fine, centre, gain, span):
    """Largest |dI/dphi / gain - 1| over centre +- span, in %."""
    centres, slopes = local_slopes(phase, fine)
    inside = np.abs(centres - centre) <= span + 1e-9
    if np.count_nonzero(inside) < 3:
        raise FitError(f"too few local slopes inside +- {span:.2f} rad")
    return 100 * float(np.max(np.abs(slopes[inside] / gain - 1)))


def figures(folder):
    phase, fine, coarse = read_table(os.path.join(folder, MAIN_TABLE))
    centre = lock_phase(phase, coarse)
    a, b, c = parabola(phase, fine, centre)
    beta = 2 * c / b
    gain = lock_gain(phase, fine, centre)
    return {
        "lock_rad": centre,
        "gain_a_per_rad": b,
        "beta_per_rad": beta,
        "beta_abs_per_rad": abs(beta),
        "gain_dev_pct": gain_deviation(phase, fine, centre, gain, SPAN),
        "gain_dev_3ns_pct": gain_deviation(phase, fine, centre, gain, SPAN_3NS),
        "fine_shift_mv": abs(a) * RB * 1e3,
    }


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pump_fit: error: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(folder)
    except FitError as error:
        print(f"pump_fit: error: {error}", file=sys.stderr)
        return 1
    print(f"note: lock at {result['lock_rad']:.3f} rad, gain {result['gain_a_per_rad'] * 1e6:.2f} uA/rad "
          f"(Icp {2 * math.pi * result['gain_a_per_rad'] * 1e6:.1f} uA), "
          f"signed beta {result['beta_per_rad']:+.5f} /rad")
    for name in ("beta_abs_per_rad", "gain_dev_pct", "gain_dev_3ns_pct", "fine_shift_mv"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
