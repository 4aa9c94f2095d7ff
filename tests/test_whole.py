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


# -----------------------------------------------------------------------------
# Record segments
# -----------------------------------------------------------------------------

def test_full_run_pauses_every_500_ns():
    plan = run_corner.whole_segments(7e-6)
    assert run_corner.WHOLE_SEGMENT == pytest.approx(500e-9)
    assert plan == pytest.approx([index * 500e-9 for index in range(1, 14)])


def test_trial_plan_and_uneven_stops():
    assert run_corner.whole_segments(300e-9, 100e-9) == pytest.approx([100e-9, 200e-9])
    assert run_corner.whole_segments(7001e-9) == pytest.approx([index * 500e-9 for index in range(1, 15)])
    assert run_corner.whole_segments(6999e-9) == pytest.approx([index * 500e-9 for index in range(1, 14)])
    assert run_corner.whole_segments(300e-9) == []


@pytest.mark.parametrize("stop, segment, words", [
    (float("nan"), 500e-9, "not a finite number"),
    (7e-6, float("inf"), "not a finite number"),
    ("7000", 500e-9, "not a finite number"),
    (7e-6, None, "not a finite number"),
    (7e-6, True, "not a finite number"),
    (7e-6, 10e-9, "50 ns at least"),
    (7e-6, -500e-9, "50 ns at least"),
    (0.0, 500e-9, "must be positive"),
])
def test_garbled_plan_is_refused(stop, segment, words):
    with pytest.raises(RunError, match=words):
        run_corner.whole_segments(stop, segment)


def _write(time, state="run resumes"):
    return ["write whole_part.raw", "shell mv -f whole_part.raw whole.raw",
            f"shell '{sys.executable} {run_corner.CPU_MARK} {time} >> whole_cpu.txt'",
            f"shell 'echo whole record written at {time} s of loop time, {state}'"]


def test_every_pause_writes_the_record_and_resumes():
    lines = run_corner.record_control([1e-7, 2e-7], 3e-7)
    assert lines == (_write("1e-07") + ["resume"] + _write("2e-07") + ["resume"]
                     + _write("3e-07", "run finished"))
    assert run_corner.record_control([], 3e-7) == _write("3e-07", "run finished")


def test_log_mark_says_whether_the_run_goes_on():
    assert run_corner.record_mark(5e-7, 7e-6) == "whole record written at 5e-07 s of loop time, run resumes"
    assert run_corner.record_mark(7e-6, 7e-6) == "whole record written at 7e-06 s of loop time, run finished"


def test_pauses_go_ahead_of_the_transient():
    deck = "* deck\nr1 a 0 1k\n.control\nset xtrtol=7\ntran 10p 300n 0 20p\nwrite x.raw\n.endc\n.end\n"
    lines = run_corner.with_pauses(deck, [1e-7, 2.5e-7]).split("\n")
    at = lines.index("tran 10p 300n 0 20p")
    assert lines[at - 3:at] == ["set xtrtol=7", "stop when time = 1e-07", "stop when time = 2.5e-07"]
    assert run_corner.with_pauses(deck, []) == deck


def test_a_deck_without_one_transient_is_refused():
    with pytest.raises(RunError, match="0 tran lines"):
        run_corner.with_pauses("* deck\n.control\nop\n.endc\n", [1e-7])
    with pytest.raises(RunError, match="2 tran lines"):
        run_corner.with_pauses("* deck\n.control\ntran 1n 1u\ntran 1n 2u\n.endc\n", [1e-7])


RC_DECK = """* record test
v1 a 0 sin(0 1 10meg)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 300n 0 1n
{control}
.endc
.end
"""


