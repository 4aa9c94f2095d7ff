# =============================================================================
# test_run_corner.py   Band choice and deck pieces of the loop script
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import run_corner  # noqa: E402
from run_corner import MeasurementError, RunError  # noqa: E402


# -----------------------------------------------------------------------------
# Band choice
# -----------------------------------------------------------------------------

def _curve(centre_mhz):
    coarse = np.linspace(0.3, 1.5, 121)
    return coarse, centre_mhz * 1e6 * (1 + 0.45 * (coarse - 0.9))


def test_band_nearest_half_supply_wins_in_either_order():
    curves = {3: _curve(960), 4: _curve(1020), 5: _curve(1100)}
    band, coarse = run_corner.choose_band(curves, 1000e6, 1.8)
    assert band == 4
    assert coarse == pytest.approx(0.9 + (1000 / 1020 - 1) / 0.45, abs=1e-3)
    reversed_curves = dict(reversed(list(curves.items())))
    assert run_corner.choose_band(reversed_curves, 1000e6, 1.8)[0] == 4


def test_band_outside_the_coarse_range_is_skipped():
    curves = {0: _curve(700), 1: _curve(1500)}
    with pytest.raises(RunError, match="no band"):
        run_corner.choose_band(curves, 1000e6, 1.8)


def _table():
    return {band: _curve(1600 * (330 / 1600) ** (band / 15)) for band in range(16)}


def _search(table, target, vdd=1.8):
    curves = {band: table[band] for band in run_corner.FIRST_BANDS}
    swept = set(curves)
    for _ in range(2):
        more = run_corner.bands_between(curves, swept, target, vdd)
        if not more:
            break
        curves |= {band: table[band] for band in more if band in table}
        swept |= set(more)
    return curves


def _choice(curves, target):
    try:
        return run_corner.choose_band(curves, target, 1.8)
    except RunError as error:
        return str(error).split(" (")[0]


@pytest.mark.parametrize("target", np.linspace(250e6, 1900e6, 67))
def test_band_search_picks_the_band_of_a_full_sweep(target):
    table = _table()
    curves = _search(table, target)
    assert len(curves) <= 8
    assert _choice(curves, target) == _choice(table, target)


def test_band_search_sweeps_the_gap_that_straddles_the_target():
    table = _table()
    middle = run_corner.middle_frequencies(table, 1.8)
    target = 0.5 * (middle[7] + middle[8])
    assert sorted(_search(table, target)) == [0, 5, 6, 7, 8, 9, 10, 15]


def test_bands_out_of_order_bring_back_the_full_sweep():
    table = _table()
    table[5], table[10] = table[10], table[5]
    curves = {band: table[band] for band in run_corner.FIRST_BANDS}
    more = run_corner.bands_between(curves, set(curves), 1000e6, 1.8)
    assert more == [band for band in range(16) if band not in run_corner.FIRST_BANDS]


def test_slowest_bands_that_do_not_oscillate_count_as_slowest():
    table = _table()
    middle = run_corner.middle_frequencies(table, 1.8)
    curves = {band: table[band] for band in run_corner.FIRST_BANDS if band != 15}
    target = 0.5 * (middle[1] + middle[2])
    assert run_corner.bands_between(curves, set(run_corner.FIRST_BANDS), target, 1.8) == [1, 2, 3, 4]
    target = 0.5 * middle[10]
    assert run_corner.bands_between(curves, set(run_corner.FIRST_BANDS), target, 1.8) == [11, 12, 13, 14]


def test_band_that_does_not_oscillate_amid_faster_bands_brings_back_the_full_sweep():
    table = _table()
    curves = {band: table[band] for band in run_corner.FIRST_BANDS if band != 5}
    more = run_corner.bands_between(curves, set(run_corner.FIRST_BANDS), 1000e6, 1.8)
    assert more == [band for band in range(16) if band not in run_corner.FIRST_BANDS]


def test_band_curves_sum_the_cpu_of_both_sweeps(monkeypatch):
    table = _table()
    middle = run_corner.middle_frequencies(table, 1.8)
    calls = []

    def sweep(corner, mode, bands, name="tuning"):
        calls.append((name, list(bands)))
        return {band: table[band] for band in bands}, 10.0

    class Corner:
        vdd = 1.8

    monkeypatch.setattr(run_corner, "tuning_curves", sweep)
    mode = dict(run_corner.MODES["loop"], target=0.5 * (middle[2] + middle[3]))
    curves, cpu = run_corner.band_curves(Corner, mode)
    assert calls == [("tuning", [0, 5, 10, 15]), ("tuning_more", [1, 2, 3, 4])]
    assert cpu == 20.0 and sorted(curves) == [0, 1, 2, 3, 4, 5, 10, 15]


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------

def test_bits_are_msb_first():
    assert run_corner.bits(11, 4) == [1, 0, 1, 1]
    assert run_corner.bits(20, 5) == [1, 0, 1, 0, 0]


def _settling_top(tmp_path, behavioural=frozenset({"vco", "mmd"})):
    class Corner:
        folder = tmp_path

    return run_corner.top_netlist(Corner, set(behavioural), {"vco": "fcentre=1e9", "mmd": "delay=300p"})


