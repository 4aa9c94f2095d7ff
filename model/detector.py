#!/usr/bin/env python3
# =============================================================================
# detector.py   PFD and both pumps near lock, charge against spacing
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import edges  # noqa: E402
import run_corner as loop  # noqa: E402
from edges import MeasurementError  # noqa: E402
from fit import pulse_train  # noqa: E402
from run_corner import bits, finish, includes, simulate  # noqa: E402

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

PERIOD        = 1 / loop.F_REF
FIRST_EDGE    = 10e-9           # s, first reference edge, after the enable at 2 ns
WARM_CYCLES   = 4               # at the first spacing, on-levels reach their switching state
HOLD_CYCLES   = 2               # at each spacing, the last HOLD_CYCLES - 1 are kept
WINDOW_LEAD   = 5e-9            # s, a cycle's charge is taken from this far ahead of its edge
DIVIDER_WIDTH = 1e-9            # s, one ring period, as the divider's output pulse
EDGE          = 100e-12         # s, source edges ahead of the kit drivers
MAX_SKEW      = 100e-12         # s, common shift of the pin spacings from the plan
GAIN_SPAN     = 30e-12          # s either side of the lock offset for the incremental gains
DEAD_FRACTION = 0.5             # local gain below this share of static counts as dead band

# The charge per cycle near lock moves by tenths of a femtocoulomb, below
# what the default reltol of 1e-3 resolves: at 1e-3 and 0.5 ns steps it came
# out as a staircase, which a 10 ps step at reltol 1e-4 did not reproduce.
# At reltol 1e-4 the points within 100 ps of lock agree with that run to
# 0.1 fC.
OPTIONS       = ".option method=trap klu bypass=1 reltol=1e-4"

# The pulses set the step near each edge, and between them the pumps carry
# only their static currents, so a longer step there costs no charge.
LONGEST_STEP  = 2e-9

# Spacings are divider edge minus reference edge at the PFD pins. They run
# out from the middle in both signs, and the first comes again at the end
# to show any drift of the on-levels.
SPACINGS = tuple(value * 1e-12 for value in
                 (50, 75, 25, 100, 0, -50, 200, 300, -200, 50))


# -----------------------------------------------------------------------------
# Data reduction
# -----------------------------------------------------------------------------

