#!/usr/bin/env python3
# =============================================================================
# fit.py   Block measurements of the GRIFO model at one corner
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import edges  # noqa: E402
import run_corner as loop  # noqa: E402
from edges import MeasurementError  # noqa: E402
from run_corner import RunError, bits, finish, includes, note, simulate  # noqa: E402

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

F_REF          = loop.F_REF
VC_LOW         = loop.VC_LOW
VC_HEADROOM    = loop.VC_HEADROOM
MODE           = loop.MODES["loop"]
NOISE_OPTIONS  = ".option method=trap"

# ring tuning ramps
RAMP_MARGIN    = 0.1             # V from either rail
BAND_POINTS    = 9
TABLE_MARGIN   = 0.3             # V from either rail, table ends
RAMP_CYCLES    = 16              # each way, at the band's slowest
FINE_CYCLES    = 8               # each way, at the band's middle
FINE_SWING     = 0.075           # V either side of the divider level
STEPS_FASTEST  = 60              # time points a cycle at the band's fastest

# Typical band edges of the ring (vco bench at tt), only to plan run lengths
# and time steps. Bands fall geometrically from band 0.
PLAN_LOW       = (1.25e9, 0.237e9)
PLAN_HIGH      = (1.90e9, 0.394e9)

# divider search, as ratios of the fastest band
DIVIDER_FIRST  = 1.10
DIVIDER_STEPS  = {True: 1.25, False: 1.00}
DIVIDER_MODULI = range(10, 21)
DIVIDER_START  = 4

# swept-phase pump run
BETA_PHASES    = (-1.3, -0.65, 0.0, 0.65, 1.3)
BETA_SETTLE    = 4
BETA_HOLD      = 2

# ring impulse sensitivity and noise, at the 1000 MHz point
NOISE_TARGET   = 1000e6
KICKS          = 24
KICK_SPACING   = 4               # ring cycles from one kick to the next
KICK_CHARGE    = 4e-15
KICK_WIDTH     = 20e-12
KICK_SETTLE    = 10              # cycles before the first kick
BIAS_POINTS    = 16
STEPS_JITTER   = 200
WHITE_HZ       = 50e6
FLICKER_HZ     = 10e3
RING_OFFSETS   = (1e4, 1e5, 1e6, 1e7)

# The crystal is outside the IP and its noise is an input, not a fit: an
# ordinary 50 MHz crystal oscillator falling at 20 dB a decade to its floor,
# the form of Herzel's reference term (Section IV-A).
REFERENCE_NOISE = {"offset_hz": 1e3, "dbc_hz": -130.0, "floor_dbc_hz": -155.0,
                   "source": "assumed crystal oscillator, not fitted"}


def plan_frequency(band, ends):
    fastest, slowest = ends
    return fastest * (slowest / fastest) ** (band / 15)


# -----------------------------------------------------------------------------
# Data reduction
# -----------------------------------------------------------------------------

