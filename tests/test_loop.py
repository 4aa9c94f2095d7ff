# =============================================================================
# test_loop.py   Linear and sampled-data loop against the plan
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop  # noqa: E402
from loop import ModelError  # noqa: E402


@pytest.fixture(scope="module")
def nominal():
    params = loop.nominal()
    return params, loop.nominal_band(params, 1000e6)


# -----------------------------------------------------------------------------
# Gains and ladder
# -----------------------------------------------------------------------------

def test_ring_gains_follow_the_frequency(nominal):
    params, band = nominal
    kf, kc = loop.ring_gains(params, band, 1000e6)
    assert kf == pytest.approx(0.2 * 1000e6, rel=1e-9)
    assert kc == pytest.approx(0.45 * 1000e6, rel=0.01)


def test_ring_gains_refuse_a_frequency_outside_the_band(nominal):
    params, band = nominal
    with pytest.raises(ModelError, match="spans"):
        loop.ring_gains(params, band, 2000e6)


def test_ladder_limits():
    model = loop.Loop(loop.nominal(), 4, 16, 20)
    transfer, own = model.ladder(np.array([2j * np.pi * 1.0]))
    assert transfer[0].real == pytest.approx(9e3, rel=1e-6)
    assert own[0].real == pytest.approx(9e3 + 1e3 + 1e3, rel=1e-6)
    _, own = model.ladder(np.array([2j * np.pi * 1e12]))
    assert own[0] == pytest.approx(1 / (2j * np.pi * 1e12 * 0.5e-12), rel=1e-3)


@pytest.mark.parametrize("change, message", [
    ({"c2": 0.0}, "positive"), ({"rb": float("nan")}, "finite"),
    ({"band4_kf": -1.0}, "positive"), ({"band4_f": [1.0]}, "tuning table"),
])
def test_bad_parameters_fail(change, message):
    with pytest.raises(ModelError, match=message):
        loop.bandwidth_phase_margin(loop.nominal() | change, 4, 16, 20)


def test_missing_parameter_fails():
    params = loop.nominal()
    del params["icp"]
    with pytest.raises(ModelError, match="missing"):
        loop.bandwidth_phase_margin(params, 4, 16, 20)


@pytest.mark.parametrize("code", [0, 32, 15.5])
def test_trim_code_outside_its_range_fails(code):
    with pytest.raises(ModelError, match="trim code"):
        loop.Loop(loop.nominal(), 4, code, 20)


# -----------------------------------------------------------------------------
# Open loop against the plan
# -----------------------------------------------------------------------------

def test_nominal_bandwidth_and_margin(nominal):
    # the plan's nominal loop: 1.96 MHz and 63 degrees with the half-period delay
    params, band = nominal
    bandwidth, margin = loop.bandwidth_phase_margin(params, band, 16, 20)
    assert bandwidth == pytest.approx(1.96e6, rel=0.01)
    assert margin == pytest.approx(63, abs=0.5)


def test_worst_trim_and_coarse_pairing(nominal):
    # trim error +15 % with twice the coarse current: 59 degrees in the plan
    params, band = nominal
    worst = params | {"icp": 1.15 * params["icp"], "icoarse": 2 * params["icoarse"]}
    _, margin = loop.bandwidth_phase_margin(worst, band, 16, 20)
    assert margin == pytest.approx(59, abs=1)


def test_c2_drawn_ten_times_too_large(nominal):
    # the planted circuit slip: phase margin near 36 degrees
    params, band = nominal
    _, margin = loop.bandwidth_phase_margin(params | {"c2": 10e-12}, band, 16, 20)
    assert margin == pytest.approx(36, abs=1.5)


def test_bandwidth_rises_with_the_trim_code(nominal):
    params, band = nominal
    low, _ = loop.bandwidth_phase_margin(params, band, 8, 20)
    high, _ = loop.bandwidth_phase_margin(params, band, 16, 20)
    assert 1.6 < high / low < 2.0


