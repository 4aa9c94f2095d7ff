# =============================================================================
# test_detector.py   Data reduction of the detector near lock
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import detector  # noqa: E402
from edges import MeasurementError  # noqa: E402

ICP      = 145e-6
ICOARSE  = 21.4e-6
LOCK     = 42e-12
SPACINGS = np.array([-200, -50, 0, 25, 50, 75, 100, 150, 300]) * 1e-12


def _table(fine_gain=2.1, coarse_gain=1.3, lock=LOCK):
    fine = 20e-15 + fine_gain * ICP * (SPACINGS - lock)
    coarse = coarse_gain * ICOARSE * (SPACINGS - lock)
    return SPACINGS, fine, coarse


# -----------------------------------------------------------------------------
# Charge per cycle
# -----------------------------------------------------------------------------

def test_cycle_charge_of_known_pulses():
    time = np.arange(0, 60e-9, 1e-12)
    current = np.zeros_like(time)
    current[(time >= 10e-9) & (time < 10.3e-9)] = 100e-6
    current[(time >= 30e-9) & (time < 30.2e-9)] = -50e-6
    charge = detector.cycle_charges(time, current, [5e-9, 25e-9])
    assert charge == pytest.approx([30e-15, -10e-15], rel=0.01)


def test_cycle_outside_the_run_fails():
    time = np.linspace(0, 30e-9, 301)
    with pytest.raises(MeasurementError, match="outside"):
        detector.cycle_charges(time, np.zeros_like(time), [15e-9])


@pytest.mark.parametrize("change", ["nan", "back", "short"])
def test_garbled_current_trace_fails(change):
    time = np.linspace(0, 60e-9, 601)
    current = np.zeros_like(time)
    if change == "nan":
        current[10] = np.nan
    elif change == "back":
        time[20] = time[18]
    else:
        current = current[:-1]
    with pytest.raises(MeasurementError):
        detector.cycle_charges(time, current, [5e-9])


# -----------------------------------------------------------------------------
# Characteristic
# -----------------------------------------------------------------------------

def test_lock_offset_and_gains_of_a_known_table():
    result = detector.characteristic(*_table(), ICP, ICOARSE)
    assert result["lock_offset"] == pytest.approx(LOCK, abs=0.01e-12)
    assert result["fine_gain_lock"] == pytest.approx(2.1, rel=1e-6)
    assert result["coarse_gain_lock"] == pytest.approx(1.3, rel=1e-6)
    assert result["fine_lock"] == pytest.approx(20e-15, rel=1e-6)
    assert result["fine_dead_band"] == 0 and result["coarse_dead_band"] == 0


def test_gains_are_taken_against_the_static_currents():
    half = detector.characteristic(*_table(), 2 * ICP, 2 * ICOARSE)
    assert half["fine_gain_lock"] == pytest.approx(1.05, rel=1e-6)
    assert half["coarse_gain_lock"] == pytest.approx(0.65, rel=1e-6)


def test_repeated_spacings_are_averaged_with_their_spread_kept():
    spacing, fine, coarse = _table()
    spacing = np.append(spacing, spacing[4])
    fine = np.append(fine, fine[4] + 0.2e-15)
    coarse = np.append(coarse, coarse[4])
    result = detector.characteristic(spacing, fine, coarse, ICP, ICOARSE)
    assert len(result["spacing"]) == len(SPACINGS)
    assert result["fine"][4] == pytest.approx(_table()[1][4] + 0.1e-15, rel=1e-9)
    assert result["scatter"] == pytest.approx(0.2e-15, rel=1e-6)


def test_dead_band_about_lock():
    spacing, fine, coarse = _table()
    # the coarse charge stands still from 25 to 75 ps, apart from a crossing at 50 ps
    coarse = np.where((spacing >= 25e-12) & (spacing <= 75e-12), (spacing - 50e-12) * 0.1 * ICOARSE, coarse)
    coarse = np.where(spacing > 75e-12, ICOARSE * 1.3 * (spacing - 75e-12) + coarse[5], coarse)
    coarse = np.where(spacing < 25e-12, ICOARSE * 1.3 * (spacing - 25e-12) + coarse[3], coarse)
    result = detector.characteristic(spacing, fine, coarse, ICP, ICOARSE)
    assert result["lock_offset"] == pytest.approx(50e-12, abs=0.01e-12)
    assert result["coarse_dead_band"] == pytest.approx(50e-12, rel=1e-9)
    assert result["coarse_gain_lock"] == pytest.approx(0.1, rel=1e-6)


def test_charge_falling_with_the_spacing_fails():
    spacing, fine, coarse = _table()
    with pytest.raises(MeasurementError, match="coarse charge does not rise"):
        detector.characteristic(spacing, fine, -coarse, ICP, ICOARSE)
    with pytest.raises(MeasurementError, match="fine charge does not rise"):
        detector.characteristic(spacing, -fine, coarse, ICP, ICOARSE)


