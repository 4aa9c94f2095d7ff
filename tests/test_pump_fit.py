# =============================================================================
# test_pump_fit.py   fine pump fit on synthetic sweeps
# =============================================================================

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import pump_fit  # noqa: E402

GAIN = 140e-6 / (2 * math.pi)   # A/rad
COARSE_GAIN = 20e-6 / (2 * math.pi)
LOCK = 2.47                     # rad
STEP = 2 * math.pi / 20         # rad, the bench's phase step
RB = 9e3                        # ohm


# -----------------------------------------------------------------------------
# Synthetic runs
# -----------------------------------------------------------------------------

def write_table(path, phase, fine, coarse, sweep):
    with open(path, "w") as handle:
        handle.write(" phase_rad       fine_a          coarse_a        sweep\n")
        for row in zip(phase, fine, coarse, sweep):
            handle.write(" " + " ".join(f"{value:.8e}" for value in row) + "\n")


def write_run(folder, current, offset=0.0, lag=0.0, coarse_lag=0.0, rb=RB, points=11,
              name="cp_phase.txt", swing=0):
    """Up sweep then down sweep; each reads the pump a lag behind its phase."""
    grid = LOCK + STEP * (np.arange(points) - (points - 1) / 2) + 0.031
    phase = np.concatenate((grid, grid[::-1]))
    sweep = np.concatenate((np.ones(points), -np.ones(points)))
    seen = phase - sweep * lag - LOCK
    seen_coarse = phase - sweep * coarse_lag - LOCK
    write_table(folder / name, phase, current(seen) + offset, COARSE_GAIN * seen_coarse, sweep)
    (folder / "cp_lpf.txt").write_text(f"rb_ohm {rb}\nvdiv_v 0.9\nswing {swing}\n")
    return folder


def parabola(beta):
    return lambda x: GAIN * x * (1 + beta / 2 * x)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("beta", [0.008, -0.008, 0.05, -0.05])
def test_beta_recovered_with_sign(tmp_path, beta):
    result = pump_fit.figures(write_run(tmp_path, parabola(beta)))
    assert result["beta_per_rad"] == pytest.approx(beta, rel=0.02)
    assert result["beta_abs_per_rad"] == pytest.approx(abs(beta), rel=0.02)
    assert result["lock_phase_rad"] == pytest.approx(LOCK, abs=1e-6)
    assert result["gain_a_per_rad"] == pytest.approx(GAIN, rel=1e-6)


@pytest.mark.parametrize("beta", [0.008, -0.008])
def test_known_lag_cancels(tmp_path, beta):
    lag = 0.27
    result = pump_fit.figures(write_run(tmp_path, parabola(beta), lag=lag, coarse_lag=0.1))
    assert result["beta_per_rad"] == pytest.approx(beta, rel=0.02)
    assert result["gain_a_per_rad"] == pytest.approx(GAIN, rel=0.001)
    assert result["lock_phase_rad"] == pytest.approx(LOCK, abs=1e-6)
    assert result["sweep_lag_rad"] == pytest.approx(lag, rel=0.01)
    # the average keeps only GAIN * beta/2 * lag^2 at the lock point
    assert result["fine_shift_mv"] == pytest.approx(GAIN * abs(beta) / 2 * lag ** 2 * RB * 1e3,
                                                    abs=0.01)


def test_up_sweep_alone_would_read_the_lag(tmp_path):
    lag = 0.27
    write_run(tmp_path, parabola(0.0), lag=lag)
    phase, fine, coarse, sweep = pump_fit.read_phase_table(str(tmp_path / "cp_phase.txt"))
    up = sweep > 0
    lock_up = pump_fit.lock_phase(phase[up], coarse[up])
    fine_up = pump_fit.local_quadratic(phase[up], fine[up], lock_up)[0]
    assert abs(fine_up) * RB * 1e3 > 10
    assert pump_fit.figures(tmp_path)["fine_shift_mv"] < 1e-6


def test_linear_pump_has_no_curvature(tmp_path):
    result = pump_fit.figures(write_run(tmp_path, parabola(0.0)))
    assert result["beta_abs_per_rad"] < 1e-6
    assert result["gain_dev_pct"] < 1e-3
    assert result["gain_dev_3ns_pct"] < 1e-3
    assert result["fine_shift_mv"] < 1e-6