def test_settling_top_swaps_exactly_the_ring_and_divider(tmp_path):
    text = _settling_top(tmp_path).read_text()
    cells = {}
    for line in run_corner.statements(text):
        if line.lower().startswith("x"):
            nodes, cell = run_corner.instance_cell(line)
            cells[line.split()[0].lower()] = (nodes, cell)
    assert cells["xvco"][1] == "vco_behavioural" and cells["xmmd"][1] == "mmd_behavioural"
    assert {cell for name, (_, cell) in cells.items() if name not in ("xvco", "xmmd")} == {
        "refbuf", "bias", "pfd", "cp_fine", "cp_coarse", "lpf", "outbuf"}
    # the ring's event output reaches the divider only
    assert "vco_edge" in cells["xvco"][0] and cells["xmmd"][0][0] == "vco_edge"
    assert "vco_edge" not in cells["xoutbuf"][0]
    assert "fcentre=1e9" in text and "delay=300p" in text
    run_corner.check_settling([text])


def test_transistor_top_is_the_file_as_written(tmp_path):
    class Corner:
        folder = tmp_path

    assert run_corner.top_netlist(Corner, set()) == run_corner.ROOT / "spice/grifo_ana.spice"


def test_ring_model_without_divider_model_is_refused(tmp_path):
    with pytest.raises(RunError, match="both must be models"):
        _settling_top(tmp_path, {"vco"})


@pytest.mark.parametrize("block", ["pfd", "cp_fine", "cp_coarse", "lpf", "refbuf", "bias", "outbuf"])
def test_settling_deck_with_another_model_is_refused(tmp_path, block):
    text = _settling_top(tmp_path, {"vco", "mmd", block}).read_text()
    with pytest.raises(RunError, match=block):
        run_corner.check_settling([text])


def test_model_placed_in_the_deck_itself_is_refused(tmp_path):
    top = _settling_top(tmp_path).read_text()
    deck = "* deck\nxextra up dn window cal_up cal_dn t4 t3 t2 t1 t0 ib vpump vdd 0 cp_fine_behavioural\n"
    with pytest.raises(RunError, match="cp_fine"):
        run_corner.check_settling([deck, top])


def test_settling_deck_without_the_models_is_refused():
    text = (run_corner.ROOT / "spice/grifo_ana.spice").read_text()
    with pytest.raises(RunError, match="needs the ring and divider"):
        run_corner.check_settling([text])


# -----------------------------------------------------------------------------
# Netlist reading and MOSFET count
# -----------------------------------------------------------------------------

KIT_TEXT = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""

CELL_TEXT = """
.subckt leaf a b vdd vss
XM1 b a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XM2 b a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.15 W=2
+ ad='int((nf+1)/2) * W/nf * 0.29' m=2
XR1 a vdd vss sky130_fd_pr__res_high_po_0p69 L=37.1 mult=1 m=1
x1 a b vss vss vdd vdd sky130_fd_sc_hd__inv_1
.ends
.subckt top a b vdd vss
xleft a mid vdd vss leaf
xright mid b vdd vss leaf
mraw b a vss vss nmos_model
.ends
"""


def test_mosfets_are_counted_through_every_level():
    # leaf: one nfet, an lvt pfet of m=2 and a kit inverter of two
    assert run_corner.count_mosfets([KIT_TEXT, CELL_TEXT], "leaf") == 5
    assert run_corner.count_mosfets([CELL_TEXT, KIT_TEXT], "top") == 11


def test_mosfet_count_of_an_undefined_cell_fails():
    with pytest.raises(RunError, match="sky130_fd_sc_hd__inv_1"):
        run_corner.count_mosfets([CELL_TEXT], "top")
    with pytest.raises(RunError, match="no subcircuit"):
        run_corner.count_mosfets([CELL_TEXT, KIT_TEXT], "absent")


def test_subcircuit_ports_ignore_parameters():
    cells = run_corner.subcircuits(".subckt cell a b c params: delay=300p\nr1 a b 1k\n.ends\n")
    assert cells["cell"][0] == ["a", "b", "c"]
    nodes, cell = run_corner.instance_cell("x1 n1 n2 cell_b delay={2*d} ad='int((nf+1)/2) * W'")
    assert (nodes, cell) == (["n1", "n2"], "cell_b")


def test_top_keeps_the_port_order():
    text = (run_corner.ROOT / "spice/grifo_ana.spice").read_text()
    header = " ".join(line.lstrip("+ ") for line in text.split(".subckt grifo_ana")[1].split("\n\n")[0].splitlines())
    assert header.split() == (
        "vdd vss pll_en ref_in clk_out ref_clk clk_div ana_en pfd_en pump_en "
        "div_n4 div_n3 div_n2 div_n1 div_n0 band3 band2 band1 band0 "
        "trim4 trim3 trim2 trim1 trim0 window_en cal_up cal_dn preset "
        "late early vc_low vc_high").split()


