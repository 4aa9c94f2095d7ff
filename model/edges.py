# =============================================================================
# edges.py   Edge-time measurements on simulator output
# =============================================================================

import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


# -----------------------------------------------------------------------------
# Simulator output files
# -----------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ngspice raw file (binary or ascii, real), keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    data = path.read_bytes()
    header, names, points, body = {}, [], None, None
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise MeasurementError(f"{path}: raw header ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags" and "complex" in value.lower():
            raise MeasurementError(f"{path}: complex data is not supported")
        if key in ("no. variables", "no. points"):
            try:
                header[key] = int(value)
            except ValueError:
                raise MeasurementError(f"{path}: bad line '{line}'") from None
        elif key == "variables":
            count = header.get("no. variables")
            if count is None:
                raise MeasurementError(f"{path}: variables listed before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise MeasurementError(f"{path}: variable list cut short")
                words = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(words) < 3:
                    raise MeasurementError(f"{path}: bad variable line '{' '.join(words)}'")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            body = key
            break
    points = header.get("no. points")
    if not names or points is None:
        raise MeasurementError(f"{path}: header without variables or point count")

    if body == "binary":
        expected = points * len(names) * 8
        available = len(data) - position
        if available < expected:
            # a run cut short leaves fewer points than its header says
            points = available // (len(names) * 8)
        table = np.frombuffer(data, dtype="<f8", count=points * len(names), offset=position)
        table = table.reshape(points, len(names))
    else:
        try:
            values = [float(word) for word in data[position:].split()]
        except ValueError:
            raise MeasurementError(f"{path}: garbled ascii data") from None
        # every point starts with its index
        stride = len(names) + 1
        points = min(points, len(values) // stride)
        table = np.array(values[: points * stride]).reshape(points, stride)[:, 1:]
    if points < 2:
        raise MeasurementError(f"{path}: fewer than two points")
    return _checked(path, dict(zip(names, table.T.copy())))


def read_wrdata(path):
    """Vectors of an ngspice wrdata file, with or without names and a single scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    names = None
    if re.search(r"[A-Za-z(]", lines[0].replace("e+", "").replace("e-", "")):
        names = [word.lower() for word in lines[0].split()]
        lines = lines[1:]
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines])
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled number ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2:
        raise MeasurementError(f"{path}: rows of unequal length or fewer than two rows")
    columns = table.shape[1]
    if names is None:
        # pairs of scale and value, as wrdata writes without wr_singlescale
        if columns % 2:
            raise MeasurementError(f"{path}: odd column count {columns} without names")
        vectors = {"time": table[:, 0]}
        for index in range(columns // 2):
            vectors[f"v{index}"] = table[:, 2 * index + 1]
        return _checked(path, vectors)
    if len(names) != columns:
        raise MeasurementError(f"{path}: {len(names)} names for {columns} columns")
    vectors = {}
    for name, column in zip(names, table.T):
        vectors.setdefault(name, column)
    return _checked(path, vectors)


def read(path):
    """Either file kind, told apart by its first line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with open(path, "rb") as handle:
        first = handle.readline()
    if first.lower().startswith(b"title:"):
        return read_raw(path)
    return read_wrdata(path)


def _checked(path, vectors):
    time = vectors.get("time")
    if time is None:
        raise MeasurementError(f"{path}: no time vector")
    for name, vector in vectors.items():
        if not np.all(np.isfinite(vector)):
            raise MeasurementError(f"{path}: vector {name} holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return vectors


def vector(vectors, name):
    found = vectors.get(name.lower())
    if found is None:
        raise MeasurementError(f"no vector {name} (have {', '.join(sorted(vectors))})")
    return found


# -----------------------------------------------------------------------------
# Threshold crossings
# -----------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, interpolated linearly between points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value must be vectors of one length")
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[index], value[index + 1]
    fraction = (level - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def need(edges, count, what):
    if len(edges) < count:
        raise MeasurementError(f"{what}: {len(edges)} edges where {count} are needed")
    return edges


# -----------------------------------------------------------------------------
# Lock figures
# -----------------------------------------------------------------------------

def frequency_error_ppm(edges, reference, cycles, ratio=1.0):
    """Mean frequency of edges over the last cycles reference periods against ratio times the reference.

    edges and reference are rising-edge times. The count of edges in the span
    is taken with fractional parts, so a divider output and an oscillator
    output are handled alike. Reference edges after the last edge are left
    out. The result is signed.
    """
    edges = need(np.asarray(edges, dtype=float), 2, "edges")
    reference = np.asarray(reference, dtype=float)
    reference = need(reference[(reference >= edges[0]) & (reference <= edges[-1])], cycles + 1, "reference")
    start, stop = reference[-cycles - 1], reference[-1]
    count = fractional_count(edges, start, stop)
    return (count / (ratio * cycles) - 1) * 1e6


def fractional_count(edges, start, stop):
    """Cycles of an edge train between two times, interpolated inside the end periods."""
    edges = np.asarray(edges, dtype=float)
    if start < edges[0] or stop > edges[-1]:
        raise MeasurementError("span reaches past the first or last edge")
    return _phase(edges, stop) - _phase(edges, start)


def _phase(edges, when):
    index = np.searchsorted(edges, when, side="right") - 1
    index = min(max(index, 0), len(edges) - 2)
    return index + (when - edges[index]) / (edges[index + 1] - edges[index])


def delays(reference, edges):
    """For each reference edge, the time to the nearest edge of the other train.

    The nearest edge is taken, so a train that leads the reference by a
    little reads a small negative delay and not almost a whole period.
    Reference edges before the first or after the last edge are left out.
    """
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    need(edges, 2, "edges")
    reference = reference[(reference >= edges[0]) & (reference <= edges[-1])]
    index = np.clip(np.searchsorted(edges, reference), 1, len(edges) - 1)
    before, after = edges[index - 1], edges[index]
    nearest = np.where(reference - before <= after - reference, before, after)
    return reference, nearest - reference


def delay_spread(reference, edges, cycles):
    """Largest minus smallest delay from reference edge to the following edge over the last cycles."""
    times, delay = delays(reference, edges)
    need(delay, cycles, "reference-to-divider delays")
    last = delay[-cycles:]
    return float(last.max() - last.min())


# -----------------------------------------------------------------------------
# Step response
# -----------------------------------------------------------------------------

def cycle_frequency(edges, reference):
    """Mean edge frequency in each reference period, with the period's centre time."""
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    reference = reference[(reference >= edges[0]) & (reference <= edges[-1])]
    need(reference, 2, "reference edges inside the edge train")
    phase = np.array([_phase(edges, when) for when in reference])
    return 0.5 * (reference[1:] + reference[:-1]), np.diff(phase) / np.diff(reference)


def step_peak(edges, reference, step_time, before):
    """Largest frequency excursion after step_time from the mean over before seconds ahead of it."""
    centre, frequency = cycle_frequency(edges, reference)
    settled = frequency[(centre > step_time - before) & (centre < step_time)]
    after = frequency[centre > step_time]
    need(settled, 2, "cycles before the step")
    need(after, 2, "cycles after the step")
    excursion = after - settled.mean()
    return float(excursion[np.argmax(np.abs(excursion))])


def settling_time(reference, edges, step_time, period, tolerance, cycles):
    """Time from step_time until the phase error stays within tolerance radians.

    The phase error is the reference-to-edge delay in radians of period,
    taken against its mean over the last cycles periods.
    """
    times, delay = delays(reference, edges)
    need(delay, cycles, "reference-to-divider delays")
    error = 2 * math.pi * (delay - delay[-cycles:].mean()) / period
    after = times >= step_time
    if not np.any(after):
        raise MeasurementError("no reference edge after the step")
    outside = np.nonzero(after & (np.abs(error) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] >= len(times) - cycles:
        raise MeasurementError("phase error not yet settled at the end of the run")
    return float(times[outside[-1] + 1] - step_time)


# -----------------------------------------------------------------------------
# Reference spur
# -----------------------------------------------------------------------------

def spur_dbc(edges, frequency, start, stop):
    """Sideband at frequency from the timing of one edge train, in dBc.

    The edge times between start and stop are fitted with a quadratic trend
    and a sine and cosine at frequency. The sine amplitude of the time error
    is a phase modulation of beta = 2 pi f_carrier amplitude, and a small beta
    gives sidebands of beta / 2 each.
    """
    edges = np.asarray(edges, dtype=float)
    inside = need(edges[(edges >= start) & (edges <= stop)], 8, "edges in the spur window")
    count = np.arange(len(inside), dtype=float)
    period = np.median(np.diff(inside))
    if (stop - start) * frequency < 1:
        raise MeasurementError("spur window shorter than one period of the spur")
    scaled = (count - count.mean()) / max(np.ptp(count), 1)
    angle = 2 * math.pi * frequency * inside
    design = np.column_stack([np.ones_like(count), scaled, scaled**2, np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(design, inside - inside[0], rcond=None)
    amplitude = math.hypot(solution[3], solution[4])
    carrier = 1 / period
    beta = 2 * math.pi * carrier * amplitude
    if beta <= 0:
        raise MeasurementError("no measurable sideband")
    return 20 * math.log10(beta / 2)


# -----------------------------------------------------------------------------
# Event output
# -----------------------------------------------------------------------------

def read_events(path):
    """Rising-edge times of one event node printed by ngspice's eprint."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rises, previous, rows = [], None, 0
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) != 2:
            continue
        try:
            when = float(words[0])
        except ValueError:
            continue
        state = words[1][:1]
        if state not in "01Uu":
            raise MeasurementError(f"{path}: bad state '{words[1]}'")
        rows += 1
        if state == "1" and previous not in (None, "1"):
            rises.append(when)
        previous = state
    if rows < 2:
        raise MeasurementError(f"{path}: fewer than two events")
    return np.array(rises)


# -----------------------------------------------------------------------------
# Divider count and fine-node correction
# -----------------------------------------------------------------------------

def divider_delay(clock, divided):
    """Median time from each divided edge back to the last clock edge before it."""
    clock = np.asarray(clock, dtype=float)
    divided = np.asarray(divided, dtype=float)
    divided = need(divided[divided > clock[0]], 1, "divided edges after the first clock edge")
    index = np.searchsorted(clock, divided) - 1
    return float(np.median(divided - clock[index]))


def cycle_counts(clock, divided):
    """Clock edges in each interval of the divided train.

    Each interval is shifted back by the divider's delay less half a clock
    period, so its ends fall midway between clock edges.
    """
    clock = np.asarray(clock, dtype=float)
    divided = need(np.asarray(divided, dtype=float), 2, "divided edges")
    period = float(np.median(np.diff(need(clock, 3, "clock edges"))))
    shift = divider_delay(clock, divided) - 0.5 * period
    bounds = divided - shift
    if bounds[0] < clock[0] or bounds[-1] > clock[-1] + period:
        raise MeasurementError("clock edges do not cover the divided intervals")
    position = np.searchsorted(clock, bounds, side="right")
    return np.diff(position)


def count_errors(clock, divided, ratio):
    """Intervals of the divided train whose clock count differs from ratio."""
    return int(np.sum(cycle_counts(clock, divided) != ratio))


def fine_steps(time, fine, reference, before=0.5e-9, after=10e-9):
    """Mean of the fine node over after seconds from each reference edge, less its value just before."""
    time = np.asarray(time, dtype=float)
    fine = np.asarray(fine, dtype=float)
    steps = []
    for edge in np.asarray(reference, dtype=float):
        if edge - before < time[0] or edge + after > time[-1]:
            raise MeasurementError(f"fine node not recorded around the edge at {edge * 1e9:.2f} ns")
        inside = (time >= edge) & (time <= edge + after)
        mean = np.trapezoid(fine[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        steps.append(mean - np.interp(edge - before, time, fine))
    return np.array(steps)


def correction_errors(time, fine, reference, plan, floor=1e-3):
    """Offset changes that the fine node does not answer with their own sign.

    plan gives the reference offset at each edge in units of one offset (a
    positive offset advances the reference). Where it changes, the fine-node
    step at that edge less the step at the edge before must have the sign of
    the change and exceed floor volts.
    """
    plan = list(plan)
    reference = np.asarray(reference, dtype=float)
    if len(reference) < len(plan):
        raise MeasurementError(f"{len(reference)} reference edges for a plan of {len(plan)}")
    changes = [index for index in range(1, len(plan)) if plan[index] != plan[index - 1]]
    if not changes:
        raise MeasurementError("the offset plan never changes")
    steps = fine_steps(time, fine, reference[: len(plan)])
    errors = 0
    for index in changes:
        answer = steps[index] - steps[index - 1]
        wanted = math.copysign(1, plan[index] - plan[index - 1])
        if answer * wanted < floor:
            errors += 1
    return errors