def _ngspice(folder, control, plan):
    deck = run_corner.with_pauses(RC_DECK.format(control="\n".join(control)), plan)
    (folder / "rc.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


def test_ngspice_writes_the_record_at_every_pause(tmp_path):
    plan = run_corner.whole_segments(300e-9, 100e-9)
    text = _ngspice(tmp_path, run_corner.record_control(plan, 300e-9), plan)
    assert text.count("condition met") == 2
    assert "error" not in text.lower()
    marks = [line for line in text.splitlines() if line.startswith(run_corner.WHOLE_MARK)]
    assert marks == [run_corner.record_mark(time, 300e-9) for time in (1e-7, 2e-7, 3e-7)]
    marks = [line.split() for line in (tmp_path / "whole_cpu.txt").read_text().splitlines()]
    assert [mark[0] for mark in marks] == ["1e-07", "2e-07", "3e-07"]
    cpu = [float(mark[1]) for mark in marks]
    assert cpu == sorted(cpu) and cpu[0] >= 0
    assert run_corner.record_cpu(tmp_path / "whole_cpu.txt") == (pytest.approx(300e-9), cpu[-1])
    vectors = run_corner.edges.read(tmp_path / "whole.raw")
    assert vectors["time"][-1] == pytest.approx(300e-9)
    assert not (tmp_path / "whole_part.raw").exists()


def test_a_run_stopped_after_its_first_pause_keeps_that_segment(tmp_path):
    # quitting after the first write stands in for a run killed in its second segment
    plan = run_corner.whole_segments(300e-9, 100e-9)
    control = run_corner.record_control(plan, 300e-9)
    _ngspice(tmp_path, control[:control.index("resume")] + ["quit"], plan)
    vectors = run_corner.edges.read(tmp_path / "whole.raw")
    assert vectors["time"][-1] == pytest.approx(100e-9)
    assert 50 < len(vectors["time"]) < 200
    assert (tmp_path / "whole_cpu.txt").read_text().split()[0] == "1e-07"


def test_cpu_mark_outside_ngspice_fails_on_a_line_of_its_own():
    done = subprocess.run([sys.executable, str(run_corner.CPU_MARK), "1e-07"], capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert run_corner.ERRORS.search(done.stderr)
    done = subprocess.run([sys.executable, str(run_corner.CPU_MARK), "x"], capture_output=True, text=True)
    assert done.returncode == 1 and "'x' is not a number" in done.stderr


# -----------------------------------------------------------------------------
# Reading a record, finished or stopped
# -----------------------------------------------------------------------------

WHOLE_DECK = """* GRIFO closed loop at tt
.include "header.spice"
vana vdd_ana 0 1.8
.control
set xtrtol=7
stop when time = 5e-07
tran 10p {stop} 0 2e-11
.endc
.end
"""
NAMES = ("time", "v(xana.ref)", "v(clk_div)", "v(xana.vcoarse)", "v(xana.vfine)", "v(xana.vpump)",
         "i(vana)", "v(xana.vco_clk)")


def _square(time, period, delay, vdd=1.8):
    return np.where(((time - delay) % period) < period / 2, vdd, 0.0)


def _write_raw(path, reached, step=10e-12):
    time = np.arange(0, reached + step / 2, step)
    wobble = 2e-12 * np.sin(2 * np.pi * 50e6 * time)
    columns = {"time": time, "v(xana.ref)": _square(time, 20e-9, 0.1e-9),
               "v(clk_div)": _square(time, 20e-9, 0.6e-9), "v(xana.vcoarse)": np.full_like(time, 0.9),
               "v(xana.vfine)": np.full_like(time, 0.9), "v(xana.vpump)": np.full_like(time, 0.9),
               "i(vana)": np.full_like(time, -2e-3), "v(xana.vco_clk)": _square(time + wobble, 1e-9, 0.05e-9)}
    header = ["Title: * GRIFO closed loop at tt", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(NAMES)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(NAMES)]
    table = np.column_stack([columns[name] for name in NAMES]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def _record(folder, reached, stop="7e-06", cpu=None, step=10e-12):
    (folder / "whole.sp").write_text(WHOLE_DECK.format(stop=stop))
    _write_raw(folder / "whole.raw", reached, step)
    if cpu is not None:
        (folder / "whole_cpu.txt").write_text(cpu)
    return folder


def test_stopped_record_gives_figures_and_says_where_it_stopped(tmp_path):
    figures, notes = run_corner.whole_record(_record(tmp_path, 600e-9, cpu="3e-07 450\n6e-07 900.5\n"))
    assert notes[0] == "the run stopped at 0.600 us of 7.000 us at tt"
    assert figures["lock_ppm"] == pytest.approx(0, abs=1)
    assert figures["lock_ps"] == pytest.approx(0, abs=1)
    assert figures["analog_mw"] == pytest.approx(3.6, rel=1e-3)
    assert figures["cpu_s"] == pytest.approx(900.5)
    assert figures["cpu_s_per_ns"] == pytest.approx(900.5 / 600, rel=1e-6)
    assert "cpu_s is ngspice's own CPU time at its write at 0.600 us" in notes
    assert (tmp_path / "whole_record.png").is_file()


def test_cpu_time_is_taken_at_its_own_write(tmp_path):
    # killed between the record's rename and the CPU mark
    figures, _ = run_corner.whole_record(_record(tmp_path, 600e-9, cpu="3e-07 450\n"))
    assert figures["cpu_s_per_ns"] == pytest.approx(450 / 300, rel=1e-6)


@pytest.mark.parametrize("text", ["3e-07\n", "3e-07 450 1\n", "3e-07 many\n", "0 450\n", "3e-07 -1\n"])
def test_garbled_cpu_marks_are_refused(tmp_path, text):
    with pytest.raises(RunError, match="whole_cpu.txt, line 2"):
        run_corner.whole_record(_record(tmp_path, 600e-9, cpu="1e-07 150\n" + text))


def test_step_is_read_only_with_ten_cycles_after_it(tmp_path):
    _, notes = run_corner.whole_record(_record(tmp_path, 3.1e-6, step=20e-12))
    assert "the step at 3.005 us is left out, because fewer than 10 reference cycles follow it" in notes
    figures, notes = run_corner.whole_record(_record(tmp_path, 3.3e-6, step=20e-12))
    assert not any("left out" in text for text in notes)
    assert figures["step_peak_mhz"] == pytest.approx(0, abs=1)


def test_record_without_analysis_time_says_so(tmp_path):
    figures, notes = run_corner.whole_record(_record(tmp_path, 400e-9))
    assert "cpu_s" not in figures
    assert any("cpu_s not measured" in text for text in notes)


def test_finished_record_says_it_finished(tmp_path):
    figures, notes = run_corner.whole_record(_record(tmp_path, 400e-9, stop="4e-07"))
    assert notes[0] == "the run finished at 0.400 us at tt"
    assert "lock_ppm" in figures


def test_record_too_short_for_a_figure_is_refused(tmp_path):
    with pytest.raises(RunError, match=r"stopped at 0\.200 us of 7\.000 us.*300 ns of record"):
        run_corner.whole_record(_record(tmp_path, 200e-9))


def test_record_without_its_deck_or_raw_file_is_refused(tmp_path):
    with pytest.raises(RunError, match="whole.sp: no such file"):
        run_corner.whole_record(tmp_path)
    (tmp_path / "whole.sp").write_text(WHOLE_DECK.format(stop="7e-06"))
    with pytest.raises(MeasurementError, match="whole.raw: no such file"):
        run_corner.whole_record(tmp_path)


def test_record_with_a_garbled_deck_is_refused(tmp_path):
    _record(tmp_path, 400e-9)
    (tmp_path / "whole.sp").write_text(WHOLE_DECK.format(stop="7e-06").replace("tran 10p", "* tran 10p"))
    with pytest.raises(RunError, match="single tran line"):
        run_corner.whole_record(tmp_path)
    (tmp_path / "whole.sp").write_text(WHOLE_DECK.format(stop="7u6"))
    with pytest.raises(RunError, match="not a number"):
        run_corner.whole_record(tmp_path)


def test_record_script_prints_figures_of_a_stopped_run(tmp_path):
    _record(tmp_path, 400e-9)
    done = subprocess.run([sys.executable, str(SCRIPT.parent / "whole_record.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "note: whole record: the run stopped at 0.400 us of 7.000 us at tt" in done.stdout
    assert "lock_ppm = " in done.stdout


def test_record_script_fails_on_a_short_record(tmp_path):
    _record(tmp_path, 200e-9)
    done = subprocess.run([sys.executable, str(SCRIPT.parent / "whole_record.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "300 ns of record" in done.stderr
    assert " = " not in done.stdout


def test_segment_option_is_refused_outside_the_whole_mode():
    done = _run("loop", "--segment-ns", "100")
    assert done.returncode == 2 and "whole mode only" in done.stderr


def test_garbled_segment_fails_before_simulating():
    done = _run("whole", "--stop-ns", "300", "--segment-ns", "nan")
    assert done.returncode == 1 and "not a finite number" in done.stderr
    done = _run("whole", "--stop-ns", "300", "--segment-ns", "5e2x")
    assert done.returncode == 2 and "--segment-ns" in done.stderr