def test_coarse_charge_without_a_zero_fails():
    spacing, fine, coarse = _table()
    with pytest.raises(MeasurementError, match="zero"):
        detector.characteristic(spacing, fine, coarse + 10e-15, ICP, ICOARSE)


@pytest.mark.parametrize("change, message", [
    ("nan", "nan or inf"), ("length", "differ in length"), ("few", "distinct spacings"),
    ("text", "parse"), ("current", "positive"),
])
def test_garbled_table_fails(change, message):
    spacing, fine, coarse = (np.array(values, dtype=object) for values in _table())
    icp = ICP
    if change == "nan":
        fine[2] = float("nan")
    elif change == "length":
        coarse = coarse[:-1]
    elif change == "few":
        spacing, fine, coarse = spacing[:4], fine[:4], coarse[:4]
    elif change == "text":
        fine[3] = "0.2f"
    else:
        icp = 0.0
    with pytest.raises(MeasurementError, match=message):
        detector.characteristic(spacing, fine, coarse, icp, ICOARSE)


# -----------------------------------------------------------------------------
# Reduction of a run
# -----------------------------------------------------------------------------

def _run(plan, fine_gain=2.1, coarse_gain=1.3, skew=0.0, step=5e-12):
    """Pins and held-node currents of a detector run whose pumps follow _table's lines.

    Every edge and pulse lands on a sample, so the charges are exact.
    """
    rises = [detector.FIRST_EDGE + cycle * detector.PERIOD for cycle in range(len(plan) + 1)]
    count = int(round(rises[-1] / step))
    time = np.arange(count) * step
    ref, div, fine, coarse = (np.zeros(count) for _ in range(4))

    def span(start, length):
        first = int(round(start / step))
        return slice(first, first + int(round(length / step)))

    for cycle, rise in enumerate(rises[:-1]):
        ref[span(rise, 10e-9)] = 1.8
        div[span(rise + plan[cycle] + skew, 1e-9)] = 1.8
        pulse = span(rise + 0.5e-9, 0.3e-9)
        # a pulse of n samples holds n steps of charge under the trapezoid rule with its ramps
        length = pulse.stop - pulse.start
        fine[pulse] = (20e-15 + fine_gain * ICP * (plan[cycle] - LOCK)) / (length * step)
        coarse[pulse] = coarse_gain * ICOARSE * (plan[cycle] - LOCK) / (length * step)
    return {"time": time, "v(ref)": ref, "v(div)": div, "i(vhold)": fine, "i(vchold)": coarse}


def test_reduction_of_a_known_run():
    plan, kept = detector.schedule()
    result = detector.reduce(_run(plan), plan, kept, 1.8, ICP, ICOARSE)
    # pins cross half the supply half a sample late on both edges, so spacings stand
    assert result["lock_offset"] == pytest.approx(LOCK, abs=0.1e-12)
    assert result["fine_gain_lock"] == pytest.approx(2.1, rel=1e-3)
    assert result["coarse_gain_lock"] == pytest.approx(1.3, rel=1e-3)
    assert len(result["spacing"]) == len(set(detector.SPACINGS))


def test_reduction_takes_the_spacing_at_the_pins():
    plan, kept = detector.schedule()
    result = detector.reduce(_run(plan, skew=10e-12), plan, kept, 1.8, ICP, ICOARSE)
    assert result["lock_offset"] == pytest.approx(LOCK + 10e-12, abs=0.1e-12)


def test_common_skew_at_the_pins_is_taken_as_measured():
    plan, kept = detector.schedule()
    result = detector.reduce(_run(plan, skew=-80e-12), plan, kept, 1.8, ICP, ICOARSE)
    assert result["lock_offset"] == pytest.approx(LOCK - 80e-12, abs=0.1e-12)


def test_skew_beyond_its_bound_fails():
    plan, kept = detector.schedule()
    with pytest.raises(MeasurementError, match="beyond 100 ps"):
        detector.reduce(_run(plan, skew=150e-12), plan, kept, 1.8, ICP, ICOARSE)


def test_one_divider_edge_far_from_its_plan_fails():
    plan, kept = detector.schedule()
    moved = list(plan)
    moved[7] += 80e-12
    with pytest.raises(MeasurementError, match="planned spacing"):
        detector.reduce(_run(moved, skew=0), plan, kept, 1.8, ICP, ICOARSE)


def test_run_without_its_last_cycles_fails():
    plan, kept = detector.schedule()
    vectors = _run(plan)
    short = vectors["time"] < vectors["time"][-1] - 3 * detector.PERIOD
    with pytest.raises(MeasurementError):
        detector.reduce({name: values[short] for name, values in vectors.items()}, plan, kept, 1.8, ICP, ICOARSE)