def test_failed_simulation_is_an_error(tmp_path):
    class Corner:
        folder = tmp_path

    with pytest.raises(RunError, match="ngspice failed"):
        run_corner.simulate(Corner, "broken", "broken deck\nr1 a 0\n.tran 1n 10n\n.end\n")


# -----------------------------------------------------------------------------
# Solver tolerance of the settling run
# -----------------------------------------------------------------------------

def test_settling_runs_keep_a_tolerance_that_holds_the_lock_figures():
    # At 1e-3 lock_ppm and the slow tail of the step moved tenfold against 1e-4.
    assert run_corner.SETTLE_RELTOL <= 1e-4
    assert run_corner.settle_reltol({}) == (run_corner.SETTLE_RELTOL, True)
    assert run_corner.settle_reltol({"GRIFO_SETTLE_RELTOL": " "}) == (run_corner.SETTLE_RELTOL, True)


def test_tolerance_override_is_read_and_named():
    assert run_corner.settle_reltol({"GRIFO_SETTLE_RELTOL": "1e-5"}) == (1e-5, run_corner.SETTLE_RELTOL == 1e-5)
    assert run_corner.tolerance_words(1e-5) == "1e-5"
    assert run_corner.tolerance_words(2.5e-4) == "2.5e-4"


@pytest.mark.parametrize("given, message", [("tight", "not a number"), ("1e-1", "outside"),
                                            ("0", "outside"), ("nan", "outside")])
def test_bad_tolerance_override_is_refused(given, message):
    with pytest.raises(RunError, match=message):
        run_corner.settle_reltol({"GRIFO_SETTLE_RELTOL": given})


def test_tolerance_override_is_refused_in_ci():
    with pytest.raises(RunError, match="never in CI"):
        run_corner.settle_reltol({"GRIFO_SETTLE_RELTOL": "1e-5", "CI": "true"})


def test_settling_deck_takes_the_tolerance(tmp_path, monkeypatch):
    class Corner:
        folder = tmp_path
        netlist = None
        vdd = 1.8

    class Captured(Exception):
        pass

    def capture(*arguments, **keywords):
        raise Captured(keywords["options"])

    monkeypatch.setattr(run_corner, "loop_deck", capture)
    fit = dict(preset=0.9, kc=4e8, kf=2e8, divider_delay=300e-12)
    with pytest.raises(Captured) as caught:
        run_corner.settling_run(Corner, run_corner.MODES["loop"], 4, fit, run_corner.SETTLING, 2e-5)
    assert str(caught.value) == f"{run_corner.OPTIONS} reltol=2e-05"
    with pytest.raises(Captured) as caught:
        run_corner.settling_run(Corner, run_corner.MODES["frac"], 7, fit, run_corner.SETTLING)
    assert str(caught.value) == f"{run_corner.OPTIONS} reltol=0.0001 chgtol=1e-13"



# -----------------------------------------------------------------------------
# Ratio of the frac mode
# -----------------------------------------------------------------------------

def test_frac_mode_keeps_the_bench_ratio_without_the_override():
    mode, own = run_corner.frac_mode({})
    assert own and mode is run_corner.MODES["frac"]
    assert mode["nint"] == 14 and mode["nfrac"] == round(0.3 * 2**20) and mode["target"] == 715e6
    assert run_corner.frac_mode({"GRIFO_FRAC_RATIO": ""})[1]


def test_frac_ratio_override_sets_the_divider_and_target():
    mode, own = run_corner.frac_mode({"GRIFO_FRAC_RATIO": "17.25"})
    assert not own
    assert (mode["nint"], mode["nfrac"]) == (17, 2**18)
    assert mode["target"] == pytest.approx(862.5e6, rel=1e-12)
    assert mode["frac"] and mode["stop"] == 8e-6 and mode["lock_cycles"] == 200
    assert run_corner.MODES["frac"]["nint"] == 14


def test_frac_ratio_just_below_a_whole_number_rounds_up():
    mode, _ = run_corner.frac_mode({"GRIFO_FRAC_RATIO": "12.9999999999"})
    assert (mode["nint"], mode["nfrac"]) == (13, 0)
    assert mode["target"] == pytest.approx(650e6)


@pytest.mark.parametrize("given, message", [("seventeen", "not a number"), ("9.5", "outside"),
                                            ("20.01", "outside"), ("inf", "outside"), ("nan", "outside")])
def test_bad_frac_ratio_override_is_refused(given, message):
    with pytest.raises(RunError, match=message):
        run_corner.frac_mode({"GRIFO_FRAC_RATIO": given})


def test_frac_ratio_override_is_refused_in_ci():
    with pytest.raises(RunError, match="never in CI"):
        run_corner.frac_mode({"GRIFO_FRAC_RATIO": "17.25", "CI": "true"})

RUSAGE = """
Accepted timepoints = 412339

Rejected timepoints = 2211

Transient iterations = 1290455
"""


def test_solver_counts_are_read_from_the_log():
    assert run_corner.solver_counts("No. of Data Rows : 412339\n" + RUSAGE) == {
        "accepted": 412339, "rejected": 2211, "iterations": 1290455}