def cycle_charges(time, current, starts, period=PERIOD):
    """Charge of a held node's source current over one period from each start."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise MeasurementError("current trace and time differ in shape")
    if not np.all(np.isfinite(current)) or np.any(np.diff(time) < 0):
        raise MeasurementError("current trace is not finite or time runs back")
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    starts = np.asarray(starts, dtype=float)
    if np.any(starts < time[0]) or np.any(starts + period > time[-1]):
        raise MeasurementError("a cycle lies outside the run")
    return np.interp(starts + period, time, charge) - np.interp(starts, time, charge)


def zero_crossing(spacing, charge):
    """Spacing at which a rising charge characteristic passes zero, by linear interpolation."""
    above = np.nonzero(charge > 0)[0]
    if not len(above) or above[0] == 0:
        raise MeasurementError("coarse charge does not pass zero inside the measured spacings")
    high = above[0]
    low = high - 1
    return float(spacing[low] - charge[low] * (spacing[high] - spacing[low]) / (charge[high] - charge[low]))


def local_slope(spacing, charge, centre, span=GAIN_SPAN):
    """Slope of charge against spacing by a straight line over centre +- span (at least two points)."""
    inside = np.abs(spacing - centre) <= span + 1e-15
    if inside.sum() < 2:
        order = np.argsort(np.abs(spacing - centre))
        inside = np.zeros(len(spacing), dtype=bool)
        inside[order[:2]] = True
    return float(np.polyfit(spacing[inside], charge[inside], 1)[0])


def dead_band(spacing, charge, static, centre, reach=GAIN_SPAN):
    """Width of the run of measured intervals whose gain is under DEAD_FRACTION of static, about centre.

    The run counts when it holds centre or ends within reach of it, because
    a phase error that leaves lock by that much already falls into it.
    """
    slope = np.diff(charge) / np.diff(spacing)
    dead = slope < DEAD_FRACTION * static
    widest = 0.0
    index = 0
    while index < len(dead):
        if not dead[index]:
            index += 1
            continue
        end = index
        while end + 1 < len(dead) and dead[end + 1]:
            end += 1
        low, high = spacing[index], spacing[end + 1]
        if low - reach <= centre <= high + reach:
            widest = max(widest, float(high - low))
        index = end + 1
    return widest


def characteristic(spacing, fine, coarse, icp, icoarse):
    """The detector near lock from charge per cycle against spacing.

    spacing is divider edge minus reference edge at the PFD pins, fine and
    coarse the net charge per cycle into each pump's held node, icp and
    icoarse the pumps' static UP currents. Repeated spacings are averaged,
    and their spread is kept as the measurement's own scatter.
    """
    try:
        spacing, fine, coarse = (np.asarray(values, dtype=float).ravel() for values in (spacing, fine, coarse))
    except (TypeError, ValueError):
        raise MeasurementError("detector table does not parse as numbers") from None
    if not (len(spacing) == len(fine) == len(coarse)):
        raise MeasurementError("detector columns differ in length")
    if not all(np.all(np.isfinite(values)) for values in (spacing, fine, coarse)):
        raise MeasurementError("detector table holds nan or inf")
    if not (math.isfinite(icp) and icp > 0 and math.isfinite(icoarse) and icoarse > 0):
        raise MeasurementError("static pump currents must be positive")
    points = np.unique(np.round(spacing, 15))
    if len(points) < 5:
        raise MeasurementError(f"{len(points)} distinct spacings, at least 5 needed")
    scatter = 0.0
    mean_fine, mean_coarse = [], []
    for point in points:
        same = np.abs(spacing - point) < 1e-15
        mean_fine.append(fine[same].mean())
        mean_coarse.append(coarse[same].mean())
        if same.sum() > 1:
            scatter = max(scatter, float(np.ptp(coarse[same])), float(np.ptp(fine[same])))
    mean_fine, mean_coarse = np.array(mean_fine), np.array(mean_coarse)

    # both pumps must move charge up with a later divider edge over the whole span
    for name, values, static in (("fine", mean_fine, icp), ("coarse", mean_coarse, icoarse)):
        overall = (values[-1] - values[0]) / (points[-1] - points[0])
        if overall < 0.25 * static:
            raise MeasurementError(f"{name} charge does not rise with the spacing "
                                   f"({overall * 1e6:.2f} uA against {static * 1e6:.2f} uA static)")

    lock = zero_crossing(points, mean_coarse)
    fine_slope = local_slope(points, mean_fine, lock)
    coarse_slope = local_slope(points, mean_coarse, lock)
    return dict(spacing=points, fine=mean_fine, coarse=mean_coarse, lock_offset=lock,
                fine_lock=float(np.interp(lock, points, mean_fine)),
                fine_gain_lock=fine_slope / icp, coarse_gain_lock=coarse_slope / icoarse,
                fine_dead_band=dead_band(points, mean_fine, icp, lock),
                coarse_dead_band=dead_band(points, mean_coarse, icoarse, lock),
                fine_gain_far=float((mean_fine[-1] - mean_fine[0]) / (points[-1] - points[0])) / icp,
                coarse_gain_far=float((mean_coarse[-1] - mean_coarse[0]) / (points[-1] - points[0])) / icoarse,
                scatter=scatter)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def schedule(spacings=SPACINGS, warm=WARM_CYCLES, hold=HOLD_CYCLES):
    """Spacing of every cycle, and the cycles that are kept."""
    plan = [spacings[0]] * warm
    kept = []
    for spacing in spacings:
        start = len(plan)
        plan += [spacing] * hold
        kept += range(start + 1, start + hold)
    return plan, kept


def deck_lines(corner, code, vpump, vcoarse, ref_rises, div_rises):
    """PFD, both pumps, bias and the loop's loads, pump nodes held at their lock levels.

    Each clock comes from a source with 100 ps edges through a kit inverter
    pair, which gives the PFD pins real edges and a driver's impedance.
    """
    vdd = corner.vdd
    ports = loop.Ports(corner, set())
    trims = tuple("vdd" if bit else "0" for bit in bits(code, 5))
    bias = {"en": "vdd", "ibias_cp": "ibias_cp", "ibias_vco": "ibias_vco", "ibias_rep": "ibias_rep",
            "vdd": "vdd", "vss": "0"}
    pfd = {"ref": "ref", "div": "div", "en": "en", "window_en": "window_en", "up": "up", "dn": "dn",
           "window": "window", "late": "late", "early": "early", "vdd": "vdd", "vss": "0"}
    fine = loop.pump_nets("up", "window", "vpump", trims, "ibias_rep") | {"dn": "dn"}
    coarse = {"up": "up", "dn": "dn", "window": "window", "en": "vdd", "preset": "0", "ibias": "ibias_cp",
              "vcoarse": "vcoarse", "vc_low": "vc_low", "vc_high": "vc_high", "vdd": "vdd", "vss": "0"}
    lines = [f"vdd vdd 0 {vdd}",
             f"vhold vpump 0 {vpump:.5f}",
             f"vchold vcoarse 0 {vcoarse:.5f}",
             f"vref ref_src 0 pwl({pulse_train(ref_rises, vdd, 0.5 * PERIOD, EDGE)})",
             f"vdiv div_src 0 pwl({pulse_train(div_rises, vdd, DIVIDER_WIDTH, EDGE)})",
             f"ven en_src 0 pwl(0 0 2n 0 2.05n {vdd})",
             "xtie_window 0 0 vdd vdd window_en_spare window_en sky130_fd_sc_hd__conb_1"]
    for name in ("ref", "div", "en"):
        lines += [f"x{name}a {name}_src 0 0 vdd vdd {name}_b sky130_fd_sc_hd__inv_1",
                  f"x{name}b {name}_b 0 0 vdd vdd {name} sky130_fd_sc_hd__inv_2"]
    lines += [ports.line("xbias", "bias", bias), "rbias_vco ibias_vco 0 50k",
              ports.line("xpfd", "pfd", pfd),
              ports.line("xcpfine", "cp_fine", fine),
              ports.line("xcpcoarse", "cp_coarse", coarse)]
    for name in ("late", "early", "vc_low", "vc_high"):
        lines.append(f"xload_{name} {name} 0 0 vdd vdd load_{name} sky130_fd_sc_hd__inv_1")
    lines += [f"cw_{net} {net} 0 20f" for net in ("ref", "div", "up", "dn", "window", "late", "early",
                                                   "ibias_cp", "ibias_vco", "ibias_rep", "vc_low", "vc_high")]
    return lines


def measure(corner, code=16, vpump=None, vcoarse=None, icp=None, icoarse=None, spacings=SPACINGS,
            name="detector_lock", options=None, tmax=None):
    """Charge per cycle of both pumps against spacing at the corner, and its reduction.

    icp and icoarse are the static UP currents that the gains are taken
    against (icp at this code).
    """
    vdd = corner.vdd
    vpump = vdd / 2 if vpump is None else vpump
    vcoarse = vdd / 2 if vcoarse is None else vcoarse
    if icp is None or icoarse is None:
        raise MeasurementError("the static pump currents are needed for the gains")
    plan, kept = schedule(spacings)
    ref_rises = [FIRST_EDGE + cycle * PERIOD for cycle in range(len(plan) + 1)]
    div_rises = [ref_rises[cycle] + spacing for cycle, spacing in enumerate(plan)]
    stop = ref_rises[-1] - 1e-9
    lines = [f"* GRIFO detector near lock at {corner.name}", *includes(corner, set()),
             *deck_lines(corner, code, vpump, vcoarse, ref_rises, div_rises),
             ".save time v(ref) v(div) v(up) v(dn) i(vhold) i(vchold)"]
    options = OPTIONS if options is None else options
    tmax = LONGEST_STEP if tmax is None else tmax
    tran = f"{options}\n.tran 10p {stop:.6g} 0 {tmax:.4g}"
    cpu = simulate(corner, name, finish(lines, corner, tran))

    vectors = edges.read(corner.folder / f"{name}.raw")
    if vectors["time"][-1] < stop * 0.999:
        raise MeasurementError(f"the detector run stopped at {vectors['time'][-1] * 1e9:.1f} ns")
    result = reduce(vectors, plan, kept, vdd, icp, icoarse)
    return result, cpu


def reduce(vectors, plan, kept, vdd, icp, icoarse):
    """The characteristic from the run's pins and held-node currents.

    Each kept cycle's charge is taken over one period from WINDOW_LEAD
    ahead of its reference edge, and each planned spacing takes the mean of
    its cycles' spacings at the pins.
    """
    time = vectors["time"]
    ref = edges.crossings(time, edges.vector(vectors, "v(ref)"), vdd / 2, "rise")
    div = edges.crossings(time, edges.vector(vectors, "v(div)"), vdd / 2, "rise")
    ref = ref[ref > FIRST_EDGE - 1e-9]
    edges.need(ref, len(plan), "reference edges of the detector run")
    ref = ref[: len(plan)]
    nearest = np.searchsorted(div, ref - 2.5e-9)
    if np.any(nearest >= len(div)):
        raise MeasurementError("a divider edge is missing in the detector run")
    pin = div[nearest] - ref

    # The drawn PFD loads its two inputs unequally, so every spacing at the
    # pins is shifted by one common skew. Only scatter about it is an error.
    offset = pin - np.array(plan)
    skew = float(np.median(offset))
    if abs(skew) > MAX_SKEW:
        raise MeasurementError(f"the divider edges sit {skew * 1e12:+.0f} ps from their planned spacings "
                               f"at the pins, beyond {MAX_SKEW * 1e12:.0f} ps")
    if np.any(np.abs(offset - skew) > 50e-12):
        raise MeasurementError("a divider edge lies far from its planned spacing")
    starts = ref[kept] - WINDOW_LEAD
    fine = cycle_charges(time, edges.vector(vectors, "i(vhold)"), starts)
    coarse = cycle_charges(time, edges.vector(vectors, "i(vchold)"), starts)
    planned = np.array([plan[cycle] for cycle in kept])
    measured = pin[kept]
    for point in set(planned):
        same = planned == point
        measured[same] = measured[same].mean()
    return characteristic(measured, fine, coarse, icp, icoarse)


def model_keys(result):
    """The loop model's detector entries: spacing and charge per cycle of each pump."""
    return dict(detector_spacing=np.array(result["spacing"]), detector_fine=np.array(result["fine"]),
                detector_coarse=np.array(result["coarse"]))


