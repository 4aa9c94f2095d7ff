# =============================================================================
# test_edges.py   Known-answer tests of the edge-time measurements
# =============================================================================

import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import edges  # noqa: E402
from edges import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

def write_raw(path, names, table, binary=True):
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    if binary:
        data = ("\n".join(lines) + "\nBinary:\n").encode()
        data += b"".join(struct.pack("<" + "d" * len(row), *row) for row in table)
        path.write_bytes(data)
    else:
        body = []
        for index, row in enumerate(table):
            body.append(f"{index}\t{row[0]:.17g}")
            body += [f"\t{value:.17g}" for value in row[1:]]
        path.write_text("\n".join(lines) + "\nValues:\n" + "\n".join(body) + "\n")


def square(period, count, high=0.5, edge=20e-12, start=0.0, steps=200):
    """A trapezoid clock sampled on a fine grid, rising at start + k period."""
    time = np.linspace(start, start + count * period, count * steps + 1)
    phase = np.mod(time - start, period)
    value = np.clip(phase / edge, 0, 1) - np.clip((phase - high * period) / edge, 0, 1)
    return time, value


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert edges.crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert edges.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])


def test_crossings_of_a_sine_at_a_level():
    time = np.linspace(0, 2e-8, 4001)
    value = 0.9 + 0.9 * np.sin(2 * math.pi * 1e8 * time)
    rise = edges.crossings(time, value, 1.35, "rise")
    fall = edges.crossings(time, value, 1.35, "fall")
    first = math.asin(0.5) / (2 * math.pi * 1e8)
    assert rise == pytest.approx([first, first + 1e-8], abs=1e-13)
    assert fall == pytest.approx([5e-9 - first, 1.5e-8 - first], abs=1e-13)


def test_crossings_reject_a_bad_edge_name():
    with pytest.raises(MeasurementError):
        edges.crossings([0, 1], [0, 1], 0.5, "up")


# -----------------------------------------------------------------------------
# Frequency error
# -----------------------------------------------------------------------------

def test_frequency_error_sign_and_size():
    reference = np.arange(40) * 20e-9
    fast = 3e-9 + np.arange(40) * 20e-9 / (1 + 250e-6)
    slow = 3e-9 + np.arange(40) * 20e-9 / (1 - 80e-6)
    assert edges.frequency_error_ppm(fast, reference, 10) == pytest.approx(250, abs=0.5)
    assert edges.frequency_error_ppm(slow, reference, 10) == pytest.approx(-80, abs=0.5)


def test_frequency_error_counts_oscillator_edges_against_a_ratio():
    reference = np.arange(30) * 20e-9
    oscillator = 0.13e-9 + np.arange(30 * 20 + 5) * 20e-9 / 14.3 / (1 + 40e-6)
    assert edges.frequency_error_ppm(oscillator, reference, 20, ratio=14.3) == pytest.approx(40, abs=0.5)
    assert edges.frequency_error_ppm(oscillator, reference, 20, ratio=7.15) == pytest.approx(1e6, rel=1e-3)


def test_frequency_error_uses_the_last_cycles_only():
    reference = np.arange(60) * 20e-9
    period = np.where(np.arange(59) < 30, 20e-9 * 1.01, 20e-9)
    output = 5e-9 + np.concatenate([[0], np.cumsum(period)])
    assert edges.frequency_error_ppm(output, reference, 10) == pytest.approx(0, abs=0.5)
    assert abs(edges.frequency_error_ppm(output, reference, 45)) > 1000


def test_frequency_error_needs_enough_reference_edges():
    with pytest.raises(MeasurementError):
        edges.frequency_error_ppm(np.arange(20) * 20e-9, np.arange(5) * 20e-9, 10)


# -----------------------------------------------------------------------------
# Delay spread
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(7.0e-9, 7.06e-9), (7.06e-9, 7.0e-9)])
def test_delay_spread_is_max_minus_min_in_either_order(order):
    reference = np.arange(20) * 20e-9
    delay = np.array([order[index % 2] for index in range(20)])
    delay[3] = 9e-9
    assert edges.delay_spread(reference, reference + delay, 10) == pytest.approx(60e-12, abs=1e-15)


@pytest.mark.parametrize("lead", [-2e-9, 3e-9])
def test_delays_take_the_nearest_edge_with_its_sign(lead):
    reference = np.arange(20) * 20e-9
    output = reference + lead
    assert edges.delay_spread(reference, output, 10) == pytest.approx(0, abs=1e-15)
    times, delay = edges.delays(reference, output)
    assert delay == pytest.approx(np.full(len(delay), lead))


def test_delay_spread_across_zero_is_small():
    reference = np.arange(20) * 20e-9
    output = reference + np.where(np.arange(20) % 2, 20e-12, -30e-12)
    assert edges.delay_spread(reference, output, 10) == pytest.approx(50e-12, abs=1e-15)


# -----------------------------------------------------------------------------
# Step response
# -----------------------------------------------------------------------------