@pytest.mark.parametrize("text", [RUSAGE.replace("Rejected", "Refused"), RUSAGE + RUSAGE])
def test_solver_counts_missing_or_doubled_fail(text):
    with pytest.raises(RunError, match="not one"):
        run_corner.solver_counts(text)


# -----------------------------------------------------------------------------
# Start of the transistor run
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("lock_delay", [-0.15e-9, 0.1e-9, 7.2e-9])
@pytest.mark.parametrize("reference_delay", [0.65e-9, 1.3e-9])
def test_alignment_puts_a_reference_edge_at_the_lock_delay(lock_delay, reference_delay):
    first, previous = 26.18e-9, 14.15e-9
    detector, phase = run_corner.alignment(first, previous, lock_delay, reference_delay)
    # reference edges follow the sine's rising zero crossings by the buffer delay
    omega = 2 * math.pi * 50e6
    edge = (-phase / omega) % 20e-9 + reference_delay
    cycles = (first - lock_delay - edge) / 20e-9
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    assert detector == pytest.approx(max(min(first, first - lock_delay) - 6e-9, previous + 1e-9))
    assert previous < detector < min(first, first - lock_delay)


def test_alignment_without_room_for_the_detector_fails():
    with pytest.raises(RunError, match="no room"):
        run_corner.alignment(26.18e-9, 25.5e-9, 0.1e-9, 0.65e-9)


def test_first_whole_count_skips_the_start_up_cycles():
    ring = 5e-9 + np.arange(80) * 1e-9
    places = [-1, 2, 4, 8, 20, 40, 60]
    divider = np.array([ring[max(place, 0)] + 0.9e-9 for place in places])
    divider[0] = 2e-9
    first, previous = run_corner.first_whole_count(ring, divider, 20)
    assert first == pytest.approx(ring[20] + 0.9e-9) and previous == pytest.approx(ring[8] + 0.9e-9)
    with pytest.raises(RunError, match="never counts"):
        run_corner.first_whole_count(ring, divider[:5], 20)


def test_first_whole_count_ignores_a_divider_edge_ahead_of_the_ring():
    # case of the CI run at tt: an edge at the divider's enable, 3 ns before
    # the ring's first edge, then the next edge 20 ring edges on
    ring = 4.74e-9 + np.arange(80) * 1.04e-9
    divider = np.array([1.78e-9, ring[19] + 0.76e-9, ring[39] + 0.76e-9, ring[59] + 0.76e-9])
    first, previous = run_corner.first_whole_count(ring, divider, 20)
    assert first == pytest.approx(divider[1]) and previous == pytest.approx(divider[0])


def test_alignment_crest_is_the_last_crest_a_nanosecond_ahead_of_the_detector():
    crest = run_corner.alignment_crest(38.6e-9, 14.7e-9)
    assert crest == pytest.approx(25e-9)
    assert run_corner.alignment_crest(45.9e-9, 14.7e-9) == pytest.approx(25e-9)
    assert run_corner.alignment_crest(46.1e-9, 14.7e-9) == pytest.approx(45e-9)


def test_alignment_crest_before_the_divider_settles_fails():
    with pytest.raises(RunError, match="no reference crest"):
        run_corner.alignment_crest(38.6e-9, 30e-9)


def test_next_edge_follows_the_first_whole_count():
    divider = np.array([1.78e-9, 24.68e-9, 44.71e-9, 64.75e-9])
    assert run_corner.next_edge(divider, 24.68e-9) == pytest.approx(44.71e-9)
    with pytest.raises(RunError, match="ends before"):
        run_corner.next_edge(divider, 64.75e-9)


def test_offsets_change_on_the_crest_ahead_of_their_edges():
    changes = run_corner.offset_changes(50e-9, 0.65e-9)
    plan = run_corner.OFFSET_PLAN
    starts = [index for index in range(len(plan)) if plan[index] != (plan[index - 1] if index else 0)]
    assert [when for when, _ in changes] == pytest.approx(
        [50e-9 - 0.65e-9 + (index - 0.75) * 20e-9 for index in starts])
    assert sum(value for _, value in changes) == pytest.approx(plan[-1] * run_corner.OFFSET_RAD)
    assert [math.copysign(1, value) for _, value in changes] == [1, -1, 1]


def test_reference_phase_terms():
    text = run_corner.reference_phase([(0.0, 1.25), (3e-6, 0.5), (4e-6, 0.0)])
    assert text == " + 1.25 + 0.5*u(time-3e-06)"


# -----------------------------------------------------------------------------
# End state of the settling run
# -----------------------------------------------------------------------------

