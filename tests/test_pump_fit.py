# =============================================================================
# test_pump_fit.py   fine pump fit on synthetic tables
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
LOCK = 2.2                      # rad
STEP = 0.1                      # rad


# -----------------------------------------------------------------------------
# Synthetic tables
# -----------------------------------------------------------------------------

def write_table(path, phase, fine, coarse):
    with open(path, "w") as handle:
        handle.write(" phase_rad       fine_a          coarse_a\n")
        for row in zip(phase, fine, coarse):
            handle.write(" " + " ".join(f"{value:.8e}" for value in row) + "\n")


def write_run(folder, current, offset=0.0):
    phase = LOCK + STEP * np.arange(-17, 18) + 0.013
    x = phase - LOCK
    coarse = 3e-6 * x
    write_table(folder / "cp_phase.txt", phase, current(x) + offset, coarse)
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
    assert result["lock_rad"] == pytest.approx(LOCK, abs=1e-6)
    assert result["gain_a_per_rad"] == pytest.approx(GAIN, rel=0.01)


def test_linear_pump_has_no_curvature(tmp_path):
    result = pump_fit.figures(write_run(tmp_path, parabola(0.0)))
    assert result["beta_abs_per_rad"] < 1e-6
    assert result["gain_dev_pct"] < 1e-3
    assert result["fine_shift_mv"] < 1e-6


def test_gain_deviation_of_cubic(tmp_path):
    gamma = 0.01
    result = pump_fit.figures(write_run(tmp_path, lambda x: GAIN * (x + gamma * x ** 3)))
    assert result["gain_dev_pct"] == pytest.approx(100 * 3 * gamma * 1.3 ** 2, rel=0.05)
    assert result["gain_dev_3ns_pct"] == pytest.approx(100 * 3 * gamma * pump_fit.SPAN_3NS ** 2, rel=0.08)


def test_fine_shift_from_net_current(tmp_path):
    result = pump_fit.figures(write_run(tmp_path, parabola(0.0), offset=-5e-6))
    assert result["fine_shift_mv"] == pytest.approx(5e-6 * 9e3 * 1e3, rel=1e-6)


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
    assert sorted(names) == sorted(["beta_abs_per_rad", "gain_dev_pct", "gain_dev_3ns_pct",
                                    "fine_shift_mv"])


def test_missing_table_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "missing table" in done.stderr


@pytest.mark.parametrize("damage", ["text", "columns", "nan", "header", "empty", "short"])
def test_garbled_table_fails(tmp_path, damage):
    write_run(tmp_path, parabola(0.0))
    path = tmp_path / "cp_phase.txt"
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[5] = " 0.5 abc 1e-6"
    elif damage == "columns":
        lines[5] = " 0.5 1e-6"
    elif damage == "nan":
        lines[5] = " 0.5 nan 1e-6"
    elif damage == "header":
        lines[0] = " time v1 v2"
    elif damage == "empty":
        lines = []
    else:
        lines = lines[:3]
    path.write_text("\n".join(lines) + "\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "pump_fit: error" in done.stderr


def test_no_lock_point_fails(tmp_path):
    write_run(tmp_path, parabola(0.0))
    path = tmp_path / "cp_phase.txt"
    phase, fine, coarse = pump_fit.read_table(str(path))
    write_table(path, phase, fine, np.abs(coarse) + 1e-6)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "no lock point" in done.stderr


def test_short_sweep_fails(tmp_path):
    write_run(tmp_path, parabola(0.0))
    path = tmp_path / "cp_phase.txt"
    phase, fine, coarse = pump_fit.read_table(str(path))
    keep = phase < LOCK + 0.8
    write_table(path, phase[keep], fine[keep], coarse[keep])
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "does not cover" in done.stderr