def test_schedule_keeps_the_settled_cycles_of_each_spacing():
    plan, kept = detector.schedule((0.0, 1.0, 2.0), warm=3, hold=2)
    assert plan == [0.0] * 5 + [1.0] * 2 + [2.0] * 2
    assert kept == [4, 6, 8]


def test_dead_band_ending_just_short_of_lock_counts():
    # no fine charge up to +20 ps, then the static gain, lock at 42 ps: dead from -200 to the 25 ps point
    spacing, _, coarse = _table()
    fine = np.where(spacing <= 20e-12, 0.0, ICP * (spacing - 20e-12))
    result = detector.characteristic(spacing, fine, coarse, ICP, ICOARSE)
    assert result["fine_dead_band"] == pytest.approx(225e-12, rel=1e-9)
    assert result["coarse_dead_band"] == 0


# -----------------------------------------------------------------------------
# Near-lock deck of the model bench: servo, offsets and probes
# -----------------------------------------------------------------------------

def test_servo_schedule_locks_then_sweeps_up_and_down():
    plan, kept = detector.servo_schedule((-2.0, -1.0, 0.0, 1.0, 2.0), lock=3)
    assert plan == [None] * 3 + [-2.0, -1.0, 0.0, 1.0, 2.0, 1.0, 0.0, -1.0, -2.0]
    assert kept == list(range(3, 12))


def test_servo_schedule_leaves_the_lead_cycles_unread():
    plan, kept = detector.servo_schedule((-2.0, -1.0, 0.0, 1.0, 2.0), lock=3, lead=2)
    assert plan == [None] * 3 + [-2.0, -2.0] + [-2.0, -1.0, 0.0, 1.0, 2.0, 1.0, 0.0, -1.0, -2.0]
    assert kept == list(range(5, 14))
    with pytest.raises(MeasurementError):
        detector.servo_schedule((-2.0, -1.0, 0.0, 1.0, 2.0), lock=3, lead=-1)


@pytest.mark.parametrize("offsets, lock", [((0.0, 1.0, 2.0, 3.0), 5), ((0.0, 1.0, 2.0, 3.0, 4.0), 1),
                                           ((0.0, 2.0, 1.0, 3.0, 4.0), 5)])
def test_servo_schedule_refuses_a_short_or_unordered_plan(offsets, lock):
    with pytest.raises(MeasurementError):
        detector.servo_schedule(offsets, lock)


def _servo_run(plan, centre, lock_spacings, fine_gain=1.2, coarse_gain=1.1, step=1e-12, jitter=None):
    """Pins and held-node currents of a near-lock run: lock cycles at given spacings, then centre + offset."""
    spacings = list(lock_spacings) + [centre + offset for offset in plan[len(lock_spacings):]]
    if jitter:
        for cycle, shift in jitter.items():
            spacings[cycle] += shift
    rises = [detector.FIRST_EDGE + cycle * detector.PERIOD for cycle in range(len(plan) + 1)]
    count = int(round(rises[-1] / step))
    time = np.arange(count) * step
    vectors = {name: np.zeros(count) for name in ("v(ref)", "v(div)", "i(vhold0)", "i(vhold1)", "i(vchold0)")}

    def span(start, length):
        first = int(round(start / step))
        return slice(first, first + int(round(length / step)))

    for cycle, rise in enumerate(rises[:-1]):
        vectors["v(ref)"][span(rise, 10e-9)] = 1.8
        vectors["v(div)"][span(rise + spacings[cycle], 1e-9)] = 1.8
        pulse = span(rise + 0.5e-9, 0.3e-9)
        length = (pulse.stop - pulse.start) * step
        error = spacings[cycle] - LOCK
        vectors["i(vhold0)"][pulse] = (20e-15 + fine_gain * ICP * error) / length
        vectors["i(vhold1)"][pulse] = (10e-15 + 0.5 * fine_gain * ICP * error) / length
        vectors["i(vchold0)"][pulse] = coarse_gain * ICOARSE * error / length
    vectors["time"] = time
    return vectors


def test_servo_spacings_read_each_kept_cycle_at_the_pins():
    plan, kept = detector.servo_schedule(detector.OFFSETS, lock=3)
    vectors = _servo_run(plan, LOCK, [-100e-12, 20e-12, 40e-12])
    pin, starts, centre = detector.servo_spacings(vectors, plan, kept, 1.8)
    assert centre == pytest.approx(LOCK, abs=0.1e-12)
    assert pin[kept] == pytest.approx(LOCK + np.array(plan[3:]), abs=0.1e-12)
    assert pin[:3] == pytest.approx([-100e-12, 20e-12, 40e-12], abs=0.1e-12)
    assert starts == pytest.approx(detector.FIRST_EDGE + np.array(kept) * detector.PERIOD - detector.WINDOW_LEAD,
                                   abs=10e-12)