def _settled(step):
    """A settled run: reference edges, divider 90 ps late, a slow node, a switching node and the buffer input."""
    omega = 2 * math.pi * 50e6
    time = np.linspace(0, 1e-6, 200001)
    shift = np.where(time > step, run_corner.STEP_PHASE, 0.0) if step else 0.0
    sine = omega * time + shift
    ref = np.arange(1, 50) * 20e-9 + 0.6e-9
    if step:
        ref = ref - np.where(ref > step, run_corner.STEP_PHASE / omega, 0.0)
    vectors = {"time": time,
               "v(xana.xrefbuf.a)": 0.9 + 0.3 * np.sin(sine),
               "v(xana.xcpfine.von)": np.full_like(time, 0.93),
               "v(xana.xcpfine.gu0)": 0.9 + 0.9 * np.sign(np.sin(sine)),
               "v(xana.vcoarse)": np.full_like(time, 0.78), "v(xana.vfine)": np.full_like(time, 0.9),
               "v(xana.vpump)": np.full_like(time, 0.9)}
    mode = dict(run_corner.MODES["loop"], step=step)
    return mode, vectors, (None, ref, ref + 90e-12)


@pytest.mark.parametrize("step", [None, 0.5e-6 + 5e-9])
@pytest.mark.parametrize("phase", [0.0, 1.2, 4.0])
def test_end_state_takes_the_buffer_at_the_starting_phase(step, phase):
    mode, vectors, trains = _settled(step)
    end = run_corner.EndState(mode, vectors, trains)
    state = end.at_phase(phase)
    assert state["xana.xrefbuf.a"] == pytest.approx(0.9 + 0.3 * math.sin(phase), abs=2e-3)
    assert state["xana.xcpfine.von"] == pytest.approx(0.93)
    assert "xana.xcpfine.gu0" not in state
    assert end.lock_delay == pytest.approx(90e-12)
    assert end.reference_delay == pytest.approx(0.6e-9, abs=1e-15)


def test_end_state_takes_the_fine_ladder_ahead_of_the_edges():
    mode, vectors, trains = _settled(None)
    time = vectors["time"]
    since = (time - 0.6e-9) % 20e-9
    # a ladder kicked at each reference edge and decaying until the next
    vectors["v(xana.vfine)"] = 0.9158 + 0.012 * np.exp(-since / 5e-9) - 0.012 * math.exp(-4)
    vectors["v(xana.vpump)"] = vectors["v(xana.vfine)"] - 1e-3
    end = run_corner.EndState(mode, vectors, trains)
    assert end.before_edge["xana.vfine"] == pytest.approx(0.9158 + 0.012 * (math.exp(-3.96) - math.exp(-4)),
                                                          abs=2e-5)
    assert end.before_edge["xana.vpump"] == pytest.approx(end.before_edge["xana.vfine"] - 1e-3, abs=1e-6)
    assert "xana.xlpf.vlad" not in end.before_edge
    # mean over the 10 ns after each edge less the level 0.5 ns ahead of it
    step = 0.012 * (0.5 * (1 - math.exp(-2)) - math.exp(-3.9))
    assert end.lock_steps == pytest.approx(np.full(10, step), abs=2e-5)


# -----------------------------------------------------------------------------
# Fine ladder ahead of the first aligned edge
# -----------------------------------------------------------------------------

def _decay(level, start, tau, fast=0.0):
    time = np.linspace(0, 80e-9, 4001)
    return time, level + (start - level) * np.exp(-time / tau) + fast * np.exp(-time / 0.5e-9)


@pytest.mark.parametrize("start", [0.918, 0.884])
def test_idle_decay_finds_the_level_and_time_constant(start):
    time, value = _decay(0.8999, start, 27.4e-9, fast=4e-3)
    level, tau = run_corner.idle_decay(time, value)
    assert level == pytest.approx(0.8999, abs=2e-5)
    assert tau == pytest.approx(27.4e-9, rel=5e-3)


def test_idle_decay_of_a_short_or_odd_record_fails():
    time, value = _decay(0.9, 0.918, 27.4e-9)
    with pytest.raises(MeasurementError, match="too short"):
        run_corner.idle_decay(time[:100], value[:100])
    with pytest.raises(MeasurementError, match="not one exponential"):
        run_corner.idle_decay(time, 0.9 + 0.01 * np.sin(2 * np.pi * time / 20e-9))


def test_precharge_decays_onto_the_pre_edge_levels():
    target = {"xana.vpump": 0.9145, "xana.vfine": 0.9157}
    state = run_corner.precharge(target, 0.8999, 27.4e-9, 26.6e-9)
    assert state["xana.vfine"] == pytest.approx(0.8999 + 0.0158 * math.exp(26.6 / 27.4))
    # decayed for the idle time, each node lands on its own target
    for node, value in state.items():
        assert 0.8999 + (value - 0.8999) * math.exp(-26.6 / 27.4) == pytest.approx(target[node])
    below = run_corner.precharge({"xana.vfine": 0.89}, 0.9, 27.4e-9, 26.6e-9)
    assert below["xana.vfine"] < 0.89
    with pytest.raises(MeasurementError):
        run_corner.precharge(target, 0.9, 0.0, 26.6e-9)


@pytest.mark.parametrize("delay", [0.735e-9, 12.4e-9])
def test_buffer_delay_is_taken_after_the_first_edges(delay):
    time = np.arange(0, 120e-9, 10e-12)
    rises = [0.60e-9] + [cycle * 20e-9 + delay for cycle in range(1, 5)]
    inside = np.zeros_like(time, dtype=bool)
    for rise in rises:
        inside |= (time >= rise) & (time < rise + 5e-9)
    reference = np.where(inside, 1.8, 0.0)
    assert run_corner.buffer_delay(time, reference, 1.8) == pytest.approx(delay, abs=1e-12)
    with pytest.raises(MeasurementError, match="reference edges"):
        run_corner.buffer_delay(time[time < 30e-9], reference[time < 30e-9], 1.8)