def test_open_loop_is_type_two_with_the_paths_crossing_near_100_khz(nominal):
    params, band = nominal
    model = loop.Loop(params, band, 16, 20)
    low = loop.open_loop(params, band, 16, 20, np.array([1e3, 2e3]))
    assert abs(low[0] / low[1]) == pytest.approx(4, rel=0.02)
    s = 2j * np.pi * 95e3
    transfer, _ = model.ladder(s)
    fine = abs(model.icp * model.kf * transfer)
    coarse = abs(model.icoarse * model.kc / (s * model.ccoarse))
    assert fine / coarse == pytest.approx(1, abs=0.1)


def test_half_period_delay_costs_its_phase(nominal):
    params, band = nominal
    bandwidth, margin = loop.bandwidth_phase_margin(params, band, 16, 20)
    _, later = loop.bandwidth_phase_margin(params | {"pfd_delay": 1e-9}, band, 16, 20)
    assert margin - later == pytest.approx(360 * bandwidth * 1e-9, rel=0.01)


# -----------------------------------------------------------------------------
# Sampled-data step
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def step(nominal):
    params, band = nominal
    return loop.step_response(params, band, 16, 20)


def continuous_peak(params, band):
    """Peak ring frequency of the continuous loop without delay, from its state space."""
    c = loop.Loop(params, band, 16, 20)
    a = np.zeros((5, 5))
    a[0, :2] = [-(1 / c.rb + 1 / c.r3) / c.c2, 1 / (c.r3 * c.c2)]
    a[1, :3] = [1 / (c.r3 * c.c3), -(1 / c.r3 + 1 / c.r6) / c.c3, 1 / (c.r6 * c.c3)]
    a[2, 1:3] = [1 / (c.r6 * c.c4), -1 / (c.r6 * c.c4)]
    a[4, 2:4] = [2 * np.pi * c.kf, 2 * np.pi * c.kc]
    a[0, 4] = -c.icp / (2 * np.pi * c.c2 * c.n)
    a[3, 4] = -c.icoarse / (2 * np.pi * c.ccoarse * c.n)
    b = np.array([c.icp / (2 * np.pi * c.c2), 0, 0, c.icoarse / (2 * np.pi * c.ccoarse), 0])
    step = expm(np.block([[a, b[:, None]], [np.zeros((1, 6))]]) * 1e-9)
    state, peak = np.zeros(5), 0.0
    for _ in range(1000):
        state = step[:5, :5] @ state + step[:5, 5] * 0.5
        peak = max(peak, c.kf * state[2] + c.kc * state[3])
    return peak


def test_step_holds_lock_before_the_step(step):
    before = step["time"] < loop.STEP_TIME
    assert np.nanmax(np.abs(step["frequency"][before][10:] - 1000e6)) < 2e3
    assert np.nanmax(np.abs(np.diff(step["phase"][before][5:]))) < 1e-4


def test_step_peak_against_the_continuous_loop(nominal, step):
    params, band = nominal
    assert step["peak_hz"] == pytest.approx(continuous_peak(params, band), rel=0.05)


def test_step_peak_follows_the_sign_of_the_step(nominal, step):
    params, band = nominal
    back = loop.step_response(params, band, 16, 20, step_rad=-0.5)
    assert step["peak_hz"] > 5e6 and back["peak_hz"] < -5e6
    assert back["peak_hz"] == pytest.approx(-step["peak_hz"], rel=0.03)


def test_step_phase_error_starts_at_the_step(step):
    after = np.nonzero(step["time"] > loop.STEP_TIME)[0][0]
    assert step["phase"][after] == pytest.approx(0.5, abs=0.01)
    assert 0.3e-6 < step["settle_s"] < 3e-6


def test_step_settles_later_with_half_the_pump(nominal, step):
    params, band = nominal
    slow = loop.step_response(params, band, 8, 20)
    assert slow["peak_hz"] < 0.75 * step["peak_hz"]


def test_start_without_offsets_is_the_settled_lock(nominal, step):
    params, band = nominal
    start = dict(time=20e-9, vpump=0.0, middle=0.0, vfine=0.0, frequency=0.0, lag=0.0)
    again = loop.step_response(params, band, 16, 20, start=start)
    before = again["time"] < loop.STEP_TIME
    assert np.nanmax(np.abs(np.diff(again["phase"][before][1:]))) < 1e-5
    assert again["peak_hz"] == pytest.approx(step["peak_hz"], rel=1e-3)
    assert again["settle_s"] == pytest.approx(step["settle_s"], abs=40e-9)