def test_gain_deviation_of_cubic(tmp_path):
    gamma = 0.01
    result = pump_fit.figures(write_run(tmp_path, lambda x: GAIN * (x + gamma * x ** 3)))
    assert result["gain_dev_pct"] == pytest.approx(100 * 3 * gamma * 1.3 ** 2, rel=0.03)
    assert result["gain_dev_3ns_pct"] == pytest.approx(100 * 3 * gamma * pump_fit.SPAN_3NS ** 2,
                                                       rel=0.03)


@pytest.mark.parametrize("side", [1, -1])
def test_gain_deviation_sees_a_flat_step_on_either_side(tmp_path, side):
    def step(x):
        return GAIN * (x - 0.05 * side * np.clip(side * x - 0.45, 0, None))
    result = pump_fit.figures(write_run(tmp_path, step))
    assert result["gain_dev_3ns_pct"] == pytest.approx(5, abs=0.5)
    assert result["gain_dev_pct"] == pytest.approx(5, abs=0.5)


@pytest.mark.parametrize("offset, rb", [(-5e-6, 9e3), (5e-6, 9e3), (5e-6, 12e3)])
def test_fine_shift_from_net_current_and_rb(tmp_path, offset, rb):
    result = pump_fit.figures(write_run(tmp_path, parabola(0.0), offset=offset, rb=rb))
    assert result["fine_shift_mv"] == pytest.approx(5e-6 * rb * 1e3, rel=1e-6)
    assert math.copysign(1, result["fine_lock_a"]) == math.copysign(1, offset)


@pytest.mark.parametrize("low, high", [(0.96, 1.03), (1.03, 0.96)])
def test_swing_deviation_takes_the_worse_side(tmp_path, low, high):
    write_run(tmp_path, lambda x: GAIN * low * x, name="cp_phase_low.txt")
    write_run(tmp_path, lambda x: GAIN * high * x, name="cp_phase_high.txt")
    write_run(tmp_path, parabola(0.0), swing=1)
    result = pump_fit.figures(tmp_path)
    assert result["gain_swing_dev_pct"] == pytest.approx(4, rel=1e-3)


def test_swing_figure_only_when_run(tmp_path):
    write_run(tmp_path, lambda x: GAIN * 0.5 * x, name="cp_phase_low.txt")
    result = pump_fit.figures(write_run(tmp_path, parabola(0.0)))
    assert "gain_swing_dev_pct" not in result


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "model", "pump_fit.py")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_script_prints_each_figure_once(tmp_path):
    done = run_script(write_run(tmp_path, parabola(0.004)))
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines() if " = " in line]
    assert sorted(names) == sorted(["lock_phase_rad", "beta_abs_per_rad", "gain_dev_pct",
                                    "gain_dev_3ns_pct", "fine_shift_mv"])


@pytest.mark.parametrize("name", ["cp_phase.txt", "cp_lpf.txt"])
def test_missing_table_fails(tmp_path, name):
    write_run(tmp_path, parabola(0.0))
    (tmp_path / name).unlink()
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "missing table" in done.stderr


@pytest.mark.parametrize("damage", ["text", "columns", "nan", "header", "empty", "sweep",
                                    "short"])