def _short_vectors(plan_answer=1.0, lock_delay=0.09e-9):
    """Ten cycles in lock: ring at 1 GHz, divider every 20 ring edges, offsets and their fine-node answers."""
    time = np.arange(0, 260e-9, 10e-12)
    first = 26.735e-9
    ring = 4.745e-9 + np.arange(260) * 1e-9
    div = first + np.arange(12) * 20e-9
    offsets = np.array(run_corner.OFFSET_PLAN + (0, 0)) * run_corner.OFFSET_RAD / (2 * math.pi * 50e6)
    ref = div - lock_delay - offsets

    def square(rises, width):
        inside = np.zeros_like(time, dtype=bool)
        for rise in rises:
            inside |= (time >= rise) & (time < rise + width)
        return np.where(inside, 1.8, 0.0)

    fine = np.full_like(time, 0.9158)
    for cycle, sign in enumerate(run_corner.OFFSET_PLAN):
        fine[(time >= ref[cycle]) & (time < ref[cycle] + 10e-9)] += 7e-3 + plan_answer * 9e-3 * sign
    vectors = {"time": time, "v(xana.vco_clk)": square(ring - 0.06e-9, 0.5e-9),
               "v(xana.ref)": square(ref, 10e-9), "v(clk_div)": square(div, 1e-9),
               "v(xana.vfine)": fine, "i(vana)": np.full_like(time, -2.5e-3)}
    end = type("End", (), {"lock_delay": lock_delay, "before_edge": {"xana.vfine": 0.9150}})()
    return vectors, first, end, ref, div


def test_short_figures_pair_each_reference_edge_with_its_own_divider_edge():
    vectors, first, end, ref, div = _short_vectors()
    figures, cycle = run_corner.short_figures(vectors, run_corner.MODES["loop"], 1.8, first, end)
    assert figures["count_errors"] == 0 and figures["correction_errors"] == 0
    assert figures["analog_mw"] == pytest.approx(4.5)
    # the first reference edge leads its divider edge and is kept, with the divider's lag positive
    assert len(cycle["delays"]) == run_corner.SHORT_CYCLES
    assert cycle["delays"] == pytest.approx((div - ref)[:run_corner.SHORT_CYCLES], abs=2e-12)
    assert cycle["delays"][0] == pytest.approx(0.09e-9, abs=2e-12)
    assert cycle["delays"][2] == pytest.approx(0.09e-9 + 0.1 / (2 * math.pi * 50e6), abs=2e-12)
    assert cycle["start_error"] == pytest.approx(0.8e-3, abs=1e-6)
    assert cycle["steps"][2] - cycle["steps"][1] == pytest.approx(9e-3, abs=0.2e-3)


def test_short_figures_count_answers_of_the_wrong_sign():
    vectors, first, end, _, _ = _short_vectors(plan_answer=-1.0)
    figures, _ = run_corner.short_figures(vectors, run_corner.MODES["loop"], 1.8, first, end)
    assert figures["correction_errors"] == 3


def test_short_figures_without_the_fine_node_fail():
    vectors, first, end, _, _ = _short_vectors()
    del vectors["v(xana.vfine)"]
    with pytest.raises(MeasurementError, match="vfine"):
        run_corner.short_figures(vectors, run_corner.MODES["loop"], 1.8, first, end)


# -----------------------------------------------------------------------------
# Reference crossings and breakpoints
# -----------------------------------------------------------------------------

def test_reference_crossings_follow_the_phase_changes():
    omega = 2 * math.pi * 50e6
    changes = [(0.0, 1.0), (205e-9, 0.5)]
    crossings = run_corner.reference_crossings(400e-9, changes)
    # a zero crossing of sin(omega t + phase) at every one of them
    phase = np.where(crossings > 205e-9, 1.5, 1.0)
    assert np.sin(omega * crossings + phase) == pytest.approx(np.zeros(len(crossings)), abs=1e-9)
    assert np.cos(omega * crossings + phase) == pytest.approx(np.ones(len(crossings)), abs=1e-9)
    assert np.diff(crossings) == pytest.approx(
        [20e-9 - (0.5 / omega if low < 205e-9 < high else 0) for low, high in zip(crossings, crossings[1:])])


def test_reference_marks_bracket_every_crossing():
    lines = run_corner.reference_marks(100e-9, [])
    values = [float(word) for word in lines[0].split("pwl(")[1].rstrip(")").split()]
    corners = np.array(values[2::2])
    assert np.all(np.diff(corners) > 0)
    for crossing in (20e-9, 40e-9, 60e-9, 80e-9):
        near = corners[np.abs(corners - crossing) < 1e-9]
        assert near == pytest.approx(crossing + np.array(run_corner.REFERENCE_MARKS))


