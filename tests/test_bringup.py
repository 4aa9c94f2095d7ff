# =============================================================================
# test_bringup.py   Bring-up code under Verilator against the plant
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import plant_params  # noqa: E402
import run_model  # noqa: E402
from run_corner import RunError  # noqa: E402

BINARY = ROOT / "build/sw/grifo_bringup_sim"
CASES = ROOT / "tests/cases"
PLANTS = {"nominal": CASES / "plant_nominal.txt", "slow_cold": CASES / "plant_slow_cold.txt",
          "fast_hot": CASES / "plant_fast_hot.txt"}

FIGURE = re.compile(r"^(\w+) = (\S+)$")
CHECK = re.compile(r"^check (\w+): result (\w+), expected (\w+), (pass|FAIL)(?:, (.*))?$")
BAND = re.compile(r"^band (\d+): (locked|missed|skipped)(?: at ([\d.]+) MHz)?")
MISS = re.compile(r"^miss: band (\d+) target ([\d.]+) MHz: (.+)$")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run(path, *options):
    assert BINARY.is_file(), f"{BINARY.relative_to(ROOT)} is missing; run make bringup"
    return subprocess.run([str(BINARY), *options, "--params", str(path)], capture_output=True, text=True)


def parse(text):
    result = SimpleNamespace(figures={}, checks={}, bands={}, misses=[])
    for line in text.splitlines():
        if match := FIGURE.match(line):
            result.figures[match[1]] = float(match[2])
        elif match := CHECK.match(line):
            result.checks[match[1]] = SimpleNamespace(result=match[2], expected=match[3], passed=match[4] == "pass",
                                                      detail=match[5] or "")
        elif match := BAND.match(line):
            result.bands[int(match[1])] = (match[2], float(match[3]) * 1e6 if match[3] else None)
        elif match := MISS.match(line):
            result.misses.append((int(match[1]), float(match[2]) * 1e6, match[3]))
    return result


@pytest.fixture(scope="module")
def runs():
    done = {}
    for name, path in PLANTS.items():
        completed = run(path)
        assert completed.returncode == 0, completed.stderr
        done[name] = parse(completed.stdout)
    return done


# Written apart from the harness: the band nearest each target at preset
# vcoarse, and for each band the grid target nearest its preset frequency
# among those it is nearest to and covers between vc_low and vc_high.
def band_plan(path):
    params = plant_params.read(path)
    tables = [(np.array(params[f"band{band}_vc"]), np.array(params[f"band{band}_f"])) for band in range(16)]
    presets = np.array([np.interp(params["vdd"] / 2, vc, f) for vc, f in tables])
    plan = {}
    for target in np.arange(500e6, 1000e6 + 1, 2.5e6):
        band = int(np.argmin(np.abs(presets - target)))
        vc, f = tables[band]
        ends = np.interp([params["vc_low"], params["vc_high"]], vc, f)
        if not ends.min() <= target <= ends.max():
            continue
        if band not in plan or abs(target - presets[band]) < abs(plan[band] - presets[band]):
            plan[band] = target
    return plan


# -----------------------------------------------------------------------------
# Relock in every band
# -----------------------------------------------------------------------------

def test_nominal_plan_uses_the_bands_that_span_500_to_1000_mhz():
    plan = band_plan(PLANTS["nominal"])
    assert sorted(plan) == list(range(4, 12))
    assert plan[4] == 1000e6
    assert plan[11] == 502.5e6


@pytest.mark.parametrize("name", PLANTS)
def test_every_band_in_use_relocks(runs, name):
    result = runs[name]
    plan = band_plan(PLANTS[name])
    assert result.figures["bands_tried"] == len(plan)
    assert result.figures["bringup_missed"] == 0
    assert result.misses == []
    for band in range(16):
        if band in plan:
            assert result.bands[band] == ("locked", pytest.approx(plan[band]))
        else:
            assert result.bands[band] == ("skipped", None)


@pytest.mark.parametrize("name", PLANTS)
def test_every_check_passes(runs, name):
    result = runs[name]
    assert result.figures["check_failures"] == 0
    assert result.figures["checks"] == len(result.checks) >= 25
    assert all(check.passed for check in result.checks.values())
    assert result.checks["cold_start"].result == "ok"
    assert result.checks["frequency_change"].result == "ok"
    assert 0 < result.figures["cpu_s"] < 20


# -----------------------------------------------------------------------------
# Return codes
# -----------------------------------------------------------------------------

EXPECTED = {
    "reference_lost":           "reference",
    "retune_without_reference": "reference",
    "start_without_reference":  "reference",
    "lock_lost":                "lost",
    "band_fail":                "band_fail",
    "band_fail_status":         "band_fail",
    "trim_fail":                "trim_fail",
    "trim_fail_status":         "trim_fail",
    "timeout":                  "timeout",
    "wrong_base":               "device",
    "target_high":              "range",
    "target_low":               "range",
    "start_target":             "range",
    "nint_low":                 "range",
    "nint_high":                "range",
    "ratio_above_20":           "range",
    "nfrac_wide":               "range",
    "trim_target_zero":         "range",
    "trim_target_wide":         "range",
    "mode_bits":                "range",
}