def test_start_offsets_drift_back_to_lock(nominal):
    # a ring 1 MHz fast with vfine at its lock level leads, and the coarse path takes it up
    params, band = nominal
    start = dict(time=20e-9, vpump=0.0, middle=0.0, vfine=0.0, frequency=1e6, lag=0.0)
    drift = loop.step_response(params, band, 16, 20, step_rad=0.0, stop=3e-6, step_time=2.5e-6, start=start)
    phase = drift["phase"]
    assert np.nanmin(phase) == pytest.approx(-1e6 / 41e6, rel=0.25)
    assert abs(phase[-20]) < 0.2 * abs(np.nanmin(phase))


def test_start_with_a_missing_node_fails(nominal):
    params, band = nominal
    with pytest.raises(ModelError, match="incomplete"):
        loop.step_response(params, band, 16, 20, start=dict(time=20e-9, vpump=0.9))


def test_fractional_ratio_is_refused(nominal):
    params, band = nominal
    with pytest.raises(ModelError, match="integer mode"):
        loop.step_response(params, band, 16, 20.5)


def test_plant_file_of_the_nominal_loop_gives_the_same_loop():
    import plant_params

    params = plant_params.read(Path(__file__).resolve().parent / "cases/plant_nominal.txt")
    params["pfd_delay"] = 0.0
    band = loop.nominal_band(params, 1000e6)
    bandwidth, margin = loop.bandwidth_phase_margin(params, band, 16, 20)
    assert bandwidth == pytest.approx(1.96e6, rel=0.01)
    assert margin == pytest.approx(63, abs=0.5)


def test_window_mode_locks_the_window_length_late(nominal):
    params, band = nominal
    response = loop.step_response(params, band, 16, 20, window=True)
    before = response["references"] < loop.STEP_TIME
    lag = response["dividers"][: before.sum()] - response["references"][before]
    assert lag[5:] == pytest.approx(np.full(len(lag) - 5, params["window"]), abs=2e-12)
    assert response["peak_hz"] == pytest.approx(15e6, rel=0.05)


# -----------------------------------------------------------------------------
# Measured detector near lock
# -----------------------------------------------------------------------------

def _detector(params, code=16, fine_gain=1.0, coarse_gain=1.0, lock=0.0):
    """A table of charge per cycle: the static pulses, scaled about lock by the given gains."""
    spacing = np.linspace(-400e-12, 400e-12, 17)
    icp, offset = params["icp"] * code / 16, params["offset"] * code / 16
    later = np.maximum(spacing, 0.0) + params["pfd_reset"]
    static = icp * later - offset * (later - spacing)
    at_lock = np.interp(lock, spacing, static)
    return dict(detector_spacing=spacing,
                detector_fine=at_lock + fine_gain * (static - at_lock),
                detector_coarse=coarse_gain * params["icoarse"] * (spacing - lock))


def test_static_detector_table_leaves_the_loop_unchanged(nominal, step):
    params, band = nominal
    measured = params | _detector(params)
    again = loop.step_response(measured, band, 16, 20)
    assert again["peak_hz"] == pytest.approx(step["peak_hz"], rel=1e-6)
    assert again["settle_s"] == pytest.approx(step["settle_s"], abs=1e-12)
    assert loop.bandwidth_phase_margin(measured, band, 16, 20) == pytest.approx(
        loop.bandwidth_phase_margin(params, band, 16, 20), rel=1e-6)


def test_detector_gains_set_the_small_signal_loop(nominal):
    # the coarse path alone sets the loop at 1 kHz, the fine path near the crossover
    params, band = nominal
    plain = loop.open_loop(params, band, 16, 20, np.array([1e3]))
    coarse = loop.open_loop(params | _detector(params, coarse_gain=2.0), band, 16, 20, np.array([1e3]))
    assert abs(coarse[0] / plain[0]) == pytest.approx(2.0, rel=0.01)
    bandwidth, _ = loop.bandwidth_phase_margin(params, band, 16, 20)
    faster, _ = loop.bandwidth_phase_margin(params | _detector(params, fine_gain=2.0), band, 16, 20)
    assert 1.6 < faster / bandwidth < 2.2


