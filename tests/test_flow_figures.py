# =============================================================================
# test_flow_figures.py   Figures from the grifo_ctrl flow reports
# =============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures  # noqa: E402

GROUPS = ("all", "PCLK", "ref_clk", "clk_div", "div_n")

DRC_TWO = """violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 PIN/VPWR
\tbbox = ( 21.0, 8.0 ) - ( 21.1, 8.2 ) on Layer met2
"""


def report(slow_setup=1.0, fast_setup=2.0, slow_hold=0.3, fast_hold=0.4,
           antenna=0, power="1.234e-03", unbounded=0, skip=None, extra=""):
    lines = ["period slow clk_div 6.92", "period fast clk_div 3.25"]
    worst = {("setup", "slow"): slow_setup, ("setup", "fast"): fast_setup,
             ("hold", "slow"): slow_hold, ("hold", "fast"): fast_hold}
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            for number, group in enumerate(GROUPS):
                if (check, corner, group) == skip:
                    continue
                # the group "all" is the worst, the others lie above it
                value = worst[(check, corner)] + 0.5 * number
                lines.append(f"slack {check} {corner} {group} {value:.4f}")
    lines.append("design cells 2900 area_um2 30000.0 core_um2 90000.0")
    lines.append(f"unbounded_crossings {unbounded}")
    lines.append(f"antenna_nets {antenna}")
    lines.append(f"power typical {power}")
    return "\n".join(lines) + "\n" + extra


def values(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_known_report():
    figures = values(flow_figures.figures(report(), ""))
    assert figures["setup_slack_ns"] == "1.0000"
    assert figures["hold_slack_ns"] == "0.3000"
    assert figures["violations"] == "0"
    assert figures["power_mw"] == "1.2340"


def test_negative_slack_keeps_its_sign():
    figures = values(flow_figures.figures(report(slow_setup=-0.25, fast_hold=-0.02), ""))
    assert figures["setup_slack_ns"] == "-0.2500"
    assert figures["hold_slack_ns"] == "-0.0200"


def test_div_n_port_slack_counts():
    text = report().replace("slack setup fast div_n 4.0000", "slack setup fast div_n -0.0900")
    assert values(flow_figures.figures(text, ""))["setup_slack_ns"] == "-0.0900"


def test_drc_and_antenna_add_up():
    figures = values(flow_figures.figures(report(antenna=3), DRC_TWO))
    assert figures["violations"] == "5"


# -----------------------------------------------------------------------------
# Worse of two corners
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast, worst", [(0.7, 0.2, "0.2000"), (0.2, 0.7, "0.2000"),
                                               (-0.4, 0.1, "-0.4000"), (0.1, -0.4, "-0.4000")])
def test_setup_takes_the_worse_corner(slow, fast, worst):
    figures = values(flow_figures.figures(report(slow_setup=slow, fast_setup=fast), ""))
    assert figures["setup_slack_ns"] == worst


@pytest.mark.parametrize("slow, fast, worst", [(0.05, 0.15, "0.0500"), (0.15, 0.05, "0.0500")])
def test_hold_takes_the_worse_corner(slow, fast, worst):
    figures = values(flow_figures.figures(report(slow_hold=slow, fast_hold=fast), ""))
    assert figures["hold_slack_ns"] == worst


# -----------------------------------------------------------------------------
# Missing or garbled input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    report(skip=("setup", "fast", "all")),
    report(skip=("hold", "slow", "div_n")),
    report().replace("slack hold fast clk_div 1.9000", "slack hold fast clk_div none"),
    report().replace("slack setup slow all 1.0000", "slack setup slow all nan"),
    report(extra="slack setup slow all 0.5\n"),
    report(extra="Error: STA-1234 something went wrong\n"),
    report(power="-1e-3"),
    report(unbounded=2),
    report().replace("antenna_nets 0\n", ""),
    report().replace("design cells 2900 area_um2 30000.0 core_um2 90000.0\n", ""),
    report().replace("power typical 1.234e-03\n", ""),
    report().replace("period fast clk_div 3.25\n", ""),
    report(extra="period slow clk_div 5.0\n"),
    "",
])
def test_bad_report_fails(text):
    assert text != report()
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(text, "")


def test_garbled_drc_report_fails():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.figures(report(), "segmentation fault\n")


def test_missing_file_exits_non_zero(tmp_path):
    good = tmp_path / "report.txt"
    good.write_text(report())
    script = ROOT / "flow" / "flow_figures.py"
    done = subprocess.run([sys.executable, str(script), str(good), str(tmp_path / "none.rpt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "setup_slack_ns" not in done.stdout

    drc = tmp_path / "drc.rpt"
    drc.write_text(DRC_TWO)
    done = subprocess.run([sys.executable, str(script), str(good), str(drc)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "violations = 2" in done.stdout
