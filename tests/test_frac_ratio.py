# =============================================================================
# test_frac_ratio.py   Modulator swing and frac run figures by ratio
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import frac_ratio  # noqa: E402
from edges import MeasurementError  # noqa: E402

# grifo_mash at NFRAC = 314573 (0.3), dither off, in Icarus. The RTL gives the
# same values one divider cycle later, behind its reset mux
RTL_OFFSETS = [0, 0, 0, 1, 0, 0, 0, 1, 1, -1, 0, 2, -2, 3, -2, 2, -1, 0, 2, 0,
               -1, 1, 0, 1, 0, 0, 0, 1, 1, -1, 0, 2, -2, 3, -2, 2, -1, 0, 2]


# -----------------------------------------------------------------------------
# Modulator
# -----------------------------------------------------------------------------

def test_modulator_matches_the_rtl():
    assert list(frac_ratio.mash_offsets(314573, len(RTL_OFFSETS))) == RTL_OFFSETS


def test_modulator_mean_and_range():
    assert not frac_ratio.mash_offsets(0, 100).any()
    offsets = frac_ratio.mash_offsets(2**18, 4096)
    assert offsets.min() >= -3 and offsets.max() <= 4
    assert offsets[64:].mean() == pytest.approx(0.25, abs=1e-3)


def test_phase_swing_stays_inside_two_periods():
    for nfrac in (1, 2**18, 314573, 2**20 - 1):
        low, high, least, most = frac_ratio.phase_swing(nfrac)
        assert -2 < low <= 0 <= high < 2
        assert -3 <= least and most <= 4


@pytest.mark.parametrize("nfrac, count", [(-1, 10), (2**20, 10), (0.5, 10), (5, 0), (5, 2.0)])
def test_bad_modulator_input_is_refused(nfrac, count):
    with pytest.raises(ValueError):
        frac_ratio.mash_offsets(nfrac, count)


def test_swing_needs_cycles_after_the_start():
    with pytest.raises(ValueError, match="too few"):
        frac_ratio.phase_swing(5, count=64, skip=64)


# -----------------------------------------------------------------------------
# Ratio and window
# -----------------------------------------------------------------------------

def test_ratio_splits_as_the_bench_does():
    assert frac_ratio.split_ratio(17.25) == (17, 2**18)
    assert frac_ratio.split_ratio(12.9999999999) == (13, 0)
    assert frac_ratio.split_ratio(20.0) == (20, 0)


@pytest.mark.parametrize("ratio", [9.99, 20.5, float("nan"), float("inf")])
def test_ratio_out_of_range_is_refused(ratio):
    with pytest.raises(ValueError, match="outside"):
        frac_ratio.split_ratio(ratio)


def test_window_row_at_the_bench_ratio():
    row = frac_ratio.window_row(14.3)
    assert row["period"] == pytest.approx(1 / 715e6, rel=1e-6)
    assert row["earliest"] == pytest.approx(frac_ratio.COARSE_NULL + row["low"] * row["period"])
    assert 0 < row["earliest"] < frac_ratio.WINDOW_CLOSE < frac_ratio.COARSE_NULL < row["latest"]
    assert row["vfine_mean"] == pytest.approx(7.65e3 * 50e6 * 140e-6 * 0.5e-9)


def test_grid_is_seeded():
    assert frac_ratio.ratio_grid() == frac_ratio.ratio_grid()
    grid = frac_ratio.ratio_grid(per_integer=2)
    assert len(grid) == 20 and all(10 <= ratio < 20 for ratio in grid)


# -----------------------------------------------------------------------------
# Run figures
# -----------------------------------------------------------------------------

def _square(time, first, period, high=1.8):
    return np.where(((time - first) % period) < period / 2, high, 0.0)


def _traces(ratio=14.25, stop=4.5e-6, delay=12e-9, ppm=0.0):
    step = 0.1e-9
    time = np.arange(0, stop + step / 2, step)
    period = 1 / frac_ratio.F_REF
    ring = np.arange(1e-9, stop, 1 / (ratio * frac_ratio.F_REF * (1 + ppm * 1e-6)))
    vectors = {"time": time,
               "v(xana.ref)": _square(time, 0.05e-9, period),
               "v(clk_div)": _square(time, 0.05e-9 + delay, period),
               "v(xana.vfine)": 0.9 + 0.1 * np.sin(2 * np.pi * time / period),
               "v(xana.vpump)": np.full_like(time, 0.95),
               "v(xana.vcoarse)": 0.8 - 0.01 * time / 1e-6}
    return vectors, ring


def test_trace_figures_known_answer():
    vectors, ring = _traces(ppm=100.0)
    figures = frac_ratio.trace_figures(vectors, ring, 14.25)
    assert figures["lock_ppm_200"] == pytest.approx(100.0, abs=0.5)
    assert figures["lock_ppm_10"] == pytest.approx(100.0, abs=5)
    assert figures["vfine_min"] == pytest.approx(0.8, abs=1e-3)
    assert figures["vfine_max"] == pytest.approx(1.0, abs=1e-3)
    assert figures["vpump_mean"] == pytest.approx(0.95)
    assert figures["vcoarse_drift_last_us"] == pytest.approx(-0.01, abs=1e-4)
    assert figures["vcoarse_3us"] == pytest.approx(0.8 - 0.03 + 0.0001, abs=2e-4)
    # past half a period the delay still reads after the reference edge
    assert figures["delay_min_ns"] == pytest.approx(12.0, abs=1e-3)
    assert figures["delay_max_ns"] == pytest.approx(12.0, abs=1e-3)


def test_two_divider_edges_in_a_cycle_are_refused():
    reference = np.arange(10) * 20e-9
    divider = np.sort(np.concatenate([reference + 7e-9, [reference[4] + 9e-9]]))
    with pytest.raises(MeasurementError, match="two divider edges"):
        frac_ratio.following_delays(reference, divider)


def test_short_run_is_refused():
    vectors, ring = _traces(stop=2.5e-6)
    with pytest.raises(MeasurementError, match="before 4 us"):
        frac_ratio.trace_figures(vectors, ring, 14.25, cycles=(20, 10))


def test_missing_run_folder_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        frac_ratio.run_figures(tmp_path, 14.3)


def test_garbled_raw_file_is_refused(tmp_path):
    (tmp_path / "settle.raw").write_text("Title: nothing useful\nNo. Variables: x\n")
    (tmp_path / "settle_ring.txt").write_text("garbage\n")
    with pytest.raises(MeasurementError):
        frac_ratio.run_figures(tmp_path, 14.3)