def segment_frequency(rises, start, stop, guard=0.0):
    """Cycle frequencies of a rising-edge train between start and stop, with each cycle's centre."""
    rises = np.asarray(rises, dtype=float)
    inside = rises[(rises >= start + guard) & (rises <= stop - guard)]
    if len(inside) < 4:
        raise MeasurementError(f"{len(inside)} ring edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return 0.5 * (inside[1:] + inside[:-1]), 1.0 / np.diff(inside)


def ramp_level(time, start, stop, begin, end):
    """Level of a linear ramp from begin at start to end at stop."""
    return begin + (end - begin) * (np.asarray(time) - start) / (stop - start)


def two_way_curve(up, down, grid, degree=4):
    """Frequency at the grid levels, and its fits, from an upward and a downward ramp.

    Each ramp is (level, frequency) with the level taken at the cycle's
    centre. The ring lags its control, so one ramp reads high and the other
    low by the same amount, and the mean of their fits cancels the lag to
    first order.
    """
    grid = np.asarray(grid, dtype=float)
    fits = []
    for name, (level, frequency) in (("upward", up), ("downward", down)):
        level, frequency = np.asarray(level, dtype=float), np.asarray(frequency, dtype=float)
        if len(level) != len(frequency) or len(level) < degree + 3:
            raise MeasurementError(f"the {name} ramp has {len(level)} cycles")
        if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
            raise MeasurementError(f"the {name} ramp holds a bad frequency")
        if grid[0] < level.min() - 0.05 or grid[-1] > level.max() + 0.05:
            raise MeasurementError(f"the {name} ramp covers {level.min():.3f} to {level.max():.3f} V, "
                                   f"not {grid[0]:.3f} to {grid[-1]:.3f} V")
        fits.append(np.polynomial.Polynomial.fit(level, frequency, degree))
    return 0.5 * (fits[0](grid) + fits[1](grid)), fits


def curve_slope(fits, level):
    """Slope of the mean of the ramp fits at level."""
    return float(np.mean([fit.deriv()(level) for fit in fits]))


def line_slope(level, frequency):
    level, frequency = np.asarray(level, dtype=float), np.asarray(frequency, dtype=float)
    if len(level) < 3 or len(level) != len(frequency) or np.ptp(level) <= 0:
        raise MeasurementError(f"{len(level)} cycles for a slope")
    return float(np.polyfit(level, frequency, 1)[0])


def ladder_from_ac(frequency, v_pump, v_ladder, v_fine, current):
    """R4 parallel R5, C2, R3, C3, R6 and C4 from AC node voltages with a current into vpump.

    Every node equation is linear in the conductances and capacitances, so a
    least-squares solve over the frequencies gives them with no starting
    guess.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = [np.asarray(value, dtype=complex) for value in (v_pump, v_ladder, v_fine, current)]
    if any(len(value) != len(frequency) for value in values) or len(frequency) < 3:
        raise MeasurementError("the AC vectors differ in length or hold fewer than three points")
    if not all(np.all(np.isfinite(value)) for value in [frequency, *values]):
        raise MeasurementError("the AC vectors hold nan or inf")
    v_pump, v_ladder, v_fine, current = values
    s = 2j * np.pi * frequency
    zero = np.zeros_like(v_pump)

    # unknowns gb, C2, g3, C3, g6, C4, in mS and pF
    scale = np.array([1e-3, 1e-12, 1e-3, 1e-12, 1e-3, 1e-12])
    matrix = np.vstack([
        np.column_stack([v_pump, s * v_pump, v_pump - v_ladder, zero, zero, zero]),
        np.column_stack([zero, zero, v_ladder - v_pump, s * v_ladder, v_ladder - v_fine, zero]),
        np.column_stack([zero, zero, zero, zero, v_fine - v_ladder, s * v_fine]),
    ]) * scale
    target = np.concatenate([current, zero, zero])
    system = np.vstack([matrix.real, matrix.imag])
    right = np.concatenate([target.real, target.imag])
    solution, *_ = np.linalg.lstsq(system, right, rcond=None)
    if np.linalg.norm(system @ solution - right) > 0.02 * np.linalg.norm(right):
        raise MeasurementError("the ladder fit leaves a large residual, so the cell is not the expected ladder")
    gb, c2, g3, c3, g6, c4 = solution * scale
    if min(gb, c2, g3, c3, g6, c4) <= 0:
        raise MeasurementError("the ladder fit gives a value that is not positive")
    return dict(rb=1 / gb, c2=c2, r3=1 / g3, c3=c3, r6=1 / g6, c4=c4)


def capacitance_from_ac(frequency, voltage, current):
    """Capacitance of a node driven by an AC current, from its voltage."""
    frequency = np.asarray(frequency, dtype=float)
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if len(frequency) < 1 or len(voltage) != len(frequency) or len(current) != len(frequency):
        raise MeasurementError("no usable AC points for the capacitance")
    if np.any(voltage == 0) or not np.all(np.isfinite(voltage)):
        raise MeasurementError("the capacitance node holds a zero or bad voltage")
    values = (current / voltage).imag / (2 * np.pi * frequency)
    if np.any(values <= 0):
        raise MeasurementError("the node does not look capacitive")
    return float(np.median(values))


def flag_level(sweep, flag, vdd, edge):
    """Sweep level at which a flag crosses half the supply, rising or falling with the sweep."""
    found = edges.crossings(np.asarray(sweep, dtype=float), np.asarray(flag, dtype=float), vdd / 2, edge)
    if len(found) != 1:
        raise MeasurementError(f"the flag crosses {len(found)} times ({edge}) where once is expected")
    return float(found[0])


def interval_counts(edges_time, frequency):
    """Input cycles in each interval of a divider edge train clocked at frequency."""
    edges_time = np.asarray(edges_time, dtype=float)
    if len(edges_time) < 2 or frequency <= 0:
        raise MeasurementError("too few divider edges or no clock frequency")
    return np.diff(edges_time) * frequency


def divider_errors(edges_time, loaded, frequency, start=DIVIDER_START):
    """Miscounted intervals, and the moduli judged, for a divider edge train.

    loaded[k] is the modulus that the register took at edge k, and it sets
    the interval from edge k+1 to edge k+2. Edges before start only start
    the divider.
    """
    counts = interval_counts(edges_time, frequency)
    loaded = np.asarray(loaded, dtype=float)
    if len(loaded) != len(edges_time):
        raise MeasurementError("one loaded modulus is needed for every divider edge")
    wrong, judged = [], set()
    for index in range(start, len(edges_time) - 2):
        modulus = int(round(loaded[index]))
        cycles = counts[index + 1]
        judged.add(modulus)
        if abs(cycles - modulus) > 0.25:
            wrong.append((index, modulus, float(cycles)))
    return wrong, judged


def cycle_mean(time, charge, starts, period):
    """Mean current over each period from each start, from the integrated charge."""
    time = np.asarray(time, dtype=float)
    charge = np.asarray(charge, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if len(time) != len(charge) or len(time) < 2:
        raise MeasurementError("charge and time differ in length")
    if starts.min() < time[0] or starts.max() + period > time[-1]:
        raise MeasurementError("a cycle reaches past the run")
    return (np.interp(starts + period, time, charge) - np.interp(starts, time, charge)) / period


def parabola_beta(phase, current):
    """Pump curvature beta from I = a + KPD*phi*(1 + beta/2*phi), fitted as a parabola."""
    phase = np.asarray(phase, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(phase) != len(current) or len(phase) < 4:
        raise MeasurementError("the swept-phase table needs at least four points of phase and current")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(current))) or np.ptp(phase) <= 0:
        raise MeasurementError("the swept-phase table holds bad values")
    curvature, slope, _ = np.polyfit(phase, current, 2)
    if slope == 0:
        raise MeasurementError("the pump current does not move with phase")
    return 2 * curvature / slope


def kick_shifts(rises, kicks, period, before=2, after=2, skip=1):
    """Time shift of a ring's edges from each charge kick.

    Edges before each kick set a line at the ring's own period, and the
    shift is the mean residual of the edges after it, the first skip edges
    being left out. Returns each kick's phase in its cycle (0 to 1, from
    the last rising edge before it) and its shift in seconds (positive is
    late).
    """
    rises = np.asarray(rises, dtype=float)
    phases, shifts = [], []
    for kick in np.asarray(kicks, dtype=float):
        last = np.searchsorted(rises, kick) - 1
        if last - before + 1 < 0 or last + skip + after >= len(rises):
            raise MeasurementError(f"too few ring edges around the kick at {kick * 1e9:.3f} ns")
        reference = rises[last - before + 1: last + 1]
        predicted = reference[-1] + period * np.arange(1 + skip, 1 + skip + after)
        measured = rises[last + 1 + skip: last + 1 + skip + after]
        anchor = reference - (reference[-1] - period * np.arange(before - 1, -1, -1))
        if np.max(np.abs(anchor)) > 0.02 * period:
            raise MeasurementError("the ring's period drifts between kicks")
        phases.append((kick - rises[last]) / period)
        shifts.append(float(np.mean(measured - predicted)))
    return np.array(phases), np.array(shifts)


def white_and_corner(frequency, psd, white_hz=WHITE_HZ, flicker_hz=FLICKER_HZ):
    """White level (at white_hz) and 1/f corner (from the excess at flicker_hz) of a noise PSD."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if len(frequency) != len(psd) or len(frequency) < 2:
        raise MeasurementError("noise frequency and PSD differ in length")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise MeasurementError("the noise PSD holds a bad value")
    if not frequency.min() <= min(white_hz, flicker_hz) or not max(white_hz, flicker_hz) <= frequency.max():
        raise MeasurementError("the noise sweep does not reach the white and flicker points")
    log_f = np.log(frequency)
    white = float(np.exp(np.interp(math.log(white_hz), log_f, np.log(psd))))
    low = float(np.exp(np.interp(math.log(flicker_hz), log_f, np.log(psd))))
    corner = max(low - white, 0.0) * flicker_hz / white
    return white, corner


