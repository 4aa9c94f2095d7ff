#!/usr/bin/env python3
# =============================================================================
# frac_ratio.py   Modulator swing against the offset window by ratio
# =============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import edges  # noqa: E402
from edges import MeasurementError  # noqa: E402

F_REF       = 50e6
FRAC_BITS   = 20
RATIO_RANGE = (10.0, 20.0)

# Window-mode detector at tt, spacing from the reference edge to the divider
# edge at the PFD pins (frac bench and near-lock deck of the fractional lock
# record, extracted PFD and fine pump)
WINDOW_CLOSE = 6.8e-9            # UP switches outlast the offset switches beyond this
FINE_NULL    = 7.0e-9            # fine charge zero on the static currents
COARSE_NULL  = 7.5e-9            # coarse charge zero, the loop's mean spacing

# fine node
ICP          = 140e-6            # fine pump at code 16
RB           = 7.65e3            # R4 parallel R5
NODE_C       = 2.5e-12           # vpump's own capacitance with the pump's
LINEAR_HALF  = 0.35              # fine pump linear range about VDD/2

# modulator cycles for the swing, and those dropped while it starts
SWING_CYCLES = 4096
SWING_SKIP   = 64
SEED         = 1


# -----------------------------------------------------------------------------
# Modulator
# -----------------------------------------------------------------------------

def mash_offsets(nfrac, count):
    """Ratio offsets of grifo_mash without dither, cycle by cycle from reset."""
    if not (isinstance(nfrac, (int, np.integer)) and 0 <= nfrac < 2**FRAC_BITS):
        raise ValueError(f"nfrac {nfrac!r} is not an integer from 0 to 2^{FRAC_BITS} - 1")
    if not (isinstance(count, (int, np.integer)) and count > 0):
        raise ValueError(f"count {count!r} is not a positive integer")
    modulus = 2**FRAC_BITS
    sums = [0, 0, 0]
    carries = [0, 0, 0]
    delay1, delay2, delay3 = [0, 0], [0, 0], [0, 0]
    found = np.empty(count, dtype=int)
    for cycle in range(count):
        # register update on the divider edge, then the sum of the new state
        next1 = sums[0] + nfrac
        next2 = sums[1] + sums[0]
        next3 = sums[2] + sums[1]
        delay1 = [carries[0], delay1[0]]
        delay2 = [carries[1], delay2[0]]
        delay3 = [carries[2], delay3[0]]
        sums = [next1 % modulus, next2 % modulus, next3 % modulus]
        carries = [next1 // modulus, next2 // modulus, next3 // modulus]
        found[cycle] = (delay1[1] + delay2[0] - delay2[1] + carries[2] - 2 * delay3[0] + delay3[1])
    return found


def swing_samples(nfrac, count=SWING_CYCLES, skip=SWING_SKIP):
    """Divider phase about its mean in output periods, cycle by cycle after the start."""
    if not 0 <= skip < count - 1:
        raise ValueError(f"skip {skip} leaves too few of {count} cycles")
    phase = np.cumsum(mash_offsets(nfrac, count) - nfrac / 2**FRAC_BITS)[skip:]
    return phase - phase.mean()


def phase_swing(nfrac, count=SWING_CYCLES, skip=SWING_SKIP):
    """Lowest and highest divider phase about its mean, and the ratio offsets' range."""
    phase = swing_samples(nfrac, count, skip)
    offsets = mash_offsets(nfrac, count)[skip:]
    return float(phase.min()), float(phase.max()), int(offsets.min()), int(offsets.max())


def split_ratio(ratio):
    """NINT and NFRAC of a ratio, as the frac bench sets them."""
    if not (math.isfinite(ratio) and RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]):
        raise ValueError(f"ratio {ratio!r} is outside {RATIO_RANGE[0]:g} to {RATIO_RANGE[1]:g}")
    nint = math.floor(ratio)
    nfrac = round((ratio - nint) * 2**FRAC_BITS)
    if nfrac == 2**FRAC_BITS:
        nint, nfrac = nint + 1, 0
    return nint, nfrac


# -----------------------------------------------------------------------------
# Swing against the window and the fine node
# -----------------------------------------------------------------------------

def window_row(ratio, icp=ICP):
    """Spacing range about the coarse null and the fine node's levels at one ratio."""
    nint, nfrac = split_ratio(ratio)
    period = 1 / ((nint + nfrac / 2**FRAC_BITS) * F_REF)
    low, high, least, most = phase_swing(nfrac)
    spacing = COARSE_NULL + period * swing_samples(nfrac)
    earliest, latest = float(spacing.min()), float(spacing.max())
    mean_fine = RB * F_REF * icp * (COARSE_NULL - FINE_NULL)
    return dict(ratio=ratio, period=period, least=least, most=most, low=low, high=high,
                earliest=earliest, latest=latest,
                inside=float(np.mean(spacing < WINDOW_CLOSE)),
                vfine_mean=mean_fine,
                vpump_low=mean_fine + icp * low * period / NODE_C,
                vpump_high=mean_fine + icp * high * period / NODE_C)


def ratio_grid(seed=SEED, per_integer=8):
    """Fractions drawn with a fixed seed for every integer part from 10 to 19."""
    generator = np.random.default_rng(seed)
    ratios = []
    for nint in range(10, 20):
        ratios += [nint + float(fraction) for fraction in np.sort(generator.uniform(0, 1, per_integer))]
    return ratios


