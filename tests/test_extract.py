# =============================================================================
# test_extract.py   Pump curvature, modulator model and phase spread
# =============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402
from extract import ExtractError  # noqa: E402

GAIN = 140e-6 / (2 * math.pi)     # A/rad
PHASE = np.linspace(-1.3, 1.3, 11)


# -----------------------------------------------------------------------------
# Curvature
# -----------------------------------------------------------------------------

def parabola(beta, offset=-3e-6):
    return offset + GAIN * PHASE * (1 + beta / 2 * PHASE)


@pytest.mark.parametrize("beta", [0.0083, -0.0083, 0.028, -0.0015])
def test_beta_of_a_known_parabola(beta):
    assert extract.beta(PHASE, parabola(beta)) == pytest.approx(beta, rel=1e-6)


def test_beta_ignores_the_order_of_points():
    order = np.random.default_rng(3).permutation(PHASE.size)
    assert extract.beta(PHASE[order], parabola(0.01)[order]) == pytest.approx(0.01, rel=1e-6)


def test_beta_is_the_slope_change_per_radian():
    # dI/dphi = K (1 + beta phi) of Herzel's equation (20)
    beta = 0.02
    current = parabola(beta)
    slope = np.gradient(current, PHASE)
    assert (slope[-2] - slope[1]) / (PHASE[-2] - PHASE[1]) / GAIN == pytest.approx(beta, rel=1e-3)
    assert extract.beta(PHASE, current) == pytest.approx(beta, rel=1e-6)


@pytest.mark.parametrize("phase, current, message", [
    (PHASE, parabola(0.01)[:-1], "phases for"),
    (PHASE[:4], parabola(0.01)[:4], "at least"),
    ([], [], "at least"),
    (np.where(PHASE == PHASE[3], np.nan, PHASE), parabola(0.01), "nan"),
    (PHASE, np.where(PHASE == PHASE[5], np.inf, parabola(0.01)), "nan"),
    (np.repeat(PHASE[:3], 3), np.repeat(parabola(0.01)[:3], 3), "distinct"),
    (PHASE, -parabola(0.01), "not positive"),
    (np.vstack([PHASE, PHASE]), np.vstack([parabola(0.01)] * 2), "one-dimensional"),
    (["a"] * 11, parabola(0.01), "not a sequence"),
])
def test_beta_refuses_garbled_input(phase, current, message):
    with pytest.raises(ExtractError, match=message):
        extract.beta(phase, current)


# -----------------------------------------------------------------------------
# Modulator model against the logic
# -----------------------------------------------------------------------------

# name: (nint, nfrac, dither), as the modulator testbench dumps them
DUMPS = {
    "frac_zero":        (14, 0, False),
    "frac_0p3":         (14, 314573, False),
    "frac_one":         (14, 1, False),
    "frac_full":        (14, 0xFFFFF, False),
    "frac_low_nint":    (10, 0xFFFFF, False),
    "frac_high_nint":   (20, 524288, False),
    "frac_0p3_dither":  (14, 314573, True),
    "frac_zero_dither": (14, 0, True),
}


@pytest.fixture(scope="module")
def dumps(tmp_path_factory):
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed, so the modulator cannot be run")
    folder = tmp_path_factory.mktemp("mash_dumps")
    image = folder / "mash_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/mash_tb.sv"),
                            str(ROOT / "rtl/grifo_mash.sv")], capture_output=True, text=True, timeout=120)
    if build.returncode:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), "+dump"], cwd=folder, capture_output=True, text=True,
                         timeout=600)
    if run.returncode:
        pytest.fail(f"vvp failed:\n{run.stdout}{run.stderr}")
    return folder


@pytest.mark.parametrize("name", list(DUMPS))
def test_model_matches_the_logic(dumps, name):
    path = dumps / f"{name}.txt"
    if not path.is_file():
        pytest.fail(f"the testbench wrote no {path.name}")
    logic = np.loadtxt(path).astype(int)
    assert logic.size == 1 << 16
    nint, nfrac, dither = DUMPS[name]
    model = extract.mash_sequence(nint, nfrac, logic.size, dither) - nint
    mismatch = np.nonzero(model != logic)[0]
    assert not len(mismatch), f"first difference at cycle {mismatch[:1]}"


@pytest.mark.parametrize("nint, nfrac", [(14, 1 << 20), (14, -1), (0, 5), (32, 5), (14, 0.5)])
def test_modulator_refuses_values_outside_its_registers(nint, nfrac):
    with pytest.raises(ExtractError):
        extract.mash_sequence(nint, nfrac, 10)


# -----------------------------------------------------------------------------
# Phase spread
# -----------------------------------------------------------------------------

def sequence_from_wander(wander, ratio):
    """Ratios whose running sum less ratio is the given integer wander."""
    return ratio + np.diff(np.concatenate(([0], wander)))


def test_sigma_phi_of_a_square_wander():
    # the edge sits one ring period early, then one late: rms one period
    wander = np.tile([1, 1, -1, -1], 50)
    wander[-2:] = 0
    wander[:2] = 0
    expected = 2 * math.pi / 20 * math.sqrt(196 / 200)
    assert extract.sigma_phi(sequence_from_wander(wander, 20), 20) == pytest.approx(expected, rel=1e-9)


def test_sigma_phi_of_a_known_variance():
    wander = np.random.default_rng(7).integers(-2, 3, 4000)
    wander[-1] = 0
    expected = 2 * math.pi * wander.std() / 14
    assert extract.sigma_phi(sequence_from_wander(wander, 14), 14) == pytest.approx(expected, rel=1e-9)


def test_sigma_phi_scales_with_the_ring_period():
    wander = np.tile([2, 0, -2, 0], 50)
    assert extract.sigma_phi(sequence_from_wander(wander, 10), 10) == pytest.approx(
        2 * extract.sigma_phi(sequence_from_wander(wander, 20), 20), rel=1e-9)


def test_sigma_phi_of_the_modulator_meets_the_plan():
    # Third-order MASH at 0.3: rms wander 0.71 ring periods
    ratio = 14 + 314573 / 2**20
    sequence = extract.mash_sequence(14, 314573, 1 << 16)
    assert extract.sigma_phi(sequence, ratio) == pytest.approx(2 * math.pi * 0.71 / ratio, rel=0.02)


def test_sigma_phi_of_integer_mode_is_zero():
    assert extract.sigma_phi(np.full(200, 20), 20) == 0.0


@pytest.mark.parametrize("sequence, ratio, message", [
    ([], 20, "at least"),
    (np.full(63, 20), 20, "at least"),
    (np.where(np.arange(200) == 50, np.nan, 20.0), 20, "nan"),
    (np.full(200, 20.5), 20.5, "not whole"),
    (np.full(200, 20), 14, "mean ratio"),
    (np.tile([1, -1], 100), 20, "mean ratio"),
    (np.full(200, 20), 0, "not positive"),
    (np.full(200, 20), "twenty", "not a number"),
    (np.tile([12, 28], 100), 20, "modulator"),
])
def test_sigma_phi_refuses_garbled_input(sequence, ratio, message):
    with pytest.raises(ExtractError, match=message):
        extract.sigma_phi(sequence, ratio)
