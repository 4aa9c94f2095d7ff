# =============================================================================
# test_cpu_report.py   CPU and count report of a sign-off run folder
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


def rows(stdout):
    table = {}
    for line in stdout.splitlines()[1:]:
        if line[:1].strip():
            words = line.split()
            table[words[0]] = words[1:]
    return table


# -----------------------------------------------------------------------------
# Sums and counts
# -----------------------------------------------------------------------------

def test_sums_each_bench_and_takes_the_last_line(tmp_path):
    write_log(tmp_path, "cp", "tt", "note: count 40 transients\nnote: cpu 60 s\nbeta = 1\n")
    write_log(tmp_path, "cp", "tt-seed1", "note: cpu 30 s\nnote: count 40 transients\nnote: cpu 120 s\n")
    write_log(tmp_path, "vco", "ss", "fmin_mhz = 300\nnote: count 85 transients\nnote: cpu 6 s\n")
    write_log(tmp_path, "loop", "ff", "note: cpu 600 s\nnote: count 1 transient of 700 ns\nlock_ppm = 1\n",
              name="command.log")
    done = report(tmp_path)
    assert done.returncode == 0, done.stderr
    table = rows(done.stdout)
    assert table["cp"] == ["2", "3.0", "40", "transients"]
    assert table["vco"] == ["1", "0.1", "85", "transients"]
    assert table["loop"] == ["1", "10.0", "1", "transient", "of", "700", "ns"]
    assert table["benches"] == ["13.1"]
    assert "differs" not in done.stdout


def test_shows_the_first_count_and_each_run_that_differs(tmp_path):
    write_log(tmp_path, "pfd", "ff", "note: count 30 transients, 26 flag runs\nnote: cpu 30 s\n")
    write_log(tmp_path, "pfd", "ss", "note: count 32 transients, 28 flag runs\nnote: cpu 30 s\n")
    write_log(tmp_path, "pfd", "tt", "note: count 30 transients, 26 flag runs\nnote: cpu 30 s\n")
    done = report(tmp_path)
    assert done.returncode == 0, done.stderr
    assert rows(done.stdout)["pfd"] == ["3", "1.5", "30", "transients,", "26", "flag", "runs"]
    assert "differs in pfd/ss/run.log: 32 transients, 28 flag runs" in done.stdout
    assert "differs in pfd/tt" not in done.stdout


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_a_log_without_its_cpu_line_fails(tmp_path):
    write_log(tmp_path, "cp", "tt", "note: count 40 transients\nnote: cpu 60 s\n")
    write_log(tmp_path, "div", "tt", "errors = 0\nnote: count 2 transients\nnote: cpu twelve s\n")
    done = report(tmp_path)
    assert done.returncode == 1
    assert "no CPU line in div/tt/run.log" in done.stdout


def test_a_log_without_its_count_line_fails(tmp_path):
    write_log(tmp_path, "cp", "tt", "note: count 40 transients\nnote: cpu 60 s\n")
    write_log(tmp_path, "div", "tt", "errors = 0\nnote: cpu 12 s\n")
    write_log(tmp_path, "vco", "tt", "note: count\nnote: cpu 12 s\n")
    done = report(tmp_path)
    assert done.returncode == 1
    assert "no count line in div/tt/run.log" in done.stdout
    assert "no count line in vco/tt/run.log" in done.stdout
    assert "no CPU line in div" not in done.stdout


def test_a_command_log_without_its_lines_fails(tmp_path):
    write_log(tmp_path, "frac", "tt", "lock_ppm = 143\n", name="command.log")
    done = report(tmp_path)
    assert done.returncode == 1
    assert "no CPU line in frac/tt/command.log" in done.stdout
    assert "no count line in frac/tt/command.log" in done.stdout


def test_a_missing_folder_fails(tmp_path):
    assert report(tmp_path / "absent").returncode == 1
    assert report(tmp_path).returncode == 1