# -----------------------------------------------------------------------------
# Model against the settling run
# -----------------------------------------------------------------------------

FIT = dict(preset=0.82, kf=205e6, kc=440e6, icp=138e-6, offset=141e-6, coarse_up=21e-6, coarse_offset=20e-6,
           divider_delay=310e-12, code=17)
LADDER = dict(rb=9.1e3, vpump_dc=0.9, c2=1.02e-12, r3=1.01e3, c3=1.0e-12, r6=1.01e3, c4=0.49e-12,
              ccoarse=59e-12)
TIMING = dict(pfd_reset=320e-12, window=6.9e-9, late_on=8e-9, early_on=8e-9, late_off=1.5e-9,
              early_off=1.5e-9, pfd_delay=80e-12)


class _Corner:
    name, vdd = "tt", 1.8


def test_model_parameters_carry_the_corner_fits():
    mode = run_corner.MODES["loop"]
    params = run_corner.model_parameters(_Corner, mode, 9, FIT, LADDER, TIMING)
    model = run_corner.loop.Loop(params, 9, FIT["code"], 20)
    assert (model.kf, model.kc) == pytest.approx((205e6, 440e6), rel=1e-9)
    assert model.icp == pytest.approx(138e-6 * 17 / 16) and model.icoarse == pytest.approx(21e-6)
    assert model.delay() == pytest.approx(10e-9 + 80e-12 + 310e-12)
    assert (model.rb, model.c4, model.vpump_dc) == (9.1e3, 0.49e-12, 0.9)


def _run_state(lag=50e-12):
    """A run that moves once at 2.5 us: vfine and vcoarse down 10 mV, the divider 20 ps earlier."""
    time = np.linspace(0, 3e-6, 30001)
    ref = np.arange(1, 150) * 20e-9 + 0.7e-9
    early = time < 2.5e-6
    vectors = {"time": time, "v(xana.vpump)": np.full_like(time, 0.903), "v(xana.xlpf.vlad)": 0.9 + time * 1e3,
               "v(xana.vfine)": np.where(early, 0.91, 0.90), "v(xana.vcoarse)": np.where(early, 0.83, 0.82)}
    return vectors, (None, ref, ref + lag + np.where(ref < 2.5e-6, 20e-12, 0.0))


@pytest.mark.parametrize("lag", [50e-12, -120e-12])
def test_model_start_takes_offsets_from_the_final_lock(lag):
    vectors, trains = _run_state(lag)
    start = run_corner.model_start(_Corner, run_corner.MODES["loop"], FIT, vectors, trains)
    ref, div = trains[1], trains[2]
    paired = ref[ref <= div[-1]]
    assert start["time"] == pytest.approx(100 * 20e-9 + 0.7e-9)
    assert start["middle"] == pytest.approx((start["time"] - paired[-10:].mean()) * 1e3, rel=1e-6)
    assert start["vpump"] == pytest.approx(0.0, abs=1e-12)
    assert start["vfine"] == pytest.approx(0.01)
    assert start["frequency"] == pytest.approx(440e6 * 0.01 + 205e6 * 0.01)
    assert start["lag"] == pytest.approx(20e-12)


def test_model_start_without_the_ladder_node_fails():
    vectors, trains = _run_state()
    del vectors["v(xana.xlpf.vlad)"]
    with pytest.raises(MeasurementError, match="vlad"):
        run_corner.model_start(_Corner, run_corner.MODES["loop"], FIT, vectors, trains)


@pytest.mark.parametrize("model, bench, expected", [
    (12.0, 10.0, 20.0), (8.0, 10.0, 20.0), (10.0, 12.0, 100 / 6), (10.0, 8.0, 25.0), (-10.0, 10.0, 200.0),
])
def test_error_is_in_percent_of_the_bench(model, bench, expected):
    assert run_corner.error_pct(model, bench, "peak") == pytest.approx(expected)


@pytest.mark.parametrize("model, bench", [(1.0, 0.0), (float("nan"), 1.0)])
def test_error_without_a_bench_figure_fails(model, bench):
    with pytest.raises(MeasurementError, match="no figure"):
        run_corner.error_pct(model, bench, "settling")


def _static_detector():
    """A detector table that gives exactly the static pulses of the FIT pumps."""
    spacing = np.linspace(-300e-12, 300e-12, 13)
    icp, offset = FIT["icp"] * FIT["code"] / 16, FIT["offset"] * FIT["code"] / 16
    later = np.maximum(spacing, 0.0) + TIMING["pfd_reset"]
    return dict(detector_spacing=spacing, detector_fine=icp * later - offset * (later - spacing),
                detector_coarse=FIT["coarse_up"] * spacing)