def test_failures_return_their_own_codes(runs):
    checks = runs["nominal"].checks
    for name, code in EXPECTED.items():
        assert checks[name].result == code, name
    assert len(set(EXPECTED.values())) == 7


def test_refused_values_write_nothing(runs):
    checks = runs["nominal"].checks
    for name in [name for name, code in EXPECTED.items() if code == "range"] + ["wrong_base",
                                                                                 "retune_without_reference"]:
        assert checks[name].detail == "0 writes", name


def test_loop_recovers_after_each_failure(runs):
    checks = runs["nominal"].checks
    for name in ("lock_after_timeout", "relock_after_lost", "start_after_reference", "relock_after_band_fail"):
        assert checks[name].result == "ok", name
        assert "LOCK" in checks[name].detail


# -----------------------------------------------------------------------------
# Misses and bad input
# -----------------------------------------------------------------------------

@pytest.fixture
def reversed_plant(tmp_path):
    """The nominal bands in the wrong order, band 0 the slowest, which the band search cannot follow."""
    params = plant_params.read(PLANTS["nominal"])
    flipped = dict(params)
    for band in range(16):
        for key in ("vc", "f", "kf"):
            flipped[f"band{band}_{key}"] = params[f"band{15 - band}_{key}"]
    path = tmp_path / "reversed.txt"
    plant_params.write(path, flipped)
    return path


def test_each_missed_band_is_listed(reversed_plant):
    completed = run(reversed_plant)
    assert completed.returncode == 0
    result = parse(completed.stdout)
    assert result.figures["bands_tried"] == 8
    assert result.figures["bringup_missed"] == 8
    assert [band for band, _, _ in result.misses] == list(range(4, 12))
    for band, target, reason in result.misses:
        assert result.bands[band] == ("missed", pytest.approx(target))
        assert reason


def test_garbled_params_fail_with_a_message(tmp_path):
    text = PLANTS["nominal"].read_text().replace("icp            = 140e-6", "icp            = 140u")
    assert "140u" in text
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    completed = run(path)
    assert completed.returncode != 0
    assert "garbled.txt" in completed.stderr
    assert "bringup_missed" not in completed.stdout


def test_missing_params_and_bad_options_fail(tmp_path):
    completed = run(tmp_path / "absent.txt")
    assert completed.returncode != 0 and "absent.txt" in completed.stderr
    completed = run(PLANTS["nominal"], "--bands")
    assert completed.returncode != 0 and "usage" in completed.stderr
    completed = subprocess.run([str(BINARY)], capture_output=True, text=True)
    assert completed.returncode != 0 and "--params" in completed.stderr


# -----------------------------------------------------------------------------
# Model bench step
# -----------------------------------------------------------------------------

@pytest.fixture
def corner(tmp_path):
    (tmp_path / "plant.txt").write_text(PLANTS["nominal"].read_text())
    return SimpleNamespace(folder=tmp_path)


def test_model_step_prints_the_figure(corner, capsys):
    run_model.bringup_figures(corner)
    lines = capsys.readouterr().out.splitlines()
    assert "bringup_missed = 0" in lines
    assert any(line.startswith("note: bring-up code relocked 8 of 8 bands") for line in lines)


def _fake(path, text, code=0):
    path.write_text(f"#!/bin/sh\ncat <<'EOF'\n{text}\nEOF\nexit {code}\n")
    path.chmod(0o755)
    return path


@pytest.mark.parametrize("text, code, message", [
    ("bands_tried = 8\nbringup_missed = 0\nchecks = 27\ncheck_failures = 0", 139, "exit code 139"),
    ("bands_tried = 8\nbringup_missed = none\nchecks = 27\ncheck_failures = 0", 0, "no readable"),
    ("bands_tried = 8\nchecks = 27\ncheck_failures = 0", 0, "no readable"),
    ("bands_tried = 8\nbringup_missed = 1\nchecks = 27\ncheck_failures = 0", 0, "listed 0 misses"),
])
def test_model_step_fails_on_a_bad_run(corner, monkeypatch, tmp_path, text, code, message):
    monkeypatch.setattr(run_model, "BRINGUP", _fake(tmp_path / "fake", text, code))
    with pytest.raises(RunError, match=message):
        run_model.bringup_figures(corner)


def test_model_step_fails_without_the_binary(corner, monkeypatch):
    monkeypatch.setattr(run_model, "BRINGUP", ROOT / "build/sw/absent")
    with pytest.raises(RunError, match="missing"):
        run_model.bringup_figures(corner)