def isf_phase_noise(phase, sensitivity, bias_phase, white, flicker, pull_up, offsets, nodes=3):
    """Single-sideband phase noise of a ring from its impulse sensitivity and node noise.

    sensitivity is the phase change per unit charge (rad/C) at each kick
    phase. white and flicker are the node's short-circuit noise current at
    each bias phase: the one-sided white PSD (A^2/Hz) and the flicker
    coefficient (A^2, the PSD times frequency), and pull_up is true where
    the stage's pull-up path conducts. White noise is cyclostationary and
    adds over the cycle. Flicker is quasi-static, so it adds coherently
    over the part of the cycle where one path conducts, and the two paths,
    being different devices, add in power. The nodes are taken alike and
    uncorrelated.
    Returns the dBc/Hz at each offset and the 1/f^3 corner.
    """
    phase = np.asarray(phase, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    bias_phase = np.asarray(bias_phase, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    pull_up = np.asarray(pull_up, dtype=bool)
    if len(phase) < 8 or len(phase) != len(sensitivity):
        raise MeasurementError("too few kicks for the impulse sensitivity")
    if len(bias_phase) < 4 or not len(white) == len(flicker) == len(pull_up) == len(bias_phase):
        raise MeasurementError("too few bias points for the node noise")
    if np.any(white < 0) or np.any(flicker < 0):
        raise MeasurementError("a node noise level is negative")
    order = np.argsort(phase % 1)
    wrapped = np.concatenate([phase[order] % 1 - 1, phase[order] % 1, phase[order] % 1 + 1])
    repeated = np.tile(sensitivity[order], 3)
    grid = (np.arange(512) + 0.5) / 512
    gamma = np.interp(grid, wrapped, repeated)
    order = np.argsort(bias_phase % 1)
    points = np.concatenate([bias_phase[order] % 1 - 1, bias_phase[order] % 1, bias_phase[order] % 1 + 1])
    white_grid = np.interp(grid, points, np.tile(white[order], 3))
    flicker_grid = np.interp(grid, points, np.tile(flicker[order], 3))
    white_mean = nodes * np.mean(gamma**2 * white_grid)
    nearest = np.argmin(np.abs((grid[:, None] - bias_phase[None, :] + 0.5) % 1 - 0.5), axis=1)
    up = pull_up[nearest]
    flicker_mean = nodes * sum(np.mean(np.where(path, gamma * np.sqrt(flicker_grid), 0.0)) ** 2
                               for path in (up, ~up))
    result = {}
    for offset in offsets:
        spectrum = (white_mean + flicker_mean / offset) / (2 * math.pi * offset) ** 2
        result[float(offset)] = 10 * math.log10(spectrum / 2)
    corner = flicker_mean / white_mean if white_mean > 0 else float("inf")
    return result, corner


# -----------------------------------------------------------------------------
# Simulator tables
# -----------------------------------------------------------------------------

def read_table(path, columns):
    """Columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: garbled number") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: nan or inf")
    found = {}
    for name in columns:
        if name.lower() not in names:
            raise MeasurementError(f"{path}: no column {name}")
        found[name] = table[:, names.index(name.lower())]
    return found


# -----------------------------------------------------------------------------
# Filter cell
# -----------------------------------------------------------------------------

def ladder(corner):
    """The lpf cell's divider level, Rb, fine ladder and coarse capacitor, from one AC run."""
    vdd = corner.vdd
    lines = [f"* GRIFO filter cell at {corner.name}", *includes(corner, set()),
             f"vdd vdd 0 {vdd}",
             "ipump 0 vpump dc 0 ac 1",
             "icoarse 0 vcoarse dc 0 ac 1",
             "rhold vcoarse half 1e12",
             f"vhalf half 0 {vdd / 2}",
             "xlpf vpump vfine vcoarse vdd 0 lpf",
             ".control",
             "op",
             "let vpump_dc = v(vpump)",
             "set level = \"$&vpump_dc\"",
             "ac dec 6 1e6 3e9",
             "let f = real(frequency)",
             *(f"let {name}_re = real(v({node}))\nlet {name}_im = imag(v({node}))"
               for name, node in (("pump", "vpump"), ("ladder", "xlpf.vlad"), ("fine", "vfine"),
                                  ("coarse", "vcoarse"))),
             "let level = $level + 0 * f",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata filter.txt f pump_re pump_im ladder_re ladder_im fine_re fine_im coarse_re coarse_im level",
             ".endc"]
    cpu = simulate(corner, "filter", finish(lines, corner, ""), outputs=["filter.txt"])
    names = ["f", "pump_re", "pump_im", "ladder_re", "ladder_im", "fine_re", "fine_im", "coarse_re",
             "coarse_im", "level"]
    table = read_table(corner.folder / "filter.txt", names)
    frequency = table["f"]
    node = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in ("pump", "ladder", "fine", "coarse")}
    current = np.ones_like(frequency)
    result = ladder_from_ac(frequency, node["pump"], node["ladder"], node["fine"], current)
    low = frequency <= 20e6
    result["ccoarse"] = capacitance_from_ac(frequency[low], node["coarse"][low], current[low])
    result["vpump_dc"] = float(table["level"][0])
    return result, cpu


# -----------------------------------------------------------------------------
# Ring tuning
# -----------------------------------------------------------------------------

def band_plan(band, vdd, level):
    """Times, sources and time step of one band's run: coarse ramps, then fine ramps at the middle."""
    slow = plan_frequency(band, PLAN_LOW)
    fast = plan_frequency(band, PLAN_HIGH)
    middle = math.sqrt(slow * fast)
    low, high, centre = RAMP_MARGIN, vdd - RAMP_MARGIN, vdd / 2
    ramp = max(RAMP_CYCLES / slow, 16e-9)
    times = {"start": 4e-9 + 3 / slow}
    times["top"] = times["start"] + ramp
    times["held"] = times["top"] + 1.5e-9 + 1 / slow
    times["bottom"] = times["held"] + ramp
    times["fine"] = times["bottom"] + 3e-9 + 3 / middle
    times["fine_top"] = times["fine"] + FINE_CYCLES / middle
    times["stop"] = times["fine_top"] + FINE_CYCLES / middle
    step = 50e-12
    coarse = [(0, low), (times["start"], low), (times["top"], high), (times["held"], high),
              (times["bottom"], low), (times["bottom"] + step, centre)]
    fine = [(0, level), (times["bottom"], level), (times["bottom"] + step, level - FINE_SWING),
            (times["fine"], level - FINE_SWING), (times["fine_top"], level + FINE_SWING),
            (times["stop"], level - FINE_SWING)]
    return times, coarse, fine, 1 / (STEPS_FASTEST * fast)


def pwl_vector(points):
    return "[ " + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + " ]"


def ring_line(ports, index, coarse, fine, band, clk):
    levels = tuple(f"band{bit}_{index}" for bit in (3, 2, 1, 0))
    sources = [f"vb{bit}_{index} band{bit}_{index} 0 {value}"
               for bit, value in zip((3, 2, 1, 0), band)]
    return sources + [loop.vco_line(ports, index, coarse, fine, levels, clk)]


def ring_tables(corner, level):
    """For every band: frequency against vcoarse at vfine = level, and kc and kf at VDD/2."""
    vdd = corner.vdd
    ports = loop.Ports(corner, set())
    lines = [f"* GRIFO ring tables at {corner.name}", *includes(corner, set()),
             f"vdd vdd 0 {vdd}", loop.start("en", vdd),
             f"vcoarse vcoarse 0 pwl(0 {RAMP_MARGIN})", f"vfine vfine 0 pwl(0 {level:.5f})",
             *(f"vband{bit} band{bit} 0 0" for bit in (3, 2, 1, 0)),
             *loop.bias_lines(ports, 0),
             loop.vco_line(ports, 0, "vcoarse", "vfine", ("band3", "band2", "band1", "band0"), "clk"),
             *loop.load_lines(ports, 0, "clk", MODE, output="0"),
             ".save time v(clk)", loop.OPTIONS, ".control"]
    plans = {}
    for band in range(16):
        times, coarse, fine, step = band_plan(band, vdd, level)
        plans[band] = times
        lines += [f"alter vband{3 - index} dc={vdd if bit else 0}" for index, bit in enumerate(bits(band, 4))]
        lines += [f"alter @vcoarse[pwl] = {pwl_vector(coarse)}", f"alter @vfine[pwl] = {pwl_vector(fine)}",
                  f"tran {step:.4g} {times['stop']:.6g} 0 {step:.4g}", f"write ring_band{band}.raw v(clk)",
                  "destroy all"]
    lines.append(".endc")
    cpu = simulate(corner, "rings", finish(lines, corner, ""),
                   outputs=[f"ring_band{band}.raw" for band in range(16)])

    low, high, centre = RAMP_MARGIN, vdd - RAMP_MARGIN, vdd / 2
    grid = np.linspace(TABLE_MARGIN, vdd - TABLE_MARGIN, BAND_POINTS)
    tables = {}
    for band, times in plans.items():
        vectors = edges.read(corner.folder / f"ring_band{band}.raw")
        rises = edges.crossings(vectors["time"], edges.vector(vectors, "v(clk)"), vdd / 2, "rise")
        if vectors["time"][-1] < times["stop"] * 0.999:
            raise MeasurementError(f"band {band}: the ring run stopped at {vectors['time'][-1] * 1e9:.1f} ns")
        guard = 0.5e-9
        when, frequency = segment_frequency(rises, times["start"] + guard, times["top"])
        up = (ramp_level(when, times["start"], times["top"], low, high), frequency)
        when, frequency = segment_frequency(rises, times["held"] + guard, times["bottom"])
        down = (ramp_level(when, times["held"], times["bottom"], high, low), frequency)
        try:
            values, fits = two_way_curve(up, down, grid)
        except MeasurementError as error:
            raise MeasurementError(f"band {band}: {error}") from None
        if np.any(np.diff(values) <= 0):
            raise MeasurementError(f"band {band}: the ring's frequency does not rise with vcoarse")
        kc = curve_slope(fits, centre)

        fine_up = segment_frequency(rises, times["fine"], times["fine_top"])
        fine_down = segment_frequency(rises, times["fine_top"] + 0.5e-9, times["stop"])
        slopes = [line_slope(ramp_level(fine_up[0], times["fine"], times["fine_top"],
                                        level - FINE_SWING, level + FINE_SWING), fine_up[1]),
                  line_slope(ramp_level(fine_down[0], times["fine_top"], times["stop"],
                                        level + FINE_SWING, level - FINE_SWING), fine_down[1])]
        kf = float(np.mean(slopes))
        if kf <= 0 or kc <= 0:
            raise MeasurementError(f"band {band}: kf {kf:.4g} or kc {kc:.4g} Hz/V is not positive")
        tables[band] = dict(vc=grid, f=values, kf=kf, kc=kc, fits=fits)
    return tables, cpu


def band_frequency(table, level):
    """A band's frequency at a vcoarse level, from the mean of its ramp fits."""
    return float(np.mean([fit(level) for fit in table["fits"]]))


# -----------------------------------------------------------------------------
# Pump currents and range flags
# -----------------------------------------------------------------------------

def coarse_pump(corner):
    """Coarse pump current over its range, lowest of UP, DN and offset, and the range flag levels.

    DC points, because the pump's held-node follower takes longer than a
    short transient to settle away from mid-range.
    """
    vdd = corner.vdd
    ports = loop.Ports(corner, set())
    bias = {"en": "vdd", "ibias_cp": "ibcp", "ibias_vco": "ibvco", "ibias_rep": "ibrep", "vdd": "vdd", "vss": "0"}
    pump = {"up": "up", "dn": "dn", "window": "window", "en": "vdd", "preset": "0", "ibias": "ibcp",
            "vcoarse": "vcoarse", "vc_low": "vc_low", "vc_high": "vc_high", "vdd": "vdd", "vss": "0"}
    top = vdd - VC_HEADROOM
    lines = [f"* GRIFO coarse pump at {corner.name}", *includes(corner, set()),
             f"vdd vdd 0 {vdd}", "vhold vcoarse 0 0", "vup up 0 0", "vdn dn 0 0", "vwindow window 0 0",
             ports.line("xbias", "bias", bias), "rbias_vco ibvco 0 50k", "rbias_rep ibrep 0 50k",
             ports.line("xpump", "cp_coarse", pump),
             "xlow vc_low 0 0 vdd vdd low_b sky130_fd_sc_hd__inv_1",
             "xhigh vc_high 0 0 vdd vdd high_b sky130_fd_sc_hd__inv_1",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    # current that the pump drives into the held node enters the source's + end
    for name, source in (("idle", None), ("up", "vup"), ("dn", "vdn"), ("offset", "vwindow")):
        if source:
            lines.append(f"alter {source} dc={vdd}")
        lines += [f"dc vhold {VC_LOW} {top:.4f} {(top - VC_LOW) / 2:.5f}",
                  "let level = v(vcoarse)", "let current = i(vhold)",
                  f"wrdata coarse_{name}.txt level current"]
        if source:
            lines.append(f"alter {source} dc=0")
    lines += ["dc vhold 0.3 0.6 0.01", "let level = v(vcoarse)", "let flag = v(vc_low)",
              "wrdata flag_low.txt level flag",
              f"dc vhold {vdd - 0.6:.4f} {vdd - 0.3:.4f} 0.01", "let level = v(vcoarse)", "let flag = v(vc_high)",
              "wrdata flag_high.txt level flag", ".endc"]
    names = ["coarse_idle.txt", "coarse_up.txt", "coarse_dn.txt", "coarse_offset.txt", "flag_low.txt",
             "flag_high.txt"]
    cpu = simulate(corner, "coarse", finish(lines, corner, ""), outputs=names)

    tables = {name: read_table(corner.folder / f"coarse_{name}.txt", ["level", "current"])
              for name in ("idle", "up", "dn", "offset")}
    idle = tables["idle"]["current"]
    if any(len(table["current"]) != 3 for table in tables.values()):
        raise MeasurementError("a coarse pump sweep is incomplete")
    currents = {"up": tables["up"]["current"] - idle, "dn": idle - tables["dn"]["current"],
                "offset": idle - tables["offset"]["current"]}
    if min(float(values.min()) for values in currents.values()) <= 0:
        raise MeasurementError("a coarse pump branch carries no current")
    low = read_table(corner.folder / "flag_low.txt", ["level", "flag"])
    high = read_table(corner.folder / "flag_high.txt", ["level", "flag"])
    result = dict(icoarse=min(float(values.min()) for values in currents.values()),
                  vc_low=flag_level(low["level"], low["flag"], vdd, "fall"),
                  vc_high=flag_level(high["level"], high["flag"], vdd, "rise"))
    levels = tables["idle"]["level"]
    table = {float(level): {name: float(values[index]) for name, values in currents.items()}
             for index, level in enumerate(levels)}
    return result, table, cpu


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------

def divider_schedule():
    """Modulus after each divider edge: start-up entries, then 10 to 20 once each."""
    return [10] * DIVIDER_START + list(DIVIDER_MODULI) + [10] * 2


def divider_run(corner, frequency, name):
    """The mmd clocked at frequency through the ring's output stage, stepping through moduli 10 to 20.

    A counter of fdiv edges picks each modulus from the schedule and
    presents it 1 ns after the edge, inside the 3 ns that the modulator
    logic is allowed.
    """
    vdd = corner.vdd
    schedule = divider_schedule()
    cycles = sum(schedule) + 2 * schedule[0]
    stop = 2e-9 + cycles / frequency
    period, edge = 1 / frequency, 20e-12
    table = ", ".join(f"{index - 0.49:.2f},{modulus}, {index + 0.49:.2f},{modulus}"
                      for index, modulus in enumerate(schedule))
    width = len(schedule).bit_length()
    lines = [f"* GRIFO divider at {frequency / 1e6:.0f} MHz, {corner.name}", *includes(corner, set()),
             f"vsupply vdd 0 {vdd}", f"vdut vdut 0 {vdd}",
             f"ven en_src 0 pwl(0 0 0.5n 0 0.55n {vdd})",
             "xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2", "cw_en en 0 20f",
             f"vclock src 0 pulse(0 {vdd} 1n {edge} {edge} {period / 2 - edge:.6g} {period:.6g})",
             "xclock src 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4", "cw_clk clk 0 20f",
             "xdut clk div_n4 div_n3 div_n2 div_n1 div_n0 en fdiv vdut 0 mmd",
             "xload fdiv 0 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1", "cw_fdiv fdiv 0 20f",
             "",
             "* edge counter",
             "asense [fdiv] [fdiv_dig] sense",
             f".model sense adc_bridge(in_low={0.45 * vdd:.4g} in_high={0.55 * vdd:.4g} rise_delay=1p fall_delay=1p)",
             ".model count_ff d_dff(clk_delay=1n set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)",
             ".model gate_xor d_xor(rise_delay=1p fall_delay=1p)",
             ".model gate_and d_and(rise_delay=1p fall_delay=1p)",
             ".model gate_inv d_inverter(rise_delay=1p fall_delay=1p)",
             ".model level dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)",
             "ainv0 q0 d0 gate_inv"]
    for bit in range(1, width):
        carry = "q0" if bit == 1 else f"c{bit}"
        lines.append(f"axor{bit} [q{bit} {carry}] d{bit} gate_xor")
        if bit + 1 < width:
            lines.append(f"acarry{bit + 1} [q{bit} {carry}] c{bit + 1} gate_and")
    lines += [f"aff{bit} d{bit} fdiv_dig null null q{bit} q{bit}_b count_ff" for bit in range(width)]
    lines.append(f"alevel [{' '.join(f'q{bit}' for bit in range(width))}] "
                 f"[{' '.join(f'l{bit}' for bit in range(width))}] level")
    lines.append("bindex index 0 v = " + " + ".join(f"{2 ** bit}*v(l{bit})" for bit in range(width)))
    lines.append(f"bmodulus modulus 0 v = pwl(v(index), -1,10, {table}, {len(schedule) + 1},10)")
    for bit in range(5):
        lines += [f"b{bit} bit{bit} 0 v = {vdd} * (floor(v(modulus)/{2 ** bit} + 0.01)"
                  f" - 2*floor(v(modulus)/{2 ** (bit + 1)} + 0.01))",
                  f"xbuf{bit} bit{bit} 0 0 vdd vdd div_n{bit} sky130_fd_sc_hd__buf_1",
                  f"cw_n{bit} div_n{bit} 0 20f"]
    lines.append("bpins pins 0 v = " + " + ".join(f"{2 ** bit}*(v(div_n{bit}) > {vdd / 2})" for bit in range(5)))
    lines.append(".save time v(clk) v(fdiv) v(pins)")
    # whole input cycles are judged, so the loose tolerances of the div bench serve
    options = ".option method=trap klu bypass=1 reltol=1e-2 trtol=10"
    cpu = simulate(corner, name, finish(lines, corner, f"{options}\n.tran 20p {stop:.6g} 0 {period / 8:.4g}"))
    vectors = edges.read(corner.folder / f"{name}.raw")
    time = vectors["time"]
    if time[-1] < stop * 0.999:
        raise MeasurementError(f"the divider run stopped at {time[-1] * 1e9:.1f} ns")
    clock = edges.crossings(time, edges.vector(vectors, "v(clk)"), vdd / 2, "rise")
    divided = edges.crossings(time, edges.vector(vectors, "v(fdiv)"), vdd / 2, "rise")
    loaded = np.interp(divided + 0.3e-9, time, edges.vector(vectors, "v(pins)"))
    wrong, judged = divider_errors(divided, loaded, frequency)
    missing = set(DIVIDER_MODULI) - judged
    delay = edges.divider_delay(clock, divided[DIVIDER_START:])
    return dict(wrong=wrong, missing=missing, delay=delay, edges=len(divided)), cpu


def divider(corner, fastest):
    """Highest of a few input frequencies at which the mmd counts moduli 10 to 20 right, and its delay."""
    ratio, passed, tried, cpu = DIVIDER_FIRST, [], [], 0.0
    delay = None
    for step in range(2):
        result, used = divider_run(corner, ratio * fastest, f"divider{step}")
        cpu += used
        good = not result["wrong"] and not result["missing"]
        tried.append((ratio, good, result))
        if delay is None and not result["missing"]:
            delay = result["delay"]
        if good:
            passed.append(ratio)
        ratio = DIVIDER_STEPS[good] if step == 0 else ratio
    if delay is None:
        raise MeasurementError("the divider never counted a whole schedule, so its delay is unknown")
    best = max(passed) * fastest if passed else None
    return dict(divider_fmax=best, divider_delay=delay, tried=tried), cpu