def test_detector_lock_offset_moves_the_lock(nominal):
    params, band = nominal
    response = loop.step_response(params | _detector(params, lock=60e-12), band, 16, 20)
    before = response["references"] < loop.STEP_TIME
    lag = response["dividers"][: before.sum()] - response["references"][before]
    assert lag[-20:] == pytest.approx(np.full(20, 60e-12), abs=0.5e-12)


def test_cycle_charge_follows_the_table(nominal):
    params, band = nominal
    table = _detector(params, fine_gain=2.0, coarse_gain=1.5, lock=30e-12)
    model = loop.Sampled(loop.Loop(params | table, band, 16, 20), window=False)
    c = model.loop
    for lag in (-150e-12, 10e-12, 30e-12, 80e-12):
        fine, coarse = model.correction(1e-6, 1e-6 + lag)
        later = max(lag, 0.0) + c.reset
        assert c.icp * later - c.offset * (later - lag) + fine == pytest.approx(
            np.interp(lag, table["detector_spacing"], table["detector_fine"]), rel=1e-9)
        assert c.icoarse * lag + coarse == pytest.approx(
            np.interp(lag, table["detector_spacing"], table["detector_coarse"]), rel=1e-9)
    # beyond the table the pumps keep their static slope
    assert model.correction(0.0, 1e-9) == pytest.approx(model.correction(0.0, 400e-12), rel=1e-9)


def test_detector_is_left_out_with_the_window_on(nominal):
    params, band = nominal
    measured = params | _detector(params, coarse_gain=3.0, lock=60e-12)
    response = loop.step_response(measured, band, 16, 20, window=True)
    before = response["references"] < loop.STEP_TIME
    lag = response["dividers"][: before.sum()] - response["references"][before]
    assert lag[-5:] == pytest.approx(np.full(5, params["window"]), abs=2e-12)


@pytest.mark.parametrize("change, message", [
    ("missing", "lacks"), ("length", "equal length"), ("order", "rise"), ("nan", "finite"),
    ("no zero", "does not pass zero"), ("falling", "falls"), ("text", "numeric"),
])
def test_garbled_detector_table_fails(nominal, change, message):
    params, band = nominal
    table = _detector(params)
    if change == "missing":
        del table["detector_fine"]
    elif change == "length":
        table["detector_fine"] = table["detector_fine"][:-1]
    elif change == "order":
        table["detector_spacing"] = table["detector_spacing"][::-1]
    elif change == "nan":
        table["detector_coarse"][3] = np.nan
    elif change == "no zero":
        table["detector_coarse"] = table["detector_coarse"] + 1e-12
    elif change == "falling":
        table["detector_fine"] = -table["detector_fine"]
    else:
        table["detector_fine"] = ["1f"] * len(table["detector_spacing"])
    with pytest.raises(ModelError, match=message):
        loop.bandwidth_phase_margin(params | table, band, 16, 20)


def test_detector_span_sets_the_points_of_the_small_signal_slope(nominal):
    # the fine charge bends beyond 30 ps from lock: a 30 ps span sees the static slope, a 100 ps span more
    params, band = nominal
    spacing = np.linspace(-200e-12, 200e-12, 41)
    bend = np.sign(spacing) * np.maximum(np.abs(spacing) - 30e-12, 0.0)
    table = dict(detector_spacing=spacing, detector_fine=params["icp"] * (spacing + bend),
                 detector_coarse=params["icoarse"] * spacing)
    narrow = loop.Loop(params | table, band, 16, 20)
    wide = loop.Loop(params | table | {"detector_span": 100e-12}, band, 16, 20)
    assert narrow.fine_slope == pytest.approx(params["icp"], rel=0.05)
    assert wide.fine_slope > 1.3 * params["icp"]
    with pytest.raises(ModelError, match="positive"):
        loop.Loop(params | table | {"detector_span": 0.0}, band, 16, 20)
