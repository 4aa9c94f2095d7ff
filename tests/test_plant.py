# =============================================================================
# test_plant.py   Known-answer tests of the C plant and its parameter file
# =============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import plant_params  # noqa: E402

CASES = ROOT / "tests/cases"
NOMINAL = CASES / "plant_nominal.txt"
CORNERS = {"nominal": NOMINAL, "slow_cold": CASES / "plant_slow_cold.txt",
           "fast_hot": CASES / "plant_fast_hot.txt"}
STEP = 20e-12


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def check(tmp_path_factory):
    binary = tmp_path_factory.mktemp("plant") / "plant_check"
    subprocess.run(["gcc", "-O2", "-std=c99", "-Wall", "-Werror", f"-I{ROOT / 'model'}",
                    str(ROOT / "model/plant.c"), str(ROOT / "tests/plant_check.c"), "-lm",
                    "-o", str(binary)], check=True)

    def run(path, *arguments):
        result = subprocess.run([str(binary), str(path), *map(str, arguments)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(result.stderr.strip())
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return figures

    run.binary = binary
    return run


@pytest.fixture(scope="module")
def nominal():
    return plant_params.read(NOMINAL)


@pytest.fixture
def flat(tmp_path, nominal):
    """The nominal file with every band at 1 GHz and no fine gain, so the pumps can't move the ring."""
    params = dict(nominal)
    for band in range(16):
        params[f"band{band}_f"] = [1e9] * params["band_points"]
        params[f"band{band}_kf"] = 0.0
    path = tmp_path / "flat.txt"
    plant_params.write(path, params)
    return path, params


def interpolate(coarse, frequency, level):
    for index in range(len(coarse) - 1):
        if coarse[index] <= level <= coarse[index + 1]:
            share = (level - coarse[index]) / (coarse[index + 1] - coarse[index])
            return frequency[index] + share * (frequency[index + 1] - frequency[index])
    raise AssertionError("level outside the table")


# -----------------------------------------------------------------------------
# Ring, divider and reference
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("band, coarse, ratio", [(4, 0.9, 20), (4, 0.7, 20), (12, 1.6, 13)])
def test_free_ring_follows_the_table_and_divider_divides(check, nominal, band, coarse, ratio):
    figures = check(NOMINAL, "free", band, coarse, ratio, STEP)
    expected = interpolate(nominal[f"band{band}_vc"], nominal[f"band{band}_f"], coarse)
    assert figures["frequency"] == pytest.approx(expected, rel=1e-9)
    assert figures["div_hz"] == pytest.approx(expected / ratio, rel=1e-6)
    assert figures["ref_hz"] == pytest.approx(nominal["f_ref"], rel=1e-6)
    assert figures["vcoarse"] == coarse


def test_divider_takes_a_new_modulus_at_its_next_output_edge(check, flat):
    path, _ = flat
    figures = check(path, "modulus", STEP, 20, 12)
    assert [figures[f"cycles_{index}"] for index in range(1, 8)] == pytest.approx([20, 20] + [12] * 5, abs=1e-6)


def test_coarse_node_leak_preset_flags_drift_and_ring_enable(check, nominal):
    figures = check(NOMINAL, "coarse", STEP)
    assert figures["leak_dv"] == pytest.approx(100e-9 * 1e-6 / nominal["ccoarse"], rel=1e-6)
    assert figures["leak_back_dv"] == pytest.approx(0, abs=1e-9)
    assert figures["preset_vcoarse"] == nominal["vdd"] / 2
    assert (figures["low_vc_low"], figures["low_vc_high"]) == (1, 0)
    assert (figures["mid_vc_low"], figures["mid_vc_high"]) == (0, 0)
    assert (figures["high_vc_low"], figures["high_vc_high"]) == (0, 1)
    assert figures["scaled"] == pytest.approx(1.01, rel=1e-12)
    assert figures["stopped_frequency"] == 0
    assert figures["stopped_div_edges"] == 0


# -----------------------------------------------------------------------------
# Forced fine legs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("direction, code", [("up", 4), ("dn", 4), ("up", 2), ("dn", 8)])
def test_forced_legs_move_vpump_by_current_times_rb(check, nominal, direction, code):
    figures = check(NOMINAL, "cal", direction, code, STEP)
    current = (nominal["icp"] if direction == "up" else -nominal["offset"]) * code / 16
    expected = nominal["vpump_dc"] + current * nominal["rb"]
    for node in ("vpump", "v3", "vfine"):
        assert figures[node] == pytest.approx(expected, abs=1e-6)
    assert figures["vcoarse"] == nominal["vdd"] / 2


@pytest.mark.parametrize("direction, rail", [("up", "vdd"), ("dn", None)])
def test_forced_legs_stop_at_the_rails(check, nominal, direction, rail):
    figures = check(NOMINAL, "cal", direction, 31, STEP)
    level = nominal[rail] if rail else 0.0
    assert figures["vpump"] == pytest.approx(level, abs=5e-3)


@pytest.mark.parametrize("step", [20e-12, 7.3e-12, 0.5e-9])
def test_ladder_transient_matches_its_exact_solution(check, nominal, step):
    p = nominal
    state = np.array([[-(1 / p["rb"] + 1 / p["r3"]) / p["c2"], 1 / (p["r3"] * p["c2"]), 0],
                      [1 / (p["r3"] * p["c3"]), -(1 / p["r3"] + 1 / p["r6"]) / p["c3"], 1 / (p["r6"] * p["c3"])],
                      [0, 1 / (p["r6"] * p["c4"]), -1 / (p["r6"] * p["c4"])]])
    current = p["icp"] * 4 / 16
    figures = check(NOMINAL, "cal", "up", 4, step, 5e-9)
    # x(t) = A^-1 (e^At - I) b I from rest
    exact = np.linalg.solve(state, (expm(state * figures["time"]) - np.eye(3)) @ np.array([current / p["c2"], 0, 0]))
    for node, value in zip(("vpump", "v3", "vfine"), exact):
        assert figures[node] == pytest.approx(p["vpump_dc"] + value, abs=1e-9)
    assert exact[2] > 0.01


# -----------------------------------------------------------------------------
# Reference phase step on an open loop
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("step", [1e-9, -1e-9, 2.5e-9])
@pytest.mark.parametrize("window", [0, 1])
def test_reference_step_gives_its_pulse_width_and_charge(check, flat, step, window):
    path, params = flat
    figures = check(path, "step", step, window, STEP)
    delay, reset = params["divider_delay"], params["pfd_reset"]
    opening = params["window"] if window else 0.0

    for name, lead in (("before", delay), ("after", delay + step)):
        up = max(lead, 0.0) + reset
        dn = max(-lead, 0.0) + reset
        fine = params["icp"] * up - params["offset"] * (dn + opening)
        coarse = params["icoarse"] * (up - dn - opening)
        assert figures[f"{name}_up"] == pytest.approx(up, abs=1e-15)
        assert figures[f"{name}_dn"] == pytest.approx(dn, abs=1e-15)
        assert figures[f"{name}_window"] == pytest.approx(opening, abs=1e-15)
        assert figures[f"{name}_fine"] == pytest.approx(fine, rel=1e-9, abs=1e-24)
        assert figures[f"{name}_coarse"] == pytest.approx(coarse, rel=1e-9, abs=1e-24)
    assert figures["after_dvcoarse"] == pytest.approx(figures["after_coarse"] / params["ccoarse"], rel=1e-9)


def test_charge_does_not_depend_on_the_step(check, flat):
    path, _ = flat
    runs = [check(path, "step", 1e-9, 1, step) for step in (20e-12, 7.3e-12, 0.25e-9)]
    for figures in runs[1:]:
        for name in ("after_up", "after_dn", "after_window", "after_fine", "after_coarse"):
            assert figures[name] == pytest.approx(runs[0][name], rel=1e-9)


# -----------------------------------------------------------------------------
# Late and early flags
# -----------------------------------------------------------------------------

def test_flags_at_the_window_off_thresholds(check, flat):
    path, params = flat
    delay, late, early = params["divider_delay"], params["late_off"], params["early_off"]
    errors = [late + 0.2e-9, late - 0.2e-9, -early - 0.2e-9, -early + 0.2e-9, 0.0]
    figures = check(path, "flags", 0, STEP, *[error - delay for error in errors])
    for index, error in enumerate(errors):
        assert figures[f"late_{index}"] == (error > late)
        assert figures[f"early_{index}"] == (error < -early)
        assert figures[f"error_{index}"] == pytest.approx(error, abs=1e-15)


def test_flags_at_the_window_on_thresholds(check, flat):
    path, params = flat
    delay, late, early = params["divider_delay"], params["late_on"], params["early_on"]
    lock_point = params["window"]
    errors = [late + 0.2e-9, late - 0.2e-9, -early - 0.2e-9, -early + 0.2e-9]
    # One run for each error, because the detector keeps the pairing of its
    # edges when a step on an open loop carries it past a whole cycle.
    for error in errors:
        figures = check(path, "flags", 1, STEP, error + lock_point - delay)
        assert figures["late_0"] == (error > late)
        assert figures["early_0"] == (error < -early)
        assert figures["error_0"] == pytest.approx(error, abs=1e-15)


@pytest.mark.parametrize("flag", ["late", "early"])
def test_flags_hold_while_the_reference_is_stopped(check, flat, flag):
    path, params = flat
    error = params["late_off"] + 1e-9 if flag == "late" else -params["early_off"] - 1e-9
    figures = check(path, "flags", 0, STEP, error - params["divider_delay"], "stop")
    assert figures[f"{flag}_0"] == 1
    assert figures[f"{flag}_1"] == 1


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("band", [5, 4])
def test_nominal_loop_locks_within_20_us(check, band):
    figures = check(NOMINAL, "lock", band, 16, 20, 0, STEP, 20e-6)
    assert figures["lock_us"] < 20
    assert abs(figures["div_ppm"]) < 100
    assert abs(figures["ring_ppm"]) < 100
    assert figures["flagged_cycles"] == 0


@pytest.mark.parametrize("window", [0, 1])
def test_window_moves_the_lock_point_to_its_length(check, nominal, window):
    figures = check(NOMINAL, "lock", 4, 16, 20, window, STEP, 20e-6)
    assert figures["delay_ns"] == pytest.approx(window * nominal["window"] * 1e9, abs=0.05)
    assert abs(figures["mean_phase_error_ps"]) < 50


@pytest.mark.parametrize("corner, band", [("slow_cold", 2), ("fast_hot", 4)])
def test_crossing_files_lock(check, corner, band):
    figures = check(CORNERS[corner], "lock", band, 16, 20, 0, STEP, 20e-6)
    assert figures["lock_us"] < 20
    assert abs(figures["div_ppm"]) < 100


def test_stopped_reference_stops_ref_clk_and_the_loop_falls(check):
    figures = check(NOMINAL, "stop", STEP)
    assert figures["stopped_ref_edges"] == 0
    assert figures["stopped_div_edges"] > 50
    assert figures["stopped_dn"] == 1
    assert figures["stopped_frequency_change"] < -0.01
    assert figures["stopped_late"] == figures["late_locked"]
    assert figures["stopped_early"] == figures["early_locked"]
    assert figures["disabled_ref_edges"] == 0
    assert figures["restarted_ref_edges"] == pytest.approx(50, abs=1)


def test_sixty_microseconds_cost_well_under_a_second(check):
    figures = check(NOMINAL, "lock", 4, 16, 20, 1, STEP, 60e-6)
    assert figures["cpu_s"] < 0.5


# -----------------------------------------------------------------------------
# Parameter file errors, in C and in Python alike
# -----------------------------------------------------------------------------

def _edited(tmp_path, change):
    lines = NOMINAL.read_text().splitlines()
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def _replace(key, text):
    return lambda lines: [text if line.split("=")[0].strip() == key else line for line in lines]


def _line_of(key):
    for number, line in enumerate(NOMINAL.read_text().splitlines(), start=1):
        if line.split("=")[0].strip() == key:
            return number
    raise AssertionError(key)


BROKEN = {
    "missing key": (lambda lines: [line for line in lines if not line.startswith("icoarse")],
                    "file ends without key 'icoarse'", None),
    "repeated key": (lambda lines: lines + ["rb             = 9e3"], "key 'rb' repeated", "last"),
    "unknown key": (_replace("icp", "icq            = 140e-6"), "unknown key 'icq'", "icp"),
    "garbled value": (_replace("c3", "c3             = 1p"), "value '1p' of key 'c3' is not a number", "c3"),
    "two values": (_replace("c3", "c3             = 1e-12 2e-12"), "key 'c3' takes one value", "c3"),
    "short table": (_replace("band7_f", "band7_f        = 1e9 2e9 3e9 4e9"),
                    "band7_f has 4 values, band_points is 5", "band7_f"),
    "no equals": (_replace("r6", "r6 1e3"), "expected 'key = value'", "r6"),
    "bad band key": (_replace("band3_kf", "band03_kf      = 1e8"), "unknown key 'band03_kf'", "band3_kf"),
    "descending table": (_replace("band2_vc", "band2_vc       = 0 0.9 0.45 1.35 1.8"),
                         "band2_vc is not ascending", "band2_vc"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_file_fails_alike_in_c_and_python(check, tmp_path, case):
    change, message, key = BROKEN[case]
    path = _edited(tmp_path, change)
    lines = path.read_text().splitlines()
    number = len(lines) if key in (None, "last") else _line_of(key)
    expected = f"{path}:{number}: "

    with pytest.raises(RuntimeError) as failed:
        check(path, "read")
    assert str(failed.value).startswith(expected)
    assert message in str(failed.value)

    with pytest.raises(ValueError) as raised:
        plant_params.read(path)
    assert str(raised.value) == str(failed.value)


def test_missing_file_fails_naming_it(check, tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(RuntimeError, match="absent.txt: cannot open"):
        check(path, "read")
    with pytest.raises(ValueError, match="absent.txt: cannot open"):
        plant_params.read(path)


def test_c_reads_every_value_of_the_file(check, nominal):
    figures = check(NOMINAL, "read")
    assert figures["band_points"] == nominal["band_points"]
    assert figures["band15_f_last"] == nominal["band15_f"][-1]


# -----------------------------------------------------------------------------
# Python writer
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_write_then_read_gives_the_same_values(tmp_path, corner):
    params = plant_params.read(CORNERS[corner])
    path = tmp_path / "written.txt"
    plant_params.write(path, params)
    again = plant_params.read(path)
    assert again == params
    assert len(again) == len(plant_params.KEYS) == 73


def test_write_keeps_values_to_the_last_bit(tmp_path, nominal, check):
    params = dict(nominal, icp=1 / 7 * 1e-3, band4_f=[1 / 3 * 1e9 + index for index in range(5)])
    path = tmp_path / "exact.txt"
    plant_params.write(path, params)
    again = plant_params.read(path)
    assert again["icp"] == params["icp"]
    assert again["band4_f"] == params["band4_f"]
    assert check(path, "cal", "up", 4, STEP)["vpump"] == pytest.approx(
        params["vpump_dc"] + params["icp"] / 4 * params["rb"], abs=1e-6)


def test_write_leaves_out_the_model_keys(tmp_path, nominal):
    params = dict(nominal, corner="tt", beta=0.005, pfd_delay=1e-9, band3_kc=2e8,
                  ring_noise={1e6: -95.0})
    path = tmp_path / "model.txt"
    plant_params.write(path, params)
    assert plant_params.read(path) == nominal
    assert path.read_text().splitlines()[0] == "# GRIFO plant parameters at tt"


def test_write_refuses_a_missing_or_unknown_key(tmp_path, nominal):
    path = tmp_path / "refused.txt"
    params = dict(nominal)
    del params["window"]
    with pytest.raises(ValueError, match="refused.txt: key 'window' is missing"):
        plant_params.write(path, params)
    with pytest.raises(ValueError, match="refused.txt: unknown key 'windows'"):
        plant_params.write(path, dict(nominal, windows=7e-9))
    assert not path.exists()


def test_write_refuses_unequal_tables_and_leaves_no_file(tmp_path, nominal):
    path = tmp_path / "unequal.txt"
    with pytest.raises(ValueError, match=r"unequal.txt:\d+: band5_vc has 4 values"):
        plant_params.write(path, dict(nominal, band5_vc=[0.0, 0.5, 1.0, 1.5]))
    with pytest.raises(ValueError, match="unequal.txt: key 'c2'"):
        plant_params.write(path, dict(nominal, c2=float("nan")))
    assert not path.exists()


def test_crlf_lines_and_a_missing_last_newline_read_alike(check, tmp_path, nominal):
    path = tmp_path / "crlf.txt"
    path.write_bytes(NOMINAL.read_text().rstrip("\n").replace("\n", "\r\n").encode())
    assert plant_params.read(path) == nominal
    assert check(path, "read")["band15_f_last"] == nominal["band15_f"][-1]
