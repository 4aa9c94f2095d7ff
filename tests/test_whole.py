# =============================================================================
# test_whole.py   Whole transistor loop mode of the loop script
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import run_corner  # noqa: E402
from run_corner import MeasurementError, RunError  # noqa: E402

SCRIPT = Path(run_corner.__file__)


# -----------------------------------------------------------------------------
# Stop time
# -----------------------------------------------------------------------------

def test_full_stop_keeps_the_settling_run_and_its_step():
    mode = run_corner.whole_mode(7e-6)
    assert mode == run_corner.MODES["whole"]
    assert mode == dict(run_corner.MODES["loop"], stop=7e-6)
    assert mode["step"] == pytest.approx(3e-6 + 0.25 / run_corner.F_REF)
    assert (mode["nint"], mode["nfrac"], mode["frac"], mode["target"]) == (20, 0, False, 1000e6)


def test_short_stop_drops_the_step_and_leaves_the_loop_mode_alone():
    mode = run_corner.whole_mode(300e-9)
    assert mode["stop"] == pytest.approx(300e-9)
    assert mode["step"] is None
    assert run_corner.MODES["whole"]["stop"] == pytest.approx(7e-6)
    assert run_corner.MODES["loop"]["stop"] == pytest.approx(5e-6)
    assert run_corner.MODES["loop"]["step"] is not None


def test_stop_just_after_the_step_keeps_it():
    step = run_corner.MODES["loop"]["step"]
    assert run_corner.whole_mode(step + 1e-9)["step"] == step
    assert run_corner.whole_mode(step)["step"] is None


def test_stop_too_short_for_the_lock_span_is_refused():
    with pytest.raises(RunError, match="300 ns"):
        run_corner.whole_mode(200e-9)


# -----------------------------------------------------------------------------
# Supply power
# -----------------------------------------------------------------------------

def _supply(current):
    time = np.linspace(0, 200e-9, 2001)
    return {"time": time, "i(vana)": current(time)}


def test_power_of_a_steady_draw():
    # a source delivering current shows it as negative current through itself
    vectors = _supply(lambda time: np.full_like(time, -2e-3))
    assert run_corner.supply_mw(vectors, 20e-9, 120e-9, 1.8) == pytest.approx(3.6, rel=1e-6)


def test_power_keeps_its_sign_and_its_window():
    vectors = _supply(lambda time: np.where(time < 100e-9, -1e-3, -3e-3))
    assert run_corner.supply_mw(vectors, 0, 100e-9, 1.8) == pytest.approx(1.8, rel=1e-2)
    assert run_corner.supply_mw(vectors, 100e-9, 200e-9, 1.8) == pytest.approx(5.4, rel=1e-2)
    charging = _supply(lambda time: np.full_like(time, 1e-3))
    assert run_corner.supply_mw(charging, 0, 100e-9, 1.8) == pytest.approx(-1.8, rel=1e-6)


def test_power_without_points_in_the_window_fails():
    vectors = _supply(lambda time: np.full_like(time, -1e-3))
    with pytest.raises(MeasurementError, match="no time points"):
        run_corner.supply_mw(vectors, 300e-9, 400e-9, 1.8)
    with pytest.raises(MeasurementError, match="no vector"):
        run_corner.supply_mw({"time": vectors["time"]}, 0, 100e-9, 1.8)


# -----------------------------------------------------------------------------
# Lock span
# -----------------------------------------------------------------------------

def test_lock_span_ends_where_every_train_has_edges():
    ref = np.arange(30) * 20e-9
    div = ref[:25] + 1e-9
    ring = np.arange(600) * 1e-9
    begin, end = run_corner.lock_span((ring, ref, div), 10)
    assert end == pytest.approx(ref[24])
    assert begin == pytest.approx(ref[14])
    begin, end = run_corner.lock_span((ring[:300], ref, div), 10)
    assert end == pytest.approx(ref[14])


def test_lock_span_with_too_few_cycles_fails():
    ref = np.arange(8) * 20e-9
    with pytest.raises(MeasurementError, match="lock span"):
        run_corner.lock_span((np.arange(200) * 1e-9, ref, ref + 1e-9), 10)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def _run(*words):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, str(SCRIPT), *words], capture_output=True, text=True, env=environment)


def test_stop_time_is_refused_outside_the_whole_mode():
    done = _run("loop", "--stop-ns", "300")
    assert done.returncode == 2 and "whole mode only" in done.stderr


def test_whole_mode_outside_signoff_fails():
    done = _run("whole", "--stop-ns", "300")
    assert done.returncode == 1 and "SIGNOFF_HEADER" in done.stderr
    assert " = " not in done.stdout


def test_too_short_a_run_fails_before_simulating():
    done = _run("whole", "--stop-ns", "100")
    assert done.returncode == 1 and "300 ns at least" in done.stderr
