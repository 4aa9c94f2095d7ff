# =============================================================================
# test_cpu_report.py   CPU report of a sign-off run folder
# =============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "cpu_report.tcl"


def report(folder):
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not installed, so the CPU report cannot run")
    return subprocess.run([tclsh, str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)


def write_log(folder, bench, run, text, name="run.log"):
    path = folder / "spec" / bench / run / name
    path.parent.mkdir(parents=True)
    path.write_text(text)


# -----------------------------------------------------------------------------
# Sums
# -----------------------------------------------------------------------------

def test_sums_each_bench_and_takes_the_last_line(tmp_path):
    write_log(tmp_path, "cp", "tt", "note: cpu 60 s\nbeta = 1\n")
    write_log(tmp_path, "cp", "tt-seed1", "note: cpu 30 s\nnote: cpu 120 s\n")
    write_log(tmp_path, "vco", "ss", "fmin_mhz = 300\nnote: cpu 6 s\n")
    write_log(tmp_path, "loop", "ff", "note: cpu 600 s\nlock_ppm = 1\n", name="command.log")
    done = report(tmp_path)
    assert done.returncode == 0, done.stderr
    rows = {line.split()[0]: line.split()[1:] for line in done.stdout.splitlines()}
    assert rows["cp"] == ["2", "3.0"]
    assert rows["vco"] == ["1", "0.1"]
    assert rows["loop"] == ["1", "10.0"]
    assert rows["benches"] == ["13.1"]


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_a_log_without_its_cpu_line_fails(tmp_path):
    write_log(tmp_path, "cp", "tt", "note: cpu 60 s\n")
    write_log(tmp_path, "div", "tt", "errors = 0\nnote: cpu twelve s\n")
    done = report(tmp_path)
    assert done.returncode == 1
    assert "no CPU line in div/tt/run.log" in done.stdout


def test_a_command_log_without_its_cpu_line_fails(tmp_path):
    write_log(tmp_path, "frac", "tt", "lock_ppm = 143\n", name="command.log")
    done = report(tmp_path)
    assert done.returncode == 1
    assert "no CPU line in frac/tt/command.log" in done.stdout


def test_a_missing_folder_fails(tmp_path):
    assert report(tmp_path / "absent").returncode == 1
    assert report(tmp_path).returncode == 1