def describe(result):
    table = " ".join(f"{s * 1e12:.0f}:{f * 1e15:+.2f}/{c * 1e15:+.3f}"
                     for s, f, c in zip(result["spacing"], result["fine"], result["coarse"]))
    return [f"lock offset {result['lock_offset'] * 1e12:+.1f} ps (coarse charge zero), fine charge there "
            f"{result['fine_lock'] * 1e15:+.2f} fC a cycle",
            f"gain near lock against static: fine {result['fine_gain_lock']:.3f}, "
            f"coarse {result['coarse_gain_lock']:.3f}; over the whole span: fine {result['fine_gain_far']:.3f}, "
            f"coarse {result['coarse_gain_far']:.3f}",
            f"dead band: fine {result['fine_dead_band'] * 1e12:.0f} ps, coarse "
            f"{result['coarse_dead_band'] * 1e12:.0f} ps; largest spread between cycles of one spacing "
            f"{result['scatter'] * 1e15:.3f} fC",
            f"spacing ps: fine fC / coarse fC {table}"]


def main():
    import argparse

    parser = argparse.ArgumentParser(description="GRIFO detector near lock at one corner")
    parser.add_argument("--code", type=int, default=16)
    parser.add_argument("--vpump", type=float)
    parser.add_argument("--vcoarse", type=float)
    parser.add_argument("--icp", type=float, required=True, help="static fine UP current at this code, A")
    parser.add_argument("--icoarse", type=float, required=True, help="static coarse UP current, A")
    arguments = parser.parse_args()
    corner = loop.Corner("detector")
    result, cpu = measure(corner, arguments.code, arguments.vpump, arguments.vcoarse, arguments.icp,
                          arguments.icoarse)
    for text in describe(result):
        print(f"note: {text}")
    for key in ("lock_offset", "fine_gain_lock", "coarse_gain_lock", "fine_dead_band", "coarse_dead_band"):
        print(f"{key} = {result[key]:.6g}")
    print(f"detector_cpu_s = {cpu:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (loop.RunError, MeasurementError) as error:
        print(f"failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