@pytest.fixture
def compared(monkeypatch):
    """model_figures with the block fits and the settling run's state replaced by known ones."""
    fake = type(sys)("fit")
    fake.ladder = lambda corner: (dict(LADDER), 1.5)
    fake.pfd_timing = lambda corner: (dict(TIMING), 2.5)
    monkeypatch.setitem(sys.modules, "fit", fake)
    seen = {}

    def measure(corner, code, vpump, vcoarse, icp, icoarse):
        seen.update(code=code, vpump=vpump, vcoarse=vcoarse, icp=icp, icoarse=icoarse)
        return dict(lock_offset=0.0, fine_gain_lock=1.0, coarse_gain_lock=1.0), 3.0

    detector = type(sys)("detector")
    detector.measure = measure
    detector.model_keys = lambda result: _static_detector()
    detector.describe = lambda result: ["lock offset +0.0 ps", "gain near lock 1.0"]
    detector.seen = seen
    monkeypatch.setitem(sys.modules, "detector", detector)
    monkeypatch.setattr(run_corner, "lock_levels", lambda *arguments: dict(vpump=0.91, vcoarse=0.82))
    mode = run_corner.MODES["loop"]
    params = run_corner.model_parameters(_Corner, mode, 9, FIT, LADDER, TIMING)
    reference = run_corner.loop.step_response(params, 9, FIT["code"], 20, step_time=mode["step"], stop=mode["stop"])
    start = dict(time=20e-9, vpump=0.0, middle=0.0, vfine=0.0, frequency=0.0, lag=0.0)
    monkeypatch.setattr(run_corner, "model_start", lambda *arguments: start)
    monkeypatch.setattr(run_corner.edges, "step_peak", lambda *arguments: 1.25 * reference["peak_hz"])
    return mode, reference


def test_model_figures_against_the_settling_run(compared):
    mode, reference = compared
    bench = {"step_settle_us": reference["settle_s"] * 1e6 / 0.8}
    found, notes = run_corner.model_figures(_Corner, mode, 9, FIT, None, (None, None, None), bench)
    assert found["peak_err_pct"] == pytest.approx(20.0, rel=1e-3)
    assert found["settle_err_pct"] == pytest.approx(20.0, rel=0.2)
    assert found["model_peak_mhz"] == pytest.approx(reference["peak_hz"] / 1e6, rel=1e-3)
    assert found["model_cpu_s"] == 4.0 and found["detector_cpu_s"] == 3.0
    assert any("own lock" in text for text in notes)
    assert any("static currents" in text for text in notes)
    assert sys.modules["detector"].seen == dict(code=17, vpump=0.91, vcoarse=0.82,
                                                icp=pytest.approx(138e-6 * 17 / 16), icoarse=21e-6)


def test_detector_failure_is_a_run_error(compared, monkeypatch):
    mode, _ = compared

    class OtherRunError(Exception):
        pass

    def broken(*arguments):
        raise OtherRunError("ngspice failed on detector_lock.sp")

    monkeypatch.setattr(sys.modules["detector"], "RunError", OtherRunError, raising=False)
    monkeypatch.setattr(sys.modules["detector"], "measure", broken)
    with pytest.raises(RunError, match="detector_lock.sp"):
        run_corner.model_figures(_Corner, mode, 9, FIT, None, (None, None, None), {})


def test_lock_levels_take_the_last_cycles():
    time = np.linspace(0, 1e-6, 10001)
    ref = np.arange(1, 50) * 20e-9
    vectors = {"time": time, "v(xana.vpump)": np.where(time < 0.7e-6, 0.5, 0.91),
               "v(xana.vcoarse)": 0.8 + 0.1 * time / 1e-6}
    levels = run_corner.lock_levels(vectors, (None, ref, None))
    assert levels["vpump"] == pytest.approx(0.91)
    assert levels["vcoarse"] == pytest.approx(0.8 + 0.1 * 0.88, abs=2e-4)


def test_model_figures_without_a_settling_time(compared):
    mode, _ = compared
    found, notes = run_corner.model_figures(_Corner, mode, 9, FIT, None, (None, None, None), {})
    assert "settle_err_pct" not in found and "peak_err_pct" in found
    assert any("settle_err_pct not measured" in text for text in notes)


def test_block_fit_failure_is_a_run_error(compared, monkeypatch):
    mode, _ = compared

    class OtherRunError(Exception):
        pass

    def broken(corner):
        raise OtherRunError("ngspice failed on filter.sp")

    monkeypatch.setattr(sys.modules["fit"], "RunError", OtherRunError, raising=False)
    monkeypatch.setattr(sys.modules["fit"], "ladder", broken)
    with pytest.raises(RunError, match="filter.sp"):
        run_corner.model_figures(_Corner, mode, 9, FIT, None, (None, None, None), {})


# -----------------------------------------------------------------------------
# Drawn cells in the netlist
# -----------------------------------------------------------------------------

def test_drawn_cells_are_read_from_the_extraction_header():
    text = ("* pfd, extracted by Magic\n.subckt pfd ref div vdd vss\n.ends\n"
            "* cp_fine, extracted by Magic\n.subckt cp_fine up vdd vss\n.ends\n"
            ".subckt vco clk vdd vss\n* vco, extracted by Magic later\n.ends\n")
    assert run_corner.drawn_cells(text) == ["cp_fine", "pfd"]


def test_schematic_netlist_has_no_drawn_cells():
    assert run_corner.drawn_cells(".subckt pfd ref div vdd vss\n.ends\n") == []
