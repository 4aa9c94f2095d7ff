# =============================================================================
# test_run_corner.py   Band choice and deck pieces of the loop script
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import run_corner  # noqa: E402
from run_corner import RunError  # noqa: E402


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


# -----------------------------------------------------------------------------
# Deck pieces
# -----------------------------------------------------------------------------

def test_bits_are_msb_first():
    assert run_corner.bits(11, 4) == [1, 0, 1, 1]
    assert run_corner.bits(20, 5) == [1, 0, 1, 0, 0]


def test_mixed_top_swaps_exactly_the_named_blocks(tmp_path):
    class Corner:
        folder = tmp_path

    path = run_corner.top_netlist(Corner, {"vco", "pfd"})
    text = path.read_text()
    assert "vco_behavioural" in text and "pfd_behavioural" in text
    assert "cp_fine_behavioural" not in text and "mmd_behavioural" not in text
    assert run_corner.top_netlist(Corner, set()) == run_corner.ROOT / "spice/grifo_ana.spice"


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
# Start of the short run
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("divider", [23.4e-9, 41.9e-9, 60.05e-9])
def test_alignment_puts_the_divider_one_window_after_a_reference_edge(divider):
    preset = dict(reference=0.6e-9, window=7.1e-9, divider=divider)
    enable, detector = run_corner.alignment(preset)
    first = enable + divider
    assert enable >= 1e-9
    assert (first - 0.6e-9 - 7.1e-9) % 20e-9 == pytest.approx(0, abs=1e-15) or \
        (first - 0.6e-9 - 7.1e-9) % 20e-9 == pytest.approx(20e-9, abs=1e-15)
    assert first - detector == pytest.approx(7.1e-9 + 2e-9)
