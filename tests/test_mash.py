# =============================================================================
# test_mash.py   grifo_mash testbench in Icarus and noise-shaping checks
# =============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "mash_tb.sv", ROOT / "rtl" / "grifo_mash.sv"]

# reset, integer mode and eight fractional runs
EXPECTED_CHECKS = 38

# -----------------------------------------------------------------------------
# Testbench run
# -----------------------------------------------------------------------------


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the modulator testbench cannot run")
    return path


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mash")
    image = folder / "mash_tb.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True, timeout=120)
    if build.returncode != 0 or not image.exists():
        pytest.fail(f"iverilog failed with code {build.returncode}:\n{build.stdout}{build.stderr}")

    result = subprocess.run(
        [tool("vvp"), "-n", str(image), "+dump"],
        cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        pytest.fail(f"vvp failed with code {result.returncode}:\n{result.stdout}{result.stderr}")
    return folder, result.stdout


def test_testbench_checks(run):
    _, log = run
    lines = [line for line in log.splitlines() if re.match(r"^\d+ passed, \d+ failed$", line)]
    if len(lines) != 1:
        pytest.fail(f"no single summary line in the testbench log:\n{log}")
    passed, failed = map(int, re.findall(r"\d+", lines[0]))
    failures = "\n".join(line for line in log.splitlines() if line.startswith("FAIL"))
    assert failed == 0, failures
    assert passed == EXPECTED_CHECKS, f"{passed} checks ran, {EXPECTED_CHECKS} expected:\n{log}"


# -----------------------------------------------------------------------------
# Spectrum of the modulator output
# -----------------------------------------------------------------------------


def shaping(path):
    if not path.exists():
        pytest.fail(f"the testbench wrote no sequence {path.name}")
    sequence = np.loadtxt(path)
    if sequence.size != 1 << 16:
        pytest.fail(f"{path.name} holds {sequence.size} samples, 65536 expected")

    error = sequence - sequence.mean()
    window = np.hanning(error.size)
    power = np.abs(np.fft.rfft(error * window)) ** 2 / np.sum(window ** 2)
    frequency = np.arange(power.size) / error.size

    white = error.var()
    low = power[(frequency > 0) & (frequency <= 1 / 256)].mean()
    lower_octave = power[(frequency > 1 / 64) & (frequency <= 1 / 32)].mean()
    upper_octave = power[(frequency > 1 / 32) & (frequency <= 1 / 16)].mean()
    return 10 * np.log10(low / white), 10 * np.log10(upper_octave / lower_octave)


# A third-order noise transfer rises by 18 dB an octave at low frequency,
# against 12 dB for second order.
@pytest.mark.parametrize("name", ["frac_0p3", "frac_0p3_dither", "frac_zero_dither"])
def test_noise_shaping(run, name):
    folder, _ = run
    low_db, slope_db = shaping(folder / f"{name}.txt")
    print(f"note: {name} power below fs/256 {low_db:.1f} dB of white, slope {slope_db:.1f} dB per octave")
    assert low_db < -60, f"{name}: power below fs/256 is only {low_db:.1f} dB under white"
    assert 15 < slope_db < 21, f"{name}: slope {slope_db:.1f} dB per octave, about 18 expected"


# -----------------------------------------------------------------------------
# Co-simulation in ngspice
# -----------------------------------------------------------------------------

CASE = ROOT / "tests" / "cases" / "mash_cosim_check.sp"
WRAPPER = [ROOT / "rtl" / "grifo_mash_cosim.sv", ROOT / "rtl" / "grifo_mash.sv"]
VDD = 1.8
MODULUS = 1 << 20
FRACTIONAL_ARGS = '"+nint=14" "+nfrac=314573" "+frac_en=1" "+dither=0"'
RUNS = {
    "fractional": dict(nint=14, nfrac=314573, frac_en=1, dither=0),
    "integer":    dict(nint=20, nfrac=314573, frac_en=0, dither=1),
}


def reference(nint, nfrac, frac_en, edges):
    """Ratio after each divider edge. The wrapper's reset synchroniser lets
    the modulator run from the third edge on."""
    sums, carries = [0, 0, 0], [0, 0, 0]
    delays = [[0, 0], [0, 0], [0, 0]]
    ratios = []
    for edge in range(edges):
        if edge < 2:
            ratios.append(nint)
            continue
        offset = (delays[0][1] + delays[1][0] - delays[1][1]
                  + carries[2] - 2 * delays[2][0] + delays[2][1])
        ratios.append(nint + offset if frac_en else nint)
        if frac_en:
            totals = [sums[0] + nfrac, sums[1] + sums[0], sums[2] + sums[1]]
            delays = [[carries[stage], delays[stage][0]] for stage in range(3)]
            sums = [total % MODULUS for total in totals]
            carries = [total // MODULUS for total in totals]
    return ratios


@pytest.fixture(scope="module")
def cosim(tmp_path_factory):
    deck = CASE.read_text()
    if deck.count(FRACTIONAL_ARGS) != 1:
        pytest.fail(f"{CASE.name} no longer holds the settings line {FRACTIONAL_ARGS}")

    environment = dict(os.environ, ROOT=str(ROOT))
    if "PDK_ROOT" not in environment:
        pytest.fail("PDK_ROOT is not set, so the kit models cannot be read")

    jobs = {}
    for name, settings in RUNS.items():
        # ngspice lowers the case of sim_args, so the .vvp sits in the run
        # folder and is named by a relative lowercase path.
        folder = tmp_path_factory.mktemp(f"cosim_{name}")
        build = subprocess.run(
            [tool("iverilog"), "-g2012", "-s", "grifo_mash_cosim",
             "-o", str(folder / "grifo_mash_cosim.vvp"), *map(str, WRAPPER)],
            capture_output=True, text=True, timeout=120)
        if build.returncode != 0:
            pytest.fail(f"iverilog failed on the wrapper:\n{build.stdout}{build.stderr}")

        arguments = " ".join(f'"+{key}={value}"' for key, value in settings.items())
        (folder / "check.sp").write_text(deck.replace(FRACTIONAL_ARGS, arguments))
        log = open(folder / "run.log", "w")
        process = subprocess.Popen([tool("ngspice"), "-b", "check.sp"], cwd=folder,
                                   env=environment, stdout=log, stderr=subprocess.STDOUT)
        jobs[name] = (folder, process, log)

    results = {}
    for name, (folder, process, log) in jobs.items():
        try:
            code = process.wait(timeout=300)
        except subprocess.TimeoutExpired:
            process.kill()
            pytest.fail(f"ngspice run {name} took over 300 s")
        finally:
            log.close()
        results[name] = (folder, code, (folder / "run.log").read_text(errors="replace"))
    return results


def words(folder):
    path = folder / "mash_cosim.dat"
    if not path.exists():
        pytest.fail(f"ngspice wrote no {path.name}")
    data = np.loadtxt(path)
    time, clock, bits = data[:, 0], data[:, 1], data[:, 3::2]

    rising = np.where((clock[:-1] < VDD / 2) & (clock[1:] >= VDD / 2))[0]
    edges = time[rising] + (VDD / 2 - clock[rising]) / (clock[rising + 1] - clock[rising]) \
        * (time[rising + 1] - time[rising])

    def word(at):
        levels = np.array([np.interp(at, time, bits[:, bit]) for bit in range(5)])
        if np.any((levels > 0.2 * VDD) & (levels < 0.8 * VDD)):
            return None
        return int(sum(int(levels[bit] > VDD / 2) << (4 - bit) for bit in range(5)))

    before = word(edges[0] - 1e-9)
    settled = [word(edge + 3e-9) for edge in edges]
    held = [word(edge - 0.2e-9) for edge in edges[1:]]
    return before, settled, held


@pytest.mark.parametrize("name", list(RUNS))
def test_cosim_sequence(cosim, name):
    folder, code, log = cosim[name]
    settings = RUNS[name]
    assert code == 0, f"ngspice exited with {code}:\n{log[-3000:]}"
    assert "error" not in log.lower(), log[-3000:]
    note = "note: grifo_mash_cosim nint {nint} nfrac {nfrac} frac_en {frac_en} dither {dither}"
    assert note.format(**settings) in log, f"the wrapper did not report its settings:\n{log[-3000:]}"

    before, settled, held = words(folder)
    assert len(settled) >= 99, f"only {len(settled)} divider edges in 2 us"
    assert before == settings["nint"], f"div_n is {before} before the first edge"
    assert settled[:-1] == held, "div_n moves later than 3 ns after the divider edge"
    assert settled == reference(**{key: settings[key] for key in ("nint", "nfrac", "frac_en")},
                                edges=len(settled))

    running = np.array(settled[3:])
    target = settings["nint"] + settings["frac_en"] * settings["nfrac"] / MODULUS
    print(f"note: {name} mean ratio {running.mean():.4f} over {running.size} edges, target {target:.4f}")
    assert abs(running.mean() - target) <= 4 / running.size