def table(ratios, icp=ICP):
    rows = [window_row(ratio, icp) for ratio in ratios]
    lines = [f"{'ratio':>9} {'T ns':>6} {'offset':>7} {'phase':>13} {'spacing ns':>13} "
             f"{'in window':>9} {'vpump - VDD/2 V':>17}"]
    for row in rows:
        lines.append(f"{row['ratio']:9.4f} {row['period'] * 1e9:6.3f} {row['least']:+3d}{row['most']:+4d} "
                     f"{row['low']:+6.2f}{row['high']:+7.2f} "
                     f"{row['earliest'] * 1e9:6.2f}{row['latest'] * 1e9:7.2f} {row['inside'] * 100:8.0f}% "
                     f"{row['vpump_low']:+8.3f}{row['vpump_high']:+9.3f}")
    return rows, "\n".join(lines)


# -----------------------------------------------------------------------------
# Figures of a frac bench run
# -----------------------------------------------------------------------------

def following_delays(reference, divider):
    """Delay from each reference edge to the divider edge of its own cycle.

    The divider edge of a cycle is taken from a quarter period before the
    reference edge up to three quarters after it, so spacings past half a
    period still read positive.
    """
    reference = np.asarray(reference, dtype=float)
    divider = np.asarray(divider, dtype=float)
    edges.need(divider, 2, "divider edges")
    period = 1 / F_REF
    kept, found = [], []
    for edge in reference:
        inside = divider[(divider >= edge - period / 4) & (divider < edge + 3 * period / 4)]
        if len(inside) > 1:
            raise MeasurementError(f"two divider edges in the reference cycle at {edge * 1e6:.4f} us")
        if len(inside) == 1:
            kept.append(edge)
            found.append(inside[0] - edge)
    return np.array(kept), np.array(found)


def level_at(time, value, when, span):
    """Mean of a node over span seconds ending at when."""
    inside = (time > when - span) & (time <= when)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"too few points to average before {when * 1e6:.3f} us")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def run_figures(folder, ratio, vdd=1.8, cycles=(200, 10)):
    """Lock, fine node, coarse drift and spacing figures of a frac bench run folder."""
    folder = Path(folder)
    for name in ("settle.raw", "settle_ring.txt"):
        if not (folder / name).is_file():
            raise MeasurementError(f"{folder / name}: no such file")
    vectors = edges.read(folder / "settle.raw")
    ring = edges.read_events(folder / "settle_ring.txt")
    return trace_figures(vectors, ring, ratio, vdd, cycles)


def trace_figures(vectors, ring, ratio, vdd=1.8, cycles=(200, 10)):
    time = vectors["time"]
    reference = edges.crossings(time, edges.vector(vectors, "v(xana.ref)"), vdd / 2, "rise")
    divider = edges.crossings(time, edges.vector(vectors, "v(clk_div)"), vdd / 2, "rise")
    reference = edges.need(reference[reference <= min(divider[-1], ring[-1])], max(cycles) + 1, "reference edges")
    figures = {f"lock_ppm_{count}": edges.frequency_error_ppm(ring, reference, count, ratio) for count in cycles}

    longest = max(cycles)
    begin, end = reference[-longest - 1], reference[-1]
    span = (time >= begin) & (time <= end)
    for node, name in (("xana.vfine", "vfine"), ("xana.vpump", "vpump")):
        value = edges.vector(vectors, f"v({node})")
        figures[f"{name}_min"] = float(value[span].min())
        figures[f"{name}_max"] = float(value[span].max())
        figures[f"{name}_mean"] = level_at(time, value, end, end - begin)

    coarse = edges.vector(vectors, "v(xana.vcoarse)")
    for when in (1e-6, 3e-6):
        if time[-1] < when + 1e-6:
            raise MeasurementError(f"the run stops at {time[-1] * 1e6:.3f} us, before {when * 1e6 + 1:g} us")
        figures[f"vcoarse_{when * 1e6:.0f}us"] = level_at(time, coarse, when, 1 / F_REF)
    figures["vcoarse_end"] = level_at(time, coarse, end, 1 / F_REF)
    figures["vcoarse_drift_last_us"] = figures["vcoarse_end"] - level_at(time, coarse, end - 1e-6, 1 / F_REF)

    kept, delay = following_delays(reference, divider)
    delay = edges.need(delay[(kept >= begin) & (kept < end)], longest // 2, "reference-to-divider delays")
    figures["delay_min_ns"] = float(delay.min()) * 1e9
    figures["delay_max_ns"] = float(delay.max()) * 1e9
    figures["delay_mean_ns"] = float(delay.mean()) * 1e9
    return figures


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Modulator swing against the offset window by ratio")
    parser.add_argument("--ratio", type=float, action="append", help="ratio to add to the seeded grid")
    parser.add_argument("--run", nargs=2, metavar=("FOLDER", "RATIO"), action="append",
                        help="frac bench run folder and its ratio")
    arguments = parser.parse_args()
    try:
        ratios = sorted(ratio_grid() + (arguments.ratio or []))
        _, text = table(ratios)
        print(f"seed {SEED}, Icp {ICP * 1e6:g} uA, Rb {RB / 1e3:g} kohm, node {NODE_C * 1e12:g} pF, "
              f"coarse null {COARSE_NULL * 1e9:g} ns, fine null {FINE_NULL * 1e9:g} ns, "
              f"window close {WINDOW_CLOSE * 1e9:g} ns")
        print(text)
        for folder, given in arguments.run or []:
            nint, nfrac = split_ratio(float(given))
            figures = run_figures(folder, nint + nfrac / 2**FRAC_BITS)
            print(f"run {folder} at {nint} + {nfrac}/2^{FRAC_BITS}")
            for name, value in figures.items():
                print(f"  {name} = {value:.6g}")
    except (ValueError, MeasurementError) as error:
        print(f"failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