def _swept(excursion):
    """Oscillator edges of 1 GHz with a frequency bump of the given size after 1 us."""
    time = np.linspace(0, 3e-6, 300001)
    frequency = 1e9 + excursion * np.exp(-((time - 1.31e-6) / 0.2e-6) ** 2) * (time > 1e-6)
    phase = np.concatenate([[0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))])
    return np.interp(np.arange(1, math.floor(phase[-1])), phase, time)


@pytest.mark.parametrize("excursion", [12e6, -12e6])
def test_step_peak_keeps_its_sign(excursion):
    reference = np.arange(0, 150) * 20e-9
    peak = edges.step_peak(_swept(excursion), reference, 1e-6, 0.5e-6)
    assert peak == pytest.approx(excursion * 0.99917, rel=0.002)


def test_settling_time_of_a_decaying_error():
    period = 20e-9
    reference = np.arange(400) * period
    error = np.where(reference > 2e-6, 0.5 * np.exp(-(reference - 2e-6) / 0.4e-6), 0.0)
    output = reference + 7e-9 + error * period / (2 * math.pi)
    settle = edges.settling_time(reference, output, 2e-6, period, 0.01, 10)
    assert settle == pytest.approx(0.4e-6 * math.log(50), abs=period)


def test_settling_time_refuses_an_unsettled_run():
    period = 20e-9
    reference = np.arange(200) * period
    output = reference + 7e-9 + np.where(np.arange(200) % 2, 0.05, -0.05) * period / (2 * math.pi)
    with pytest.raises(MeasurementError):
        edges.settling_time(reference, output, 1e-6, period, 0.01, 10)


# -----------------------------------------------------------------------------
# Reference spur
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [0.2e-12, 2e-12])
def test_spur_from_edge_times(amplitude):
    count = np.arange(4000)
    ideal = count * 1e-9
    times = ideal + amplitude * np.sin(2 * math.pi * 50e6 * ideal + 0.3) + 1e-22 * count**2
    beta = 2 * math.pi * 1e9 * amplitude
    assert edges.spur_dbc(times, 50e6, 0, 4e-6) == pytest.approx(20 * math.log10(beta / 2), abs=0.05)


def test_spur_ignores_other_frequencies():
    ideal = np.arange(4000) * 1e-9
    times = ideal + 1e-12 * np.sin(2 * math.pi * 100e6 * ideal) + 1e-14 * np.sin(2 * math.pi * 50e6 * ideal)
    beta = 2 * math.pi * 1e9 * 1e-14
    assert edges.spur_dbc(times, 50e6, 0, 4e-6) == pytest.approx(20 * math.log10(beta / 2), abs=0.5)


# -----------------------------------------------------------------------------
# Output files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_round_trip(tmp_path, binary):
    time, value = square(1e-9, 10)
    table = np.column_stack([time, value, 1 - value])
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(clk)", "v(clkb)"], table, binary)
    vectors = edges.read(path)
    assert vectors["v(clk)"] == pytest.approx(value)
    rise = edges.crossings(vectors["time"], vectors["v(clk)"], 0.5, "rise")
    fall = edges.crossings(vectors["time"], vectors["v(clkb)"], 0.5, "rise")
    assert rise[:3] == pytest.approx([10e-12, 1.01e-9, 2.01e-9], abs=1e-15)
    assert fall[:2] == pytest.approx([0.51e-9, 1.51e-9], abs=1e-15)


