# =============================================================================
# flow_figures.py   Sign-off figures from the grifo_ctrl flow reports
# =============================================================================

import argparse
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
GROUPS = ("all", "PCLK", "ref_clk", "clk_div", "div_n")

SLACK = re.compile(r"slack (setup|hold) (\w+) (\w+) (\S+)")
ANTENNA = re.compile(r"antenna_nets (\d+)")
CROSSINGS = re.compile(r"unbounded_crossings (\d+)")
DESIGN = re.compile(r"design cells (\d+) area_um2 (\S+) core_um2 (\S+)")
POWER = re.compile(r"power typical (\S+)")
PERIOD = re.compile(r"period (\w+) clk_div (\S+)")


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


# -----------------------------------------------------------------------------
# Timing, antenna and power report
# -----------------------------------------------------------------------------

def read_report(text, name="report"):
    slacks = {}
    antenna = None
    power = None
    unbounded = None
    design = None
    periods = {}

    for index, line in enumerate(text.splitlines(), 1):
        where = f"{name}:{index}"
        line = line.strip()
        if not line:
            continue

        match = SLACK.fullmatch(line)
        if match:
            check, corner, group, value = match.groups()
            if corner not in CORNERS or group not in GROUPS:
                raise ReportError(f"{where}: unknown corner or group in {line!r}")
            key = (check, corner, group)
            if key in slacks:
                raise ReportError(f"{where}: {check} {corner} {group} given twice")
            if value == "none":
                raise ReportError(f"{where}: no {check} path for {group} at {corner}")
            slacks[key] = number(value, where)
            continue

        match = PERIOD.fullmatch(line)
        if match:
            corner, value = match.groups()
            if corner not in CORNERS or corner in periods:
                raise ReportError(f"{where}: unknown or repeated period in {line!r}")
            periods[corner] = number(value, where)
            continue

        match = ANTENNA.fullmatch(line)
        if match:
            if antenna is not None:
                raise ReportError(f"{where}: antenna count given twice")
            antenna = int(match.group(1))
            continue

        match = DESIGN.fullmatch(line)
        if match:
            if design is not None:
                raise ReportError(f"{where}: design size given twice")
            design = (int(match.group(1)), number(match.group(2), where), number(match.group(3), where))
            continue

        match = CROSSINGS.fullmatch(line)
        if match:
            if unbounded is not None:
                raise ReportError(f"{where}: crossing count given twice")
            unbounded = int(match.group(1))
            continue

        match = POWER.fullmatch(line)
        if match:
            if power is not None:
                raise ReportError(f"{where}: power given twice")
            power = number(match.group(1), where)
            continue

        raise ReportError(f"{where}: unparsed line {line!r}")

    for check in CHECKS:
        for corner in CORNERS:
            for group in GROUPS:
                if (check, corner, group) not in slacks:
                    raise ReportError(f"{name}: no {check} slack for {group} at {corner}")
    for corner in CORNERS:
        if corner not in periods:
            raise ReportError(f"{name}: no clk_div period at {corner}")
    if design is None:
        raise ReportError(f"{name}: no design size")
    if unbounded is None:
        raise ReportError(f"{name}: no crossing count")
    if unbounded:
        raise ReportError(f"{name}: {unbounded} paths between clocks have no crossing bound")
    if antenna is None:
        raise ReportError(f"{name}: no antenna count")
    if power is None:
        raise ReportError(f"{name}: no typical power")
    if power <= 0:
        raise ReportError(f"{name}: power {power} W is not positive")

    return slacks, antenna, power, design, periods


def worst(slacks, check):
    return min(value for (kind, _, _), value in slacks.items() if kind == check)


# -----------------------------------------------------------------------------
# Detailed routing DRC report
# -----------------------------------------------------------------------------

def count_drc(text, name="drc"):
    count = 0
    for index, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace():
            raise ReportError(f"{name}:{index}: unparsed line {line.strip()!r}")
    return count


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(report_text, drc_text):
    slacks, antenna, power, design, periods = read_report(report_text)
    drc = count_drc(drc_text)
    lines = [
        f"setup_slack_ns = {worst(slacks, 'setup'):.4f}",
        f"hold_slack_ns = {worst(slacks, 'hold'):.4f}",
        f"violations = {drc + antenna}",
        f"power_mw = {power * 1e3:.4f}",
    ]
    for (check, corner, group), value in sorted(slacks.items()):
        lines.append(f"note: {check} slack {corner} {group} {value:.4f} ns")
    for corner in CORNERS:
        lines.append(f"note: clk_div period {periods[corner]:.2f} ns at {corner}")
    lines.append(f"note: {drc} routing DRC violations, {antenna} antenna nets")
    lines.append(f"note: {design[0]} logic cells, {design[1]:.0f} um2 of {design[2]:.0f} um2 core")
    return lines


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("report")
    parser.add_argument("drc")
    options = parser.parse_args()
    try:
        lines = figures(read(options.report), read(options.drc))
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