def test_garbled_phase_table_fails(tmp_path, damage):
    write_run(tmp_path, parabola(0.0))
    path = tmp_path / "cp_phase.txt"
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[5] = " 0.5 abc 1e-6 1"
    elif damage == "columns":
        lines[5] = " 0.5 1e-6 1e-6"
    elif damage == "nan":
        lines[5] = " 0.5 nan 1e-6 1"
    elif damage == "header":
        lines[0] = " time v1 v2 v3"
    elif damage == "empty":
        lines = []
    elif damage == "sweep":
        lines[5] = lines[5].rsplit(" ", 1)[0] + " 0"
    else:
        lines = lines[:4] + lines[-3:]
    path.write_text("\n".join(lines) + "\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "pump_fit: error" in done.stderr


@pytest.mark.parametrize("text", ["", "rb_ohm nine\n", "rb_ohm 900\n", "rb_ohm 9e6\n"])
def test_garbled_lpf_table_fails(tmp_path, text):
    write_run(tmp_path, parabola(0.0))
    (tmp_path / "cp_lpf.txt").write_text(text)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "pump_fit: error" in done.stderr


def test_missing_swing_table_fails(tmp_path):
    write_run(tmp_path, parabola(0.0), name="cp_phase_low.txt")
    write_run(tmp_path, parabola(0.0), swing=1)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "missing table" in done.stderr


def test_one_sweep_alone_fails(tmp_path):
    write_run(tmp_path, parabola(0.0))
    path = tmp_path / "cp_phase.txt"
    phase, fine, coarse, sweep = pump_fit.read_phase_table(str(path))
    up = sweep > 0
    write_table(path, phase[up], fine[up], coarse[up], sweep[up])
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "up sweep and a down sweep" in done.stderr


def test_sweeps_at_other_phases_fail(tmp_path):
    write_run(tmp_path, parabola(0.0))
    path = tmp_path / "cp_phase.txt"
    phase, fine, coarse, sweep = pump_fit.read_phase_table(str(path))
    write_table(path, phase + (sweep < 0) * STEP / 2, fine, coarse, sweep)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "not at the same phases" in done.stderr


def test_no_lock_point_fails(tmp_path):
    write_run(tmp_path, parabola(0.0))
    path = tmp_path / "cp_phase.txt"
    phase, fine, coarse, sweep = pump_fit.read_phase_table(str(path))
    write_table(path, phase, fine, np.abs(coarse) + 1e-6, sweep)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no lock point" in done.stderr


def test_sweep_short_of_the_range_fails(tmp_path):
    write_run(tmp_path, parabola(0.0), points=9)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "does not cover" in done.stderr


# -----------------------------------------------------------------------------
# Fine pump alone
# -----------------------------------------------------------------------------

def write_alone(folder, current, centre=LOCK, lag=0.0, points=13, centre_text=None):
    grid = LOCK + STEP * (np.arange(points) - (points - 1) / 2) + 0.031
    phase = np.concatenate((grid, grid[::-1]))
    sweep = np.concatenate((np.ones(points), -np.ones(points)))
    seen = phase - sweep * lag - centre
    with open(folder / "cp_fine_phase.txt", "w") as handle:
        handle.write(" phase_rad       fine_a          sweep\n")
        for row in zip(phase, current(seen), sweep):
            handle.write(" " + " ".join(f"{value:.8e}" for value in row) + "\n")
    (folder / "cp_fine_centre.txt").write_text(centre_text or f"centre_rad {centre}\n")
    return folder


@pytest.mark.parametrize("beta", [0.008, -0.008, 0.05, -0.05])
def test_alone_beta_recovered_with_sign(tmp_path, beta):
    result = pump_fit.figures_alone(write_alone(tmp_path, parabola(beta), lag=0.2))
    assert result["beta_per_rad"] == pytest.approx(beta, rel=0.02)
    assert result["centre_rad"] == pytest.approx(LOCK)
    assert result["gain_a_per_rad"] == pytest.approx(GAIN, rel=0.001)
    assert result["sweep_lag_rad"] == pytest.approx(0.2, rel=0.01)


def test_alone_fit_is_about_the_given_centre(tmp_path):
    # the same parabola about a centre 0.3 rad higher has a lower slope there
    beta = 0.05
    shifted = pump_fit.figures_alone(write_alone(tmp_path, lambda x: parabola(beta)(x + 0.3),
                                                 centre=LOCK))
    assert shifted["gain_a_per_rad"] == pytest.approx(GAIN * (1 + beta * 0.3), rel=0.001)


def test_alone_gain_deviation_of_a_kink(tmp_path):
    kink = lambda x: GAIN * np.where(x < -0.5, x + 0.1 * (x + 0.5), x)
    result = pump_fit.figures_alone(write_alone(tmp_path, kink))
    assert result["gain_dev_pct"] == pytest.approx(10, abs=0.5)
    assert result["gain_dev_3ns_pct"] > 3


@pytest.mark.parametrize("text", ["", "centre 2.4\n", "centre_rad two\n", "centre_rad 7.0\n"])
def test_alone_garbled_centre_fails(tmp_path, text):
    write_alone(tmp_path, parabola(0.01), centre_text=text or " \n")
    with pytest.raises(pump_fit.FitError):
        pump_fit.figures_alone(tmp_path)


def test_alone_missing_table_fails(tmp_path):
    write_alone(tmp_path, parabola(0.01))
    os.remove(tmp_path / "cp_fine_phase.txt")
    with pytest.raises(pump_fit.FitError):
        pump_fit.figures_alone(tmp_path)


def test_alone_narrow_sweep_fails(tmp_path):
    with pytest.raises(pump_fit.FitError):
        pump_fit.figures_alone(write_alone(tmp_path, parabola(0.01), points=7))


def test_alone_command_prints_figures(tmp_path):
    write_alone(tmp_path, parabola(0.01))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "pump_fit.py"), "--alone",
                           str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert "beta_abs_per_rad = 0.01" in done.stdout
    assert "fine_shift_mv" not in done.stdout