def test_wrdata_with_names(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 1 0\n 2e-9 0 1\n")
    vectors = edges.read(path)
    assert vectors["v(b)"] == pytest.approx([1, 0, 1])


def test_wrdata_pairs_without_names(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0 0 5\n1e-9 1 1e-9 6\n2e-9 2 2e-9 7\n")
    vectors = edges.read(path)
    assert vectors["v1"] == pytest.approx([5, 6, 7])


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        edges.read(tmp_path / "absent.raw")


def test_garbled_wrdata_fails_clearly(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a)\n 0 0\n 1e-9 x.y\n")
    with pytest.raises(MeasurementError, match="garbled"):
        edges.read(path)


def test_raw_without_header_fails_clearly(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"Title: cut\nDate: none\n")
    with pytest.raises(MeasurementError, match="header"):
        edges.read(path)


def test_raw_with_nan_fails_clearly(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)"], np.array([[0, 0], [1e-9, float("nan")], [2e-9, 1]]))
    with pytest.raises(MeasurementError, match="nan"):
        edges.read(path)


def test_missing_vector_names_what_there_is(tmp_path):
    path = tmp_path / "run.raw"
    write_raw(path, ["time", "v(a)"], np.array([[0, 0], [1e-9, 1]]))
    with pytest.raises(MeasurementError, match="v\\(a\\)"):
        edges.vector(edges.read(path), "v(b)")


def test_recorded_case_reads():
    path = CASES / "edges_ring.txt"
    vectors = edges.read(path)
    rise = edges.crossings(vectors["time"], vectors["v(clk)"], 0.9, "rise")
    assert np.diff(rise) == pytest.approx(np.full(len(rise) - 1, 1e-9), abs=1e-14)


# -----------------------------------------------------------------------------
# Event output
# -----------------------------------------------------------------------------

def test_recorded_events_give_rising_edges():
    rise = edges.read_events(CASES / "ring_events.txt")
    assert rise == pytest.approx(1.11e-9 + np.arange(6) * 1e-9, abs=1e-18)


def test_events_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        edges.read_events(tmp_path / "absent.txt")
    path = tmp_path / "events.txt"
    path.write_text("0.0 0s\n1e-9 7q\n")
    with pytest.raises(MeasurementError, match="bad state"):
        edges.read_events(path)
    path.write_text("Time or Step\n")
    with pytest.raises(MeasurementError, match="fewer than two"):
        edges.read_events(path)


# -----------------------------------------------------------------------------
# Divider count
# -----------------------------------------------------------------------------

def _divided(ratio, count, delay=0.3e-9, period=1e-9, extra=None):
    """Ring edges and divider edges every ratio ring edges, one interval longer if asked."""
    clock = 0.2e-9 + np.arange(ratio * (count + 2)) * period
    steps = [ratio] * count
    if extra is not None:
        steps[extra] += 1
    places = np.cumsum([ratio, *steps])
    return clock, clock[places[places < len(clock)]] + delay


@pytest.mark.parametrize("delay", [0.1e-9, 0.3e-9, 0.95e-9])
def test_right_counts_give_no_error(delay):
    clock, divided = _divided(20, 10, delay)
    assert list(edges.cycle_counts(clock, divided)) == [20] * 10
    assert edges.count_errors(clock, divided, 20) == 0
    assert edges.divider_delay(clock, divided) == pytest.approx(delay, abs=1e-15)


@pytest.mark.parametrize("extra", [0, 6])
def test_a_long_cycle_is_one_error(extra):
    clock, divided = _divided(20, 10, extra=extra)
    counts = edges.cycle_counts(clock, divided)
    assert counts[extra] == 21 and edges.count_errors(clock, divided, 20) == 1
    assert edges.count_errors(clock, divided, 10) == 10


def test_counts_need_the_clock_over_the_whole_span():
    clock, divided = _divided(20, 10)
    with pytest.raises(MeasurementError, match="cover"):
        edges.cycle_counts(clock[:100], divided)


# -----------------------------------------------------------------------------
# Fine-node correction
# -----------------------------------------------------------------------------

PLAN = (0, 0, 1, 1, 1, -1, -1, -1, 0, 0)


def _fine(plan, gain=0.02, decay=0.4, period=20e-9):
    """A fine node kicked at each reference edge by gain times the phase error left.

    The phase error is the offset less what the loop has taken out, which
    decays by decay each cycle, so a wrong gain sign kicks the wrong way.
    """
    time = np.linspace(0, len(plan) * period + 15e-9, 40001)
    reference = 5e-9 + np.arange(len(plan)) * period
    fine = np.full_like(time, 0.9)
    error = 0.0
    for index, edge in enumerate(reference):
        change = plan[index] - (plan[index - 1] if index else 0)
        error = error * (1 - decay) + change
        kick = gain * error
        after = time >= edge
        fine[after] += kick * np.exp(-(time[after] - edge) / 9e-9) * (1 - np.exp(-(time[after] - edge) / 1e-9))
    return time, fine, reference


def test_right_signs_give_no_correction_error():
    time, fine, reference = _fine(PLAN)
    assert edges.correction_errors(time, fine, reference, PLAN) == 0
    steps = edges.fine_steps(time, fine, reference)
    assert steps[2] > 0 > steps[5]


def test_a_wrong_sign_is_caught():
    time, fine, reference = _fine(PLAN, gain=-0.02)
    assert edges.correction_errors(time, fine, reference, PLAN) == 3


def test_an_answer_below_the_floor_is_an_error():
    time, fine, reference = _fine(PLAN, gain=0.0001)
    assert edges.correction_errors(time, fine, reference, PLAN) == 3


def test_one_wrong_answer_of_three():
    time, fine, reference = _fine(PLAN)
    bad = fine.copy()
    late = time >= reference[5]
    bad[late] = fine[late] + 0.04 * np.exp(-(time[late] - reference[5]) / 9e-9)
    assert edges.correction_errors(time, bad, reference, PLAN) == 1


def test_a_plan_without_a_change_fails():
    time, fine, reference = _fine(PLAN)
    with pytest.raises(MeasurementError, match="never changes"):
        edges.correction_errors(time, fine, reference, [0] * 10)


def test_a_fine_node_cut_short_fails():
    time, fine, reference = _fine(PLAN)
    keep = time < reference[-1]
    with pytest.raises(MeasurementError, match="not recorded"):
        edges.correction_errors(time[keep], fine[keep], reference, PLAN)