def test_servo_spacings_take_the_window_modes_lag():
    plan, kept = detector.servo_schedule(detector.OFFSETS, lock=3)
    vectors = _servo_run(plan, 7.5e-9, [7.2e-9, 7.45e-9, 7.5e-9])
    _, _, centre = detector.servo_spacings(vectors, plan, kept, 1.8)
    assert centre == pytest.approx(7.5e-9, abs=0.1e-12)


def test_servo_spacings_refuse_an_edge_off_its_offset():
    plan, kept = detector.servo_schedule(detector.OFFSETS, lock=3)
    vectors = _servo_run(plan, LOCK, [0.0, 30e-12, 40e-12], jitter={5: 20e-12})
    with pytest.raises(MeasurementError, match="off its offset"):
        detector.servo_spacings(vectors, plan, kept, 1.8)


def test_servo_spacings_refuse_a_missing_divider_edge():
    plan, kept = detector.servo_schedule(detector.OFFSETS, lock=3)
    vectors = _servo_run(plan, LOCK, [0.0, 30e-12, 40e-12])
    vectors["v(div)"][vectors["time"] > vectors["time"][-1] - 1.5 * detector.PERIOD] = 0.0
    with pytest.raises(MeasurementError, match="divider edge is missing"):
        detector.servo_spacings(vectors, plan, kept, 1.8)


def test_near_lock_characteristic_of_a_known_run():
    plan, kept = detector.servo_schedule(detector.OFFSETS, lock=3)
    vectors = _servo_run(plan, LOCK, [0.0, 30e-12, 40e-12])
    pin, starts, _ = detector.servo_spacings(vectors, plan, kept, 1.8)
    fine = detector.cycle_charges(vectors["time"], vectors["i(vhold0)"], starts)
    coarse = detector.cycle_charges(vectors["time"], vectors["i(vchold0)"], starts)
    result = detector.characteristic(pin[kept], fine, coarse, ICP, ICOARSE, detector.NEAR_SPAN)
    assert result["lock_offset"] == pytest.approx(LOCK, abs=0.1e-12)
    assert result["fine_gain_lock"] == pytest.approx(1.2, rel=1e-3)
    assert result["coarse_gain_lock"] == pytest.approx(1.1, rel=1e-3)
    assert result["fine_lock"] == pytest.approx(20e-15, rel=1e-3)


def test_characteristic_span_sets_the_points_of_the_slope():
    # the fine slope doubles beyond 30 ps from lock, which a 50 ps span takes in and a 30 ps span does not
    spacing = LOCK + np.arange(-3, 4) * 25e-12
    error = spacing - LOCK
    fine = 20e-15 + ICP * error + ICP * np.sign(error) * np.maximum(np.abs(error) - 30e-12, 0)
    coarse = ICOARSE * error
    narrow = detector.characteristic(spacing, fine, coarse, ICP, ICOARSE)
    wide = detector.characteristic(spacing, fine, coarse, ICP, ICOARSE, span=50e-12)
    assert narrow["fine_gain_lock"] == pytest.approx(1.0, rel=1e-6)
    assert wide["fine_gain_lock"] > 1.2


def test_up_and_down_readings_of_one_offset_take_one_spacing_and_cancel_a_steady_drift():
    plan, kept = detector.servo_schedule(detector.OFFSETS, lock=3)
    vectors = _servo_run(plan, LOCK, [0.0, 30e-12, 40e-12], jitter={4: 3e-12, 10: -3e-12})
    # the fine pump's charge drifts by 0.5 fC a cycle, which the up and down readings cancel
    rises = detector.FIRST_EDGE + np.arange(len(plan)) * detector.PERIOD
    for cycle, rise in enumerate(rises):
        pulse = (vectors["time"] >= rise + 0.5e-9) & (vectors["time"] < rise + 0.8e-9)
        vectors["i(vhold0)"][pulse] += 0.5e-15 * cycle / 0.3e-9
    pin, starts, _ = detector.servo_spacings(vectors, plan, kept, 1.8)
    assert pin[4] == pin[10]
    fine = detector.cycle_charges(vectors["time"], vectors["i(vhold0)"], starts)
    coarse = detector.cycle_charges(vectors["time"], vectors["i(vchold0)"], starts)
    result = detector.characteristic(pin[kept], fine, coarse, ICP, ICOARSE, detector.NEAR_SPAN)
    assert result["fine_gain_lock"] == pytest.approx(1.2, rel=2e-3)
    assert result["scatter"] == pytest.approx(0.5e-15 * (len(kept) - 1), rel=0.02)
