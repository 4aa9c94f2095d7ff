#!/usr/bin/env python3
# =============================================================================
# run_corner.py   Closed GRIFO loop at one corner
# =============================================================================

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import edges  # noqa: E402
import loop  # noqa: E402
from edges import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIBRARY = PDK / "libs.tech/combined/sky130.lib.spice"

# -----------------------------------------------------------------------------
# Loop constants
# -----------------------------------------------------------------------------

F_REF           = 50e6
REF_PEAK        = 0.5            # V, sine behind 50 ohm
ICP_NOMINAL     = 140e-6         # fine pump at code 16
KF_NOMINAL      = 0.2            # per volt of the frequency
FRAC_BITS       = 20
STEP_PHASE      = 0.5            # rad of the reference
SETTLE_RAD      = 0.01
STEPS_PER_CYCLE = 50
VC_LOW          = 0.4            # coarse range, low end
VC_HEADROOM     = 0.45           # coarse range, below VDD

# The ring model integrates its phase once per analog step, so its phase
# error grows with the step. At 0.5 ns it stays under 1 ps in lock.
SETTLE_TMAX     = 0.5e-9

# breakpoints around each reference crossing in the settling run
REFERENCE_MARKS = (-0.3e-9, 0.0, 0.3e-9, 0.6e-9, 0.9e-9)

# KLU and device bypass halve the CPU time of the whole-loop run against
# the default sparse solver, at the default tolerances.
OPTIONS = ".option method=trap klu bypass=1"

# The settling runs' lock figures and slow tail move with reltol. On the
# first drawn fine pump lock_ppm read 14.6 at tt at 1e-3 against 0.49 at
# 1e-4. On the present pump it reads 14.8 at 1e-4 and 13.8 at 1e-5, so the
# settling runs use the tolerance at which the figures stay put when it is
# tightened tenfold.
SETTLE_RELTOL   = 1e-4

# The frac mode's figures are means over 200 reference cycles, and its
# settling run takes ten times the default charge tolerance. Against the
# default at tt it gave lock_ppm 24.20 against 23.25 and spur_rejection_db
# 34.57 against 34.87 with 59166 time steps against 125974. The loop mode's
# figures come from 10 cycles and moved at that tolerance (lock_ppm 11.3
# against 14.8, lock_ps 7.7 against 2.5), so it keeps the default.
FRAC_CHGTOL     = 1e-13

# static pump currents, averaged over the second half of the run
PUMP_STOP       = 20e-9

# Override of SETTLE_RELTOL for a recording run at another tolerance. It is
# refused when CI is set.
RELTOL_VARIABLE = "GRIFO_SETTLE_RELTOL"
RELTOL_RANGE    = (1e-7, 1e-2)

# Override of the frac mode's ratio for a recording run at another ratio,
# refused when CI is set. The target and so the band follow from the ratio.
RATIO_VARIABLE  = "GRIFO_FRAC_RATIO"
RATIO_RANGE     = (10.0, 20.0)

# ten reference cycles on transistors, with the reference offset at some
OFFSET_RAD     = 0.1
OFFSET_PLAN    = (0, 0, 1, 1, 1, -1, -1, -1, 0, 0)
SHORT_CYCLES   = len(OFFSET_PLAN)
SHORT_ENABLE   = 1e-9
DETECTOR_LEAD  = 6e-9

# The pumps keep the fine ladder above its resting level in lock, and they
# are idle from the start of the transistor run to its first aligned edge.
FINE_NODES     = ("xana.vpump", "xana.xlpf.vlad", "xana.vfine")
EDGE_LEAD      = 0.2e-9          # pre-edge level read this far ahead of a reference edge
DECAY_BEGIN    = 5e-9            # the ladder's fast modes have died by then

BLOCKS     = ("refbuf", "bias", "pfd", "cp_fine", "cp_coarse", "lpf", "vco", "mmd", "outbuf")
SETTLING   = {"vco", "mmd"}
SLOW_CELLS = ("refbuf", "bias", "cp_fine", "cp_coarse", "lpf")

# The step lands a quarter period after the reference edge at 3 us, on the
# crest of the sine, so the source jumps by 60 mV and no edge is doubled.
MODES = {
    "loop": dict(target=1000e6, nint=20, nfrac=0, frac=False, stop=5e-6,
                 step=3e-6 + 0.25 / F_REF, lock_cycles=10),
    "frac": dict(target=715e6, nint=14, nfrac=round(0.3 * 2**FRAC_BITS), frac=True, stop=8e-6,
                 step=None, lock_cycles=200, chgtol=FRAC_CHGTOL),
}
MODES["behavioural"] = MODES["loop"]
MODES["whole"] = dict(MODES["loop"], stop=7e-6)


class RunError(Exception):
    pass


def settle_reltol(environment=os.environ):
    """The settling runs' reltol and whether it is the bench's own."""
    given = environment.get(RELTOL_VARIABLE)
    if given is None or given.strip() == "":
        return SETTLE_RELTOL, True
    if environment.get("CI") == "true":
        raise RunError(f"{RELTOL_VARIABLE} is for recording runs only, never in CI")
    try:
        value = float(given)
    except ValueError:
        raise RunError(f"{RELTOL_VARIABLE}={given!r} is not a number") from None
    low, high = RELTOL_RANGE
    if not (math.isfinite(value) and low <= value <= high):
        raise RunError(f"{RELTOL_VARIABLE}={given!r} is outside {low:g} to {high:g}")
    return value, value == SETTLE_RELTOL


def frac_mode(environment=os.environ):
    """The frac mode at the ratio of the override, and whether it is the bench's own."""
    given = environment.get(RATIO_VARIABLE)
    if given is None or given.strip() == "":
        return MODES["frac"], True
    if environment.get("CI") == "true":
        raise RunError(f"{RATIO_VARIABLE} is for recording runs only, never in CI")
    try:
        value = float(given)
    except ValueError:
        raise RunError(f"{RATIO_VARIABLE}={given!r} is not a number") from None
    low, high = RATIO_RANGE
    if not (math.isfinite(value) and low <= value <= high):
        raise RunError(f"{RATIO_VARIABLE}={given!r} is outside {low:g} to {high:g}")
    nint = math.floor(value)
    nfrac = round((value - nint) * 2**FRAC_BITS)
    if nfrac == 2**FRAC_BITS:
        nint, nfrac = nint + 1, 0
    ratio = nint + nfrac / 2**FRAC_BITS
    return dict(MODES["frac"], target=ratio * F_REF, nint=nint, nfrac=nfrac), False


def tolerance_words(value):
    """A tolerance as 1e-4 rather than 0.0001."""
    mantissa, exponent = f"{value:e}".split("e")
    return f"{mantissa.rstrip('0').rstrip('.')}e{int(exponent)}"


def note(text):
    print(f"note: {text}", flush=True)


# -----------------------------------------------------------------------------
# Corner and files
# -----------------------------------------------------------------------------

class Corner:
    def __init__(self, mode):
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build/runs/loop" / f"{mode}-{self.name}"
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        if self.header is None:
            if mode != "behavioural":
                raise RunError("SIGNOFF_HEADER is not set; run this through signoff sim")
            self.header = self.folder / "header.spice"
            self.header.write_text(f".lib {KIT_LIBRARY} tt\n.temp {self.temp}\n.param vdd={self.vdd}\n")
        if self.netlist is None and mode != "behavioural":
            raise RunError("SIGNOFF_NETLIST is not set; run this through signoff sim")
        for path in (self.header, self.netlist):
            if path is not None and not Path(path).is_file():
                raise RunError(f"{path}: no such file")
        if "SPICE_USERINIT_DIR" not in os.environ:
            (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
            os.environ["SPICE_USERINIT_DIR"] = str(self.folder)


# -----------------------------------------------------------------------------
# Netlist text
# -----------------------------------------------------------------------------

def drawn_cells(text):
    """Cells that signoff extracted from a layout, by the header it writes."""
    return sorted(set(re.findall(r"^\* (\S+), extracted by Magic$", text, re.MULTILINE)))


def source_words(corner):
    """Where the blocks of a run come from, for notes and plot titles."""
    drawn = drawn_cells(Path(corner.netlist).read_text()) if corner.netlist else []
    if not drawn:
        return "the schematic blocks"
    return f"the extracted {' and '.join(drawn)} and the other blocks' schematics"


def statements(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuits(text):
    """Every .subckt of a text as name: (ports, body statements)."""
    found, current = {}, None
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = without_parameters(line).split()[2:]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends" and current:
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(line)
    return found


PARAMETER = re.compile(r"""\w+\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|\S+)""")


def without_parameters(line):
    return PARAMETER.sub(" ", line).replace("params:", " ").replace("PARAMS:", " ")


def instance_cell(line):
    """Nodes and cell of an x line, parameters left out."""
    words = without_parameters(line).split()[1:]
    if not words:
        raise RunError(f"instance without a cell: {line}")
    return words[:-1], words[-1].lower()


def defined_cells(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def kit_cells(corner, texts):
    """The kit standard cells that the decks use and the netlist lacks, as one file."""
    wanted = set()
    for text in texts:
        wanted |= {name.lower() for name in re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)", text)}
    cells = Path(corner.netlist).read_text() if corner.netlist else ""
    wanted |= {name.lower() for name in re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)", cells)}
    wanted -= defined_cells(cells)
    library = KIT_CELLS.read_text()
    parts = []
    for name in sorted(wanted):
        found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", library)
        if not found:
            raise RunError(f"kit cell {name} is not in {KIT_CELLS}")
        parts.append(found[0])
    path = corner.folder / "kit.spice"
    path.write_text("* kit cells used by the loop decks\n" + "\n".join(parts) + "\n")
    return path


def count_mosfets(texts, top):
    """MOSFETs of top flattened through every subcircuit that the texts define."""
    cells = {}
    for text in texts:
        cells |= subcircuits(text)
    if top.lower() not in cells:
        raise RunError(f"no subcircuit {top} to count")
    memo = {}

    def count(name, trail):
        if name in memo:
            return memo[name]
        if name in trail:
            raise RunError(f"subcircuit {name} instantiates itself")
        total = 0
        for line in cells[name][1]:
            letter = line[0].lower()
            if letter == "m":
                total += 1
            elif letter == "x":
                _, cell = instance_cell(line)
                multiple = re.search(r"(?i)\bm\s*=\s*(\d+)", line)
                factor = int(multiple[1]) if multiple else 1
                if re.match(r"sky130_fd_pr__[np]fet", cell) or re.match(r"sky130_fd_pr__special_[np]fet", cell):
                    total += factor
                elif cell.startswith("sky130_fd_pr__"):
                    continue
                elif cell in cells:
                    total += factor * count(cell, trail | {name})
                else:
                    raise RunError(f"cell {cell} used in {name} is not defined")
        memo[name] = total
        return total

    return count(top.lower(), frozenset())


# -----------------------------------------------------------------------------
# Analog top with models
# -----------------------------------------------------------------------------

TOP = ROOT / "spice/grifo_ana.spice"
RING_NET = "vco_clk"
EVENT_NET = "vco_edge"


def top_netlist(corner, behavioural, parameters=None, name="grifo_ana_mixed.spice"):
    """grifo_ana as written, or a copy in which the named blocks are models.

    The ring and divider models are joined by an event net, so they are
    replaced together, and the output buffer's input is then held low.
    """
    if not behavioural:
        return TOP
    if not SETTLING <= set(behavioural):
        raise RunError("the ring and divider models are joined by an event net, so both must be models")
    parameters = parameters or {}
    text = TOP.read_text()
    lines = []
    done = set()
    inside = False
    for line in statements(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == "grifo_ana":
            inside = True
        elif words[0].lower() == ".ends":
            if inside:
                lines.append(f"rhold_{RING_NET} {RING_NET} vss 10k")
            inside = False
        elif inside and words[0][0].lower() == "x":
            nodes, cell = instance_cell(line)
            if cell in behavioural:
                if cell in SETTLING:
                    nodes = [EVENT_NET if node == RING_NET else node for node in nodes]
                extra = f" {parameters[cell]}" if cell in parameters else ""
                line = f"{words[0]} {' '.join(nodes)} {cell}_behavioural{extra}"
                done.add(cell)
        lines.append(line)
    missing = set(behavioural) - done
    if missing:
        raise RunError(f"no instance of {', '.join(sorted(missing))} in grifo_ana")
    path = corner.folder / name
    path.write_text("* grifo_ana with behavioural blocks\n" + "\n".join(lines) + "\n")
    return path


def check_settling(texts):
    """Refuse a settling deck in which a block other than the ring and divider is a model."""
    models = set()
    for text in texts:
        for line in statements(text):
            if line[0].lower() == "x":
                _, cell = instance_cell(line)
                if cell.endswith("_behavioural"):
                    models.add(cell[: -len("_behavioural")])
    other = models - SETTLING
    if other:
        raise RunError(f"the settling run allows only the ring and divider as models, not {', '.join(sorted(other))}")
    if models != SETTLING:
        raise RunError("the settling run needs the ring and divider models")


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

def run_tool(command, log):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=Path(log).parent)
    if done.returncode:
        raise RunError(f"{command[0]} failed with exit code {done.returncode}; see {log}")


ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit|is not an event node|"
                    r"Message: .*(failed to|cannot open|mismatched|not positive)", re.M)


def simulate(corner, name, deck, outputs=None):
    """Run one deck in batch mode and return its CPU seconds.

    Without outputs the deck's analysis goes to name.raw. A deck with its own
    control section names the files that it writes.
    """
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    if outputs is None:
        outputs = [f"{name}.raw"]
        command = ["ngspice", "-b", "-r", outputs[0], path.name]
    else:
        command = ["ngspice", "-b", path.name]
    for output in outputs:
        (corner.folder / output).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=corner.folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode or found:
        cause = found[0].strip() if found else f"exit code {done.returncode}"
        raise RunError(f"ngspice failed on {path.name} ({cause}); see {log}")
    for output in outputs:
        if not (corner.folder / output).is_file():
            raise RunError(f"ngspice wrote no {output}; see {log}")
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def cell_name(block, behavioural):
    return f"{block}_behavioural" if block in behavioural else block


def includes(corner, behavioural, top=None):
    lines = [f'.include "{corner.header}"']
    if corner.netlist:
        lines.append(f'.include "{corner.netlist}"')
    lines.append(f'.include "{ROOT}/spice/mmd.spice"')
    if behavioural:
        lines.append(f'.include "{ROOT}/model/behavioural.spice"')
    if top:
        lines.append(f'.include "{top}"')
    return lines


def finish(lines, corner, tran):
    """Put the kit cells that the deck and its project files use after the header."""
    text = "\n".join(lines)
    scanned = [text]
    for path in re.findall(r'(?m)^\.include "([^"]+)"', text):
        if path not in (str(corner.header), str(corner.netlist)):
            scanned.append(Path(path).read_text())
    kit = kit_cells(corner, scanned)
    return "\n".join([lines[0], f'.include "{kit}"', *lines[1:], *([tran] if tran else []), ".end", ""])


class Ports:
    """Instance lines written by port name, in the order of each cell's .subckt line."""

    def __init__(self, corner, behavioural):
        texts = [(ROOT / "spice/mmd.spice").read_text(), (ROOT / "model/behavioural.spice").read_text()]
        if corner.netlist:
            texts.append(Path(corner.netlist).read_text())
        self.cells = {}
        for text in texts:
            self.cells |= {name: ports for name, (ports, _) in subcircuits(text).items()}
        self.behavioural = behavioural

    def has(self, block, port):
        return port in self.cells.get(cell_name(block, self.behavioural), [])

    def line(self, name, block, nets, extra=""):
        cell = cell_name(block, self.behavioural)
        if cell not in self.cells:
            raise RunError(f"no subcircuit {cell}")
        missing = [port for port in self.cells[cell] if port not in nets]
        if missing:
            raise RunError(f"{name}: no net for port {', '.join(missing)} of {cell}")
        nodes = " ".join(nets[port] for port in self.cells[cell])
        return f"{name} {nodes} {cell}{(' ' + extra) if extra else ''}"


# -----------------------------------------------------------------------------
# Oscillator tuning curves
# -----------------------------------------------------------------------------

# Rings are enabled 1 ns into every run. Held by en through the operating
# point, they start from a known state instead of balancing at mid-rail.
START = "ven_{node} {node} 0 pwl(0 0 {time:.4g} 0 {rise:.4g} {vdd})"


def start(node, vdd, time=1e-9):
    return START.format(node=node, vdd=vdd, time=time, rise=time + 50e-12)


def bias_lines(ports, index):
    nets = {"en": "vdd", "ibias_cp": f"ibcp{index}", "ibias_vco": f"ibvco{index}",
            "ibias_rep": f"ibrep{index}", "vdd": "vdd", "vss": "0"}
    lines = [ports.line(f"xbias{index}", "bias", nets), f"rbias_cp{index} ibcp{index} 0 50k"]
    if ports.has("bias", "ibias_rep"):
        lines.append(f"rbias_rep{index} ibrep{index} 0 50k")
    return lines


def load_lines(ports, index, clk, mode, output="en", divider=False):
    """The ring's real loads: divider, output buffer and wire.

    Without divider only the divider's first cell is placed, dividing by two,
    to keep the run short.
    """
    levels = " ".join("vdd" if bit else "0" for bit in bits(mode["nint"], 5))
    if divider:
        first = f"xmmd{index} {clk} {levels} en fdiv{index} vdd 0 mmd"
    else:
        first = f"xgate{index} {clk} 0 0 gate_mod{index} gate{index} vdd 0 div23_tspc"
    return [first,
            ports.line(f"xout{index}", "outbuf", {"in": clk, "en": output, "out": f"out{index}",
                                                  "vdd": "vdd", "vss": "0"}),
            f"cout{index} out{index} 0 0.2p",
            f"cwire{index} {clk} 0 20f"]


def vco_line(ports, index, coarse, fine, levels, clk):
    band = dict(zip(("band3", "band2", "band1", "band0"), levels))
    return ports.line(f"xvco{index}", "vco", {"vcoarse": coarse, "vfine": fine, **band, "en": "en",
                                               "ibias": f"ibvco{index}", "clk": clk, "vdd": "vdd", "vss": "0"})


# The band code slows the ring at every vcoarse, so the band chosen is one
# of the two whose frequencies at VDD/2 straddle the target. These bands
# are swept first and then the bands between the pair of them that
# straddles it, 8 of the 16 unless the swept bands are out of order, when
# every band is swept. A band's run does not depend on the bands run
# before it (its raw file matched byte for byte at tt), so the chosen band
# and its curve are those of the full sweep.
FIRST_BANDS = (0, 5, 10, 15)
BANDS       = 16


def tuning_curves(corner, mode, bands=range(BANDS), name="tuning"):
    """Frequency against vcoarse for the given bands, one loaded ring swept band by band.

    The rings are run one at a time. Sixteen free-running rings in one deck
    would put an edge somewhere at almost every instant and keep the time
    step small for all of them.
    """
    vdd = corner.vdd
    ports = Ports(corner, set())
    ramp_start, ramp_stop = 10e-9, 50e-9
    low, high = 0.3, vdd - 0.3
    lines = [f"* GRIFO ring tuning at {corner.name}", *includes(corner, set()),
             f"vdd vdd 0 {vdd}", start("en", vdd), f"vfine vfine 0 {vdd / 2}",
             f"vcoarse vcoarse 0 pwl(0 {low} {ramp_start} {low} {ramp_stop} {high})",
             *(f"vband{bit} band{bit} 0 0" for bit in (3, 2, 1, 0)),
             *bias_lines(ports, 0),
             vco_line(ports, 0, "vcoarse", "vfine", ("band3", "band2", "band1", "band0"), "clk"),
             *load_lines(ports, 0, "clk", mode, output="0"),
             ".save time v(clk)", OPTIONS, ".control"]
    step = 1 / (STEPS_PER_CYCLE * 1.8e9)
    for band in bands:
        lines += [f"alter vband{3 - index} dc={vdd if bit else 0}" for index, bit in enumerate(bits(band, 4))]
        lines += [f"tran 10p {ramp_stop:.4g} 0 {step:.4g}", f"write tuning_band{band}.raw v(clk)"]
    lines.append(".endc")
    deck = finish(lines, corner, "")
    cpu = simulate(corner, name, deck, outputs=[f"tuning_band{band}.raw" for band in bands])
    curves = {}
    for band in bands:
        vectors = edges.read(corner.folder / f"tuning_band{band}.raw")
        rise = edges.crossings(vectors["time"], edges.vector(vectors, "v(clk)"), vdd / 2, "rise")
        rise = rise[rise > ramp_start]
        if len(rise) < 10:
            note(f"band {band} does not oscillate on the ramp")
            continue
        centre = 0.5 * (rise[1:] + rise[:-1])
        frequency = 1 / np.diff(rise)
        coarse = low + (high - low) * (centre - ramp_start) / (ramp_stop - ramp_start)
        curves[band] = (coarse, frequency)
    return curves, cpu


def middle_frequencies(curves, vdd):
    """Each band's frequency at VDD/2 on its coarse input."""
    middle = {}
    for band, (coarse, frequency) in sorted(curves.items()):
        order = np.argsort(coarse)
        middle[band] = float(np.interp(vdd / 2, coarse[order], frequency[order]))
    return middle


def bands_between(curves, swept, target, vdd, bands=BANDS):
    """Bands still to sweep: those between the swept bands that straddle target at VDD/2.

    A band that does not oscillate counts as the slowest. Every band left is
    wanted when the swept bands do not slow down in the order of their code.
    """
    left = [band for band in range(bands) if band not in swept]
    middle = {band: 0.0 for band in swept} | middle_frequencies(curves, vdd)
    order = sorted(middle)
    if not all(middle[low] > middle[high] or middle[low] == middle[high] == 0 for low, high in zip(order, order[1:])):
        return left
    faster = [band for band in order if middle[band] >= target]
    slower = [band for band in order if middle[band] < target]
    low = faster[-1] if faster else -1
    high = slower[0] if slower else bands
    return [band for band in left if low < band < high]


def band_curves(corner, mode):
    """Tuning curves of the bands that the band choice can pick, and their CPU seconds."""
    curves, cpu = tuning_curves(corner, mode, FIRST_BANDS)
    swept = set(FIRST_BANDS)
    for name in ("tuning_more", "tuning_rest"):
        more = bands_between(curves, swept, mode["target"], corner.vdd)
        if not more:
            break
        found, more_cpu = tuning_curves(corner, mode, more, name)
        curves |= found
        swept |= set(more)
        cpu += more_cpu
    return curves, cpu


def choose_band(curves, target, vdd):
    """The band that reaches target nearest to VDD/2 on its coarse input."""
    best = None
    for band, (coarse, frequency) in curves.items():
        inside = (coarse >= VC_LOW) & (coarse <= vdd - VC_HEADROOM)
        if not np.any(inside) or not frequency[inside].min() <= target <= frequency[inside].max():
            continue
        order = np.argsort(frequency[inside])
        needed = float(np.interp(target, frequency[inside][order], coarse[inside][order]))
        if best is None or abs(needed - vdd / 2) < abs(best[1] - vdd / 2):
            best = (band, needed)
    if best is None:
        ranges = ", ".join(f"{band}: {f.min() / 1e6:.0f}-{f.max() / 1e6:.0f}" for band, (_, f) in curves.items())
        raise RunError(f"no band reaches {target / 1e6:.0f} MHz inside the coarse range (MHz {ranges})")
    return best


# -----------------------------------------------------------------------------
# Ring gains, divider delay and pump currents
# -----------------------------------------------------------------------------

def pump_nets(up, window, held, trims, ibias):
    nets = {"up": up, "dn": "0", "window": window, "cal_up": "0", "cal_dn": "0", "vpump": held,
            "vdd": "vdd", "vss": "0", "ibias": ibias}
    nets |= {f"trim{4 - index}": level for index, level in enumerate(trims)}
    return nets


def gains(corner, mode, band, coarse):
    """The ring's line at the operating point and the divider's delay.

    Five loaded rings run side by side: vcoarse and vfine each 50 mV either
    side, and one at the point with the whole transistor divider as its load.
    """
    vdd, delta = corner.vdd, 0.05
    ports = Ports(corner, set())
    points = [(coarse - delta, vdd / 2), (coarse + delta, vdd / 2),
              (coarse, vdd / 2 - delta), (coarse, vdd / 2 + delta), (coarse, vdd / 2)]
    levels = tuple("vdd" if bit else "0" for bit in bits(band, 4))
    lines = [f"* GRIFO ring gain and divider delay at {corner.name}", *includes(corner, set()),
             f"vdd vdd 0 {vdd}", start("en", vdd)]
    for index, (vc, vf) in enumerate(points):
        lines += [f"vc{index} vc{index} 0 {vc:.5f}", f"vf{index} vf{index} 0 {vf:.5f}",
                  *bias_lines(ports, index),
                  vco_line(ports, index, f"vc{index}", f"vf{index}", levels, f"clk{index}")]
        lines += load_lines(ports, index, f"clk{index}", mode, divider=index == 4)
    lines.append(".ic " + " ".join(f"v({node})={value:.5f}"
                                   for node, value in register_state(mode["nint"], vdd, "xmmd4").items()))
    lines.append(".save time " + " ".join(f"v(clk{index})" for index in range(5)) + " v(fdiv4)")
    stop = 55e-9 + 2 * mode["nint"] / mode["target"]
    step = 1 / (STEPS_PER_CYCLE * mode["target"] * 1.2)
    deck = finish(lines, corner, f"{OPTIONS}\n.tran 10p {stop} 0 {step:.4g}")
    cpu = simulate(corner, "gain", deck)
    vectors = edges.read(corner.folder / "gain.raw")
    time = vectors["time"]
    frequency, rings = [], []
    for index in range(5):
        rise = edges.crossings(time, edges.vector(vectors, f"v(clk{index})"), vdd / 2, "rise")
        rings.append(rise)
        rise = rise[rise > 20e-9]
        edges.need(rise, 10, f"ring at point {index} of the gain run")
        frequency.append((len(rise) - 1) / (rise[-1] - rise[0]))
    low, high = frequency[0], frequency[1]
    if high <= low:
        raise RunError("ring frequency does not rise with vcoarse")
    preset = coarse - delta + 2 * delta * (mode["target"] - low) / (high - low)
    kf = (frequency[3] - frequency[2]) / (2 * delta)
    if kf <= 0:
        raise RunError("ring frequency does not rise with vfine")

    # The divider starts with its register loaded but its cells in any state,
    # so its first cycles may miscount. The first edge that starts a whole
    # count is kept, with its delay after the ring edge that ends a count and
    # its place in ring cycles from the ring's first edge.
    divider = edges.crossings(time, edges.vector(vectors, "v(fdiv4)"), vdd / 2, "rise")
    ring = edges.need(rings[4], 20, "ring with the divider in the gain run")
    divider = edges.need(divider[divider > ring[0]], 2, "divider in the gain run")
    place, whole = whole_counts(ring, divider, mode["nint"])
    steady = divider[whole[0]]
    fit = dict(preset=preset, kf=kf, kc=(high - low) / (2 * delta),
               divider_delay=edges.divider_delay(ring, divider[whole]),
               divider_cycles=float(place[whole[0]]), ring_start=float(ring[0] - 1e-9))
    note(f"first whole divider count starts at {steady * 1e9:.2f} ns in the gain run")
    return fit, cpu


def pump_currents(corner, mode, coarse):
    """Static currents of both pumps into held nodes: up, offset and idle."""
    vdd = corner.vdd
    ports = Ports(corner, set())
    lines = [f"* GRIFO pump currents at {corner.name}", *includes(corner, set()), f"vdd vdd 0 {vdd}"]
    trims = ("vdd", "0", "0", "0", "0")
    for name, (up, window) in {"up": ("vdd", "0"), "offset": ("0", "vdd"), "idle": ("0", "0")}.items():
        lines += [f"vp_{name} vp_{name} 0 {vdd / 2}",
                  ports.line(f"xcp_{name}", "cp_fine", pump_nets(up, window, f"vp_{name}", trims,
                                                                 f"ibp_rep_{name}"))]
        if ports.has("cp_fine", "ibias"):
            nets = {"en": "vdd", "ibias_cp": f"ibp_cp_{name}", "ibias_vco": f"ibp_vco_{name}",
                    "ibias_rep": f"ibp_rep_{name}", "vdd": "vdd", "vss": "0"}
            lines += [ports.line(f"xbp_{name}", "bias", nets), f"rbp_cp_{name} ibp_cp_{name} 0 50k",
                      f"rbp_vco_{name} ibp_vco_{name} 0 50k", f"cbp_rep_{name} ibp_rep_{name} 0 20f"]
    for name, (up, window) in {"up": ("vdd", "0"), "offset": ("0", "vdd"), "idle": ("0", "0")}.items():
        nets = {"en": "vdd", "ibias_cp": f"ibq_{name}", "ibias_vco": f"ibq_spare_{name}",
                "ibias_rep": f"ibq_rep_{name}", "vdd": "vdd", "vss": "0"}
        lines += [f"vq_{name} vq_{name} 0 {coarse:.5f}", ports.line(f"xbq_{name}", "bias", nets),
                  f"rbq_{name} ibq_spare_{name} 0 50k", f"rbq_rep_{name} ibq_rep_{name} 0 50k",
                  ports.line(f"xcq_{name}", "cp_coarse",
                             {"up": up, "dn": "0", "window": window, "en": "vdd", "preset": "0",
                              "ibias": f"ibq_{name}", "vcoarse": f"vq_{name}", "vc_low": f"low_{name}",
                              "vc_high": f"high_{name}", "vdd": "vdd", "vss": "0"})]
    names = ("vp_up", "vp_offset", "vp_idle", "vq_up", "vq_offset", "vq_idle")
    lines.append(".save time " + " ".join(f"i({name})" for name in names))
    deck = finish(lines, corner, f"{OPTIONS} xmu=0.45\n.tran 10p {PUMP_STOP:g}")
    cpu = simulate(corner, "pumps", deck)
    vectors = edges.read(corner.folder / "pumps.raw")

    # Plain trap rings on the holding sources from one time point to the
    # next, by 4.4 uA on the fine pump at tt, so the currents are damped
    # (xmu) and averaged over the second half of the run, not read at its
    # last point.
    time = vectors["time"]
    span = time >= PUMP_STOP / 2
    if np.count_nonzero(span) < 2:
        raise RunError("the pump currents deck gave too few time points to average")
    # current that the pump drives into the held node enters the source's + end
    current = {}
    for name in names:
        value = edges.vector(vectors, f"i({name})")
        current[name] = float(np.trapezoid(value[span], time[span]) / (time[span][-1] - time[span][0]))
    icp = current["vp_up"] - current["vp_idle"]
    offset = current["vp_idle"] - current["vp_offset"]
    if icp <= 0 or offset <= 0:
        raise RunError(f"fine pump gives up {icp * 1e6:.1f} uA and offset {offset * 1e6:.1f} uA at code 16")
    coarse_up = current["vq_up"] - current["vq_idle"]
    coarse_offset = current["vq_idle"] - current["vq_offset"]
    if coarse_up <= 0 or coarse_offset <= 0:
        raise RunError(f"coarse pump gives up {coarse_up * 1e6:.1f} uA and offset {coarse_offset * 1e6:.1f} uA")
    return dict(icp=icp, offset=offset, coarse_up=coarse_up, coarse_offset=coarse_offset), cpu


def trim_code(mode, fit):
    """The trim code that brings Icp times kf to its nominal product."""
    return min(max(round(16 * ICP_NOMINAL * KF_NOMINAL * mode["target"] / (fit["icp"] * fit["kf"])), 1), 31)


def behavioural_fit(corner, mode):
    """Presets of the all-behavioural deck, from its models' own band table."""
    vdd, target = corner.vdd, mode["target"]
    bands = [330e6 * (1600 / 330) ** ((15 - band) / 15) for band in range(16)]
    band = min(range(16), key=lambda index: abs(np.log(target / bands[index])))
    preset = vdd / 2 + (target / bands[band] - 1) / 0.45
    return band, dict(preset=preset, kf=0.2 * bands[band], kc=0.45 * bands[band], icp=ICP_NOMINAL,
                      offset=ICP_NOMINAL, code=16, coarse_up=20e-6, coarse_offset=20e-6,
                      divider_delay=300e-12, divider_cycles=0, ring_start=0.0)


# -----------------------------------------------------------------------------
# Whole loop
# -----------------------------------------------------------------------------

MASH_FILE = "spice/mash_cosim.spice"


def reference_crossings(stop, changes):
    """Rising zero crossings of the reference sine up to stop, with its phase changes."""
    omega = 2 * np.pi * F_REF
    crossings, cycle = [], 0
    while True:
        phase = 0.0
        for when, value in sorted(changes):
            if when <= 0 or (2 * np.pi * cycle - phase - value) / omega > when:
                phase += value
        time = (2 * np.pi * cycle - phase) / omega
        if time > stop:
            return np.array(crossings)
        if time > 0:
            crossings.append(time)
        cycle += 1


def reference_marks(stop, changes):
    """A source whose corners are breakpoints around every reference crossing.

    The reference buffer turns the sine into an edge within a nanosecond of
    its zero crossing. Stepped over with the settling run's long steps, that
    edge lands up to 0.3 ns off, so breakpoints 0.3 ns apart there cut the
    step down before the buffer switches.
    """
    points = []
    for crossing in reference_crossings(stop, changes):
        points += [crossing + offset for offset in REFERENCE_MARKS]
    points = [point for point in points if 0 < point < stop]
    corners = " ".join(f"{point:.6g} {1e-3 * (index % 2):g}" for index, point in enumerate(points))
    return [f"vmark mark 0 pwl(0 0 {corners})", "rmark mark 0 1meg"]


def reference_phase(changes):
    """Source phase terms for (time, radians) changes of the reference, a change at 0 being a constant."""
    return "".join((f" + {value:.6g}" if when <= 0 else f" + {value:.6g}*u(time-{when:.6g})")
                   for when, value in changes if value)


def loop_deck(corner, mode, top, behavioural, band, fit, stop, tmax, enable, detector,
              changes=(), initial=None, save=(), control=None, use_mash=True, marks=False, options=OPTIONS):
    vdd = corner.vdd
    lines = [f"* GRIFO closed loop at {corner.name}", *includes(corner, behavioural, top)]
    mash = ROOT / MASH_FILE
    if use_mash:
        if not mash.is_file():
            raise RunError(f"{MASH_FILE} is missing, so the modulator can't be in the loop")
        lines.append(f'.include "{mash}"')

    lines += ["", "* supplies", f"vana vdd_ana 0 {vdd}", f"vdig vdd_dig 0 {vdd}"]
    lines += ["", "* reference",
              f"bref ref_src 0 v = {REF_PEAK}*sin(6.283185307*{F_REF:g}*time{reference_phase(changes)})",
              "rref ref_src ref_in 50"]
    if marks:
        lines += reference_marks(stop, changes)

    # every static control from its own tie cell
    static = {"pll_en": 1, "pump_en": 1, "window_en": int(mode["frac"]),
              "cal_up": 0, "cal_dn": 0, "preset": 0}
    static |= {f"band{3 - index}": bit for index, bit in enumerate(bits(band, 4))}
    static |= {f"trim{4 - index}": bit for index, bit in enumerate(bits(fit["code"], 5))}
    if not use_mash:
        static |= {f"div_n{4 - index}": bit for index, bit in enumerate(bits(mode["nint"], 5))}
    lines += ["", "* static controls"]
    for name, bit in static.items():
        high, low = (name, f"{name}_spare") if bit else (f"{name}_spare", name)
        lines.append(f"xtie_{name} 0 0 vdd_dig vdd_dig {high} {low} sky130_fd_sc_hd__conb_1")
    lines += ["", "* ring, divider, output and detector enabled after the operating point",
              start("ring_start", vdd, enable),
              "xring_start ring_start 0 0 vdd_dig vdd_dig ana_en sky130_fd_sc_hd__buf_2",
              start("detector_start", vdd, detector),
              "xdetector_start detector_start 0 0 vdd_dig vdd_dig pfd_en sky130_fd_sc_hd__buf_2"]
    lines += ["", "* analog top",
              "xana vdd_ana 0 pll_en ref_in clk_out ref_clk clk_div ana_en pfd_en pump_en",
              "+ div_n4 div_n3 div_n2 div_n1 div_n0 band3 band2 band1 band0",
              "+ trim4 trim3 trim2 trim1 trim0 window_en cal_up cal_dn preset",
              "+ late early vc_low vc_high grifo_ana",
              "cout clk_out 0 0.2p"]
    lines += ["", "* logic inputs as loads"]
    for name in ("ref_clk", "late", "early", "vc_low", "vc_high"):
        lines.append(f"xload_{name} {name} 0 0 vdd_dig vdd_dig load_{name} sky130_fd_sc_hd__inv_1")
    if use_mash:
        lines += ["", "* modulator", *mash_lines(corner, mode)]

    initial = initial or {}
    initial = {"xana.vcoarse": fit["preset"], "xana.vfine": vdd / 2, "xana.vpump": vdd / 2} | initial
    if "mmd" not in behavioural and not use_mash:
        initial |= register_state(mode["nint"], vdd)
    lines += ["", "* start", ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in initial.items())]
    lines.append(".save time v(xana.ref) v(clk_div) v(xana.vcoarse) v(xana.vfine) v(xana.vpump) i(vana) "
                 "v(xana.up) v(xana.dn) " + " ".join(save))
    # ngspice lowers trtol from 7 to 1 for the whole circuit when any XSPICE
    # device is present, which doubles the time points of the transistor
    # cells. xtrtol keeps the default that every block bench runs with.
    control = control or ["write loop.raw"]
    tran = "\n".join([".control", "set xtrtol=7", f"tran 10p {stop:.6g} 0 {tmax:.4g}", *control, ".endc"])
    return finish(lines, corner, f"{options}\n{tran}")


def mash_lines(corner, mode):
    """The modulator through d_cosim, compiled into the run folder for a lower-case path."""
    target = corner.folder / "grifo_mash_cosim.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(target), str(ROOT / "rtl/grifo_mash_cosim.sv"),
              str(ROOT / "rtl/grifo_mash.sv")], corner.folder / "iverilog.log")
    settings = (f'"+nint={mode["nint"]}" "+nfrac={mode["nfrac"]}" "+frac_en={int(mode["frac"])}" '
                f'"+dither=0"')
    return [".model grifo_mash_rtl d_cosim simulation=\"ivlng\" delay=700p",
            f'+ sim_args=["./grifo_mash_cosim.vvp" {settings}]',
            "xmash clk_div div_n4 div_n3 div_n2 div_n1 div_n0 vdd_dig 0 mash_cosim"]


def check_modulator(corner, name):
    if "note: grifo_mash_cosim" not in (corner.folder / f"{name}.log").read_text(errors="replace"):
        raise RunError(f"the modulator never started; see {name}.log")


# -----------------------------------------------------------------------------
# Settling run
# -----------------------------------------------------------------------------

def slow_nodes(corner):
    """Internal nodes of the cells whose state the transistor run starts from."""
    instances = {}
    for line in statements(TOP.read_text()):
        if line[0].lower() == "x":
            instances[instance_cell(line)[1]] = line.split()[0].lower()
    cells = subcircuits(Path(corner.netlist).read_text()) if corner.netlist else {}
    nodes = []
    for cell in SLOW_CELLS:
        if cell not in cells or cell not in instances:
            continue
        ports, body = cells[cell]
        inner = set()
        for line in body:
            letter = line[0].lower()
            if letter == "x":
                inner.update(instance_cell(line)[0])
            elif letter in "rcm":
                words = without_parameters(line).split()
                inner.update(words[1:5] if letter == "m" else words[1:3])
        inner -= set(ports) | {"0", "gnd"}
        nodes += [f"xana.{instances[cell]}.{node}" for node in sorted(inner)]
    return nodes


# enables of a run that starts from the presets
RING_ENABLE     = 1e-9
DETECTOR_ENABLE = 41e-9


SOLVER_COUNTS = {"accepted": "Accepted timepoints", "rejected": "Rejected timepoints",
                 "iterations": "Transient iterations"}


def solver_counts(text):
    """Accepted and rejected time steps and Newton iterations that rusage printed after a transient."""
    counts = {}
    for name, label in SOLVER_COUNTS.items():
        found = re.findall(rf"^\s*{label}\s*=\s*(\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise RunError(f"the settling run's log gives {len(found)} lines of {label!r}, not one")
        counts[name] = int(found[0])
    return counts


def settle_options(mode, reltol):
    """Tolerances of a mode's settling run as option words."""
    words = f"reltol={reltol:g}"
    if mode.get("chgtol"):
        words += f" chgtol={mode['chgtol']:g}"
    return words


def settling_run(corner, mode, band, fit, behavioural, reltol=SETTLE_RELTOL):
    """The loop with the ring and divider as models fitted at the corner, every other block on transistors."""
    vdd = corner.vdd
    parameters = {"vco": f"fcentre={mode['target']:.6g} vcentre={fit['preset']:.5f} "
                         f"kc={fit['kc']:.6g} kf={fit['kf']:.6g}",
                  "mmd": f"delay={max(fit['divider_delay'] - 21e-12, 1e-12):.4g}"}
    if behavioural == set(BLOCKS):
        parameters["vco"] = ""
    top = top_netlist(corner, behavioural, parameters, "grifo_ana_settling.spice")
    changes = [(mode["step"], STEP_PHASE)] if mode["step"] else []
    save = [f"v({node})" for node in (slow_nodes(corner) if behavioural == SETTLING else [])]
    control = ["rusage accept rejected traniter", "write settle.raw",
               f"eprint xana.{EVENT_NET} > settle_ring.txt"]
    deck = loop_deck(corner, mode, top, behavioural, band, fit, mode["stop"], SETTLE_TMAX,
                     enable=RING_ENABLE, detector=DETECTOR_ENABLE, changes=changes, save=save, control=control,
                     marks=True, options=f"{OPTIONS} {settle_options(mode, reltol)}")
    if behavioural == SETTLING:
        check_settling([deck, top.read_text()])
    cpu = simulate(corner, "settle", deck, outputs=["settle.raw", "settle_ring.txt"])
    check_modulator(corner, "settle")
    counts = solver_counts((corner.folder / "settle.log").read_text(errors="replace"))
    vectors = edges.read(corner.folder / "settle.raw")
    ring = edges.read_events(corner.folder / "settle_ring.txt")
    return vectors, ring, cpu, counts


def edge_trains(corner, mode, vectors, ring, stop):
    vdd = corner.vdd
    time = vectors["time"]
    if time[-1] < stop * 0.999:
        raise MeasurementError(f"the run stopped at {time[-1] * 1e6:.3f} us")
    ref = edges.crossings(time, edges.vector(vectors, "v(xana.ref)"), vdd / 2, "rise")
    div = edges.crossings(time, edges.vector(vectors, "v(clk_div)"), vdd / 2, "rise")
    for name, train, period in (("oscillator", ring, 1 / mode["target"]), ("reference", ref, 1 / F_REF),
                                ("divider", div, 1 / F_REF)):
        edges.need(train, 12, name)
        if time[-1] - train[-1] > 3 * period:
            raise MeasurementError(f"the {name} stops at {train[-1] * 1e6:.3f} us")
    return ring, ref, div


def lock_span(trains, cycles):
    """First and last reference edge of the last cycles periods that every train covers."""
    vco, ref, div = trains
    usable = ref[ref <= min(div[-1], vco[-1])]
    edges.need(usable, cycles + 1, "reference edges in the lock span")
    return usable[-cycles - 1], usable[-1]


def lock_figures(corner, mode, vectors, trains):
    """Lock and spur over the last lock_cycles reference periods."""
    vco, ref, div = trains
    cycles = mode["lock_cycles"]
    figures, notes = {}, []
    begin, end = lock_span(trains, cycles)
    if mode["frac"]:
        # The divider edges carry the modulator's own phase steps of up to two
        # oscillator periods, so the mean frequency is taken from the oscillator.
        ratio = mode["nint"] + mode["nfrac"] / 2**FRAC_BITS
        figures["lock_ppm"] = abs(edges.frequency_error_ppm(vco, ref, cycles, ratio))
        notes.append(f"divider-edge error over the same span {edges.frequency_error_ppm(div, ref, cycles):+.1f} ppm")
    else:
        figures["lock_ppm"] = abs(edges.frequency_error_ppm(div, ref, cycles))
        figures["lock_ps"] = edges.delay_spread(ref, div, cycles) * 1e12
        _, delay = edges.delays(ref, div)
        notes.append(f"reference-to-divider delay in lock {delay[-cycles:].mean() * 1e9:.3f} ns")
    figures["spur_rejection_db"] = -edges.spur_dbc(vco, F_REF, begin, end)
    return figures, notes


def step_figures(trains, step):
    """Peak and settling time of the step; a settling time that can't be had is left out."""
    vco, ref, div = trains
    peak = edges.step_peak(vco, ref, step, 0.5e-6)
    figures = {"step_peak_mhz": abs(peak) / 1e6}
    notes = [f"step peak is {'above' if peak > 0 else 'below'} the locked frequency"]
    try:
        figures["step_settle_us"] = edges.settling_time(ref, div, step, 1 / F_REF, SETTLE_RAD, 10) * 1e6
    except MeasurementError as error:
        notes.append(f"step_settle_us not measured: {error}")
    return figures, notes


class EndState:
    """The settling run's end: slow node voltages, lock delay and reference buffer state.

    Slow nodes (filter, bias, on-levels) take their mean over the last
    reference cycle. The reference buffer's nodes follow the sine, and its
    input coupling capacitor takes microseconds to charge, so they take
    their values at the instant of the last cycle whose reference phase
    matches the phase that a run starts with.
    """

    def __init__(self, mode, vectors, trains):
        vco, ref, div = trains
        self.vectors = vectors
        time = vectors["time"]
        last = (time >= ref[-2]) & (time <= ref[-1])
        self.slow, self.buffer = {}, []
        for name, values in vectors.items():
            match = re.fullmatch(r"v\((xana\..+)\)", name)
            if not match or match[1] == "xana.ref":
                continue
            if match[1].startswith("xana.xrefbuf."):
                self.buffer.append(match[1])
            elif np.ptp(values[last]) < 0.02 or match[1] in ("xana.vcoarse", "xana.vfine", "xana.vpump"):
                self.slow[match[1]] = float(values[last].mean())
        _, delay = edges.delays(ref, div)
        self.lock_delay = float(delay[-10:].mean())
        edges.need(ref, 12, "reference edges of the settling run")
        self.before_edge = {node: float(np.interp(ref[-10:] - EDGE_LEAD, time, vectors[f"v({node})"]).mean())
                            for node in FINE_NODES if f"v({node})" in vectors}
        self.lock_steps = edges.fine_steps(time, edges.vector(vectors, "v(xana.vfine)"), ref[-11:-1])
        self.end_phase = 2 * np.pi * F_REF * time[-1] + (STEP_PHASE if mode["step"] else 0.0)
        # the buffer's delay from the sine's rising zero crossing, after the step
        shift = (STEP_PHASE if mode["step"] else 0.0) / (2 * np.pi * F_REF)
        self.reference_delay = float(np.median((ref[-10:] + shift) % (1 / F_REF)))

    def at_phase(self, phase):
        """Every node to set for a run whose reference starts at phase."""
        time = self.vectors["time"]
        when = time[-1] - ((self.end_phase - phase) % (2 * np.pi)) / (2 * np.pi * F_REF)
        state = dict(self.slow)
        for node in self.buffer:
            state[node] = float(np.interp(when, time, self.vectors[f"v({node})"]))
        return state


# -----------------------------------------------------------------------------
# Ten reference cycles on transistors
# -----------------------------------------------------------------------------

def idle_decay(time, value, begin=DECAY_BEGIN):
    """Resting level and time constant of a node that decays on its own after begin.

    The node is fitted with level + amplitude exp(-t / tau), level and
    amplitude by least squares at each tau of a search over 1 ns to 10 us.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = time >= begin
    if inside.sum() < 20 or time[-1] - begin < 10e-9:
        raise MeasurementError("too short a record to fit the fine node's idle decay")
    span, level_values = time[inside] - begin, value[inside]

    def fit(tau):
        design = np.column_stack([np.ones_like(span), np.exp(-span / tau)])
        solution = np.linalg.lstsq(design, level_values, rcond=None)[0]
        return float(np.sqrt(np.mean((design @ solution - level_values) ** 2))), solution

    taus = np.geomspace(1e-9, 10e-6, 400)
    best = int(np.argmin([fit(tau)[0] for tau in taus]))
    if best in (0, len(taus) - 1):
        raise MeasurementError("the fine node's idle decay has no time constant inside 1 ns to 10 us")
    taus = np.geomspace(taus[best - 1], taus[best + 1], 200)
    errors = [fit(tau)[0] for tau in taus]
    tau = float(taus[int(np.argmin(errors))])
    residual, (level, amplitude) = fit(tau)
    if residual > 0.05 * abs(amplitude) + 50e-6:
        raise MeasurementError(f"the fine node's idle decay is not one exponential "
                               f"({residual * 1e3:.2f} mV rms off the fit)")
    return float(level), tau


def precharge(target, level, tau, idle):
    """Fine ladder levels that decay onto target after idle seconds towards level."""
    if not (tau > 0 and idle >= 0):
        raise MeasurementError("precharge needs a positive time constant and idle time")
    return {node: level + (value - level) * math.exp(idle / tau) for node, value in target.items()}

# Node names inside the kit's dfxtp_1: master pair, then slave pair (Q follows
# the slave's first node).
REGISTER_FLOPS = (("xr4", "n4"), ("xr3", "p3"), ("xr2", "p2"), ("xr1", "p1"), ("xr0", "p0"))


def register_state(ratio, vdd, divider="xana.xmmd"):
    """The divider's modulus register holding ratio, as it does in lock.

    The register powers up with arbitrary content, and a step from below 9
    to 16 or more, which the modulator never makes, can miscount for several
    cycles, so a run started in lock starts with the register loaded.
    """
    state = {}
    for (flop, output), bit in zip(REGISTER_FLOPS, bits(ratio, 5)):
        high, low = (vdd, 0.0) if bit else (0.0, vdd)
        state |= {f"{divider}.{output}": high, f"{divider}.{flop}.a_891_413#": high,
                  f"{divider}.{flop}.a_1059_315#": low, f"{divider}.{flop}.a_634_159#": high,
                  f"{divider}.{flop}.a_466_413#": low}
    return state


def whole_counts(ring, divider, ratio):
    """Each divider edge's place in ring edges, and the edges that start a count of exactly ratio.

    A divider edge ahead of the ring's first edge (the divider's output
    settling at its enable) has no ring edge to count from, so it never
    starts a count.
    """
    place = np.searchsorted(ring, divider) - 1
    whole = np.nonzero((np.diff(place) == ratio) & (place[:-1] >= 0))[0]
    if not len(whole):
        raise RunError(f"the divider never counts {ratio} ring edges")
    return place, whole


def first_whole_count(ring, divider, ratio):
    """The first divider edge that starts a count of exactly ratio ring edges, and the edge before it."""
    _, whole = whole_counts(ring, divider, ratio)
    index = whole[0]
    return float(divider[index]), (float(divider[index - 1]) if index else None)


def alignment(first, previous, lock_delay, reference_delay):
    """Detector start and reference phase that put a reference edge the lock delay ahead of first.

    The detector starts 6 ns ahead of the earlier of the two edges, because
    an edge within about 0.2 ns of its enable is lost, but after the
    divider edge before first.
    """
    edge = first - lock_delay
    phase = (2 * np.pi * F_REF * (reference_delay - edge)) % (2 * np.pi)
    detector = min(first, edge) - DETECTOR_LEAD
    if previous is not None:
        detector = max(detector, previous + 1e-9)
    if detector > min(first, edge) - 1e-9:
        raise RunError("no room to start the detector between two divider edges")
    return detector, phase


def offset_changes(edge, reference_delay):
    """Phase changes of the reference for the offset plan, each on the crest ahead of its edge."""
    period = 1 / F_REF
    changes, level = [], 0.0
    for cycle, sign in enumerate(OFFSET_PLAN):
        if sign * OFFSET_RAD != level:
            changes.append((edge - reference_delay + (cycle - 0.75) * period, sign * OFFSET_RAD - level))
            level = sign * OFFSET_RAD
    return changes


def alignment_crest(detector, settled):
    """Latest crest of the phase-0 reference at least 1 ns ahead of the detector's start.

    The reference takes its aligned phase in a jump on that crest, so the
    run up to the jump is the start run's own circuit and state, and the
    divider starts up the same way. The crest must come after settled, by
    which the divider has left its start-up.
    """
    period = 1 / F_REF
    crest = (np.floor((detector - 1e-9) / period - 0.25) + 0.25) * period
    if crest < settled:
        raise RunError(f"no reference crest between {settled * 1e9:.2f} ns and the detector's start "
                       f"at {detector * 1e9:.2f} ns")
    return float(crest)


def next_edge(divider, first):
    """The divider edge that follows first."""
    later = divider[divider > first + 1e-12]
    if not len(later):
        raise RunError("the start run ends before the divider edge after its first whole count")
    return float(later[0])


def start_run(corner, mode, band, fit, initial, name, stop):
    """The transistor deck with the detector held off, and its first whole divider count."""
    tmax = 1 / (STEPS_PER_CYCLE * mode["target"])
    deck = loop_deck(corner, mode, TOP, set(), band, fit, stop, tmax, SHORT_ENABLE, 1.0, initial=initial,
                     save=["v(xana.vco_clk)"], use_mash=False, control=[f"write {name}.raw"])
    cpu = simulate(corner, name, deck, outputs=[f"{name}.raw"])
    vectors = edges.read(corner.folder / f"{name}.raw")
    time = vectors["time"]
    ring = edges.crossings(time, edges.vector(vectors, "v(xana.vco_clk)"), corner.vdd / 2, "rise")
    divider = edges.crossings(time, edges.vector(vectors, "v(clk_div)"), corner.vdd / 2, "rise")
    first, _ = first_whole_count(ring, divider, mode["nint"])
    return vectors, first, divider, cpu


def buffer_delay(time, reference, vdd, settled=10e-9):
    """Median delay of the reference buffer's edges after the rising zero crossings of a sine at phase 0."""
    rises = edges.crossings(time, reference, vdd / 2, "rise")
    rises = edges.need(rises[rises > settled], 2, "reference edges of the start run")
    return float(np.median(rises % (1 / F_REF)))


def short_figures(vectors, mode, vdd, first, end):
    """Count, correction and power of the ten cycles from first, with each cycle's delay and fine step.

    Each reference edge is paired with the divider edge of its own cycle, so
    a divider edge that trails its reference edge is kept.
    """
    period = 1 / F_REF
    time = vectors["time"]
    ring = edges.crossings(time, edges.vector(vectors, "v(xana.vco_clk)"), vdd / 2, "rise")
    ref = edges.crossings(time, edges.vector(vectors, "v(xana.ref)"), vdd / 2, "rise")
    div = edges.crossings(time, edges.vector(vectors, "v(clk_div)"), vdd / 2, "rise")
    ref = ref[ref > first - end.lock_delay - 0.5 * period]
    edges.need(ref, SHORT_CYCLES, "reference edges of the transistor run")
    cycles = ref[:SHORT_CYCLES]
    div = div[div > first - 0.5 / mode["target"]]
    edges.need(div, SHORT_CYCLES + 1, "divider edges of the transistor run")
    fine = edges.vector(vectors, "v(xana.vfine)")

    figures = {"count_errors": edges.count_errors(ring, div[: SHORT_CYCLES + 1], mode["nint"]),
               "correction_errors": edges.correction_errors(time, fine, cycles, OFFSET_PLAN)}
    inside = (time >= cycles[0]) & (time <= cycles[-1] + period)
    energy = -np.trapezoid(edges.vector(vectors, "i(vana)")[inside], time[inside]) * vdd
    figures["analog_mw"] = energy / (time[inside][-1] - time[inside][0]) * 1e3
    cycle = {"delays": div[:SHORT_CYCLES] - cycles,
             "steps": edges.fine_steps(time, fine, cycles),
             "start_error": float(np.interp(cycles[0] - EDGE_LEAD, time, fine) - end.before_edge["xana.vfine"])}
    return figures, cycle


def short_run(corner, mode, band, fit, end):
    """The whole transistor deck started in lock, with reference offsets of each sign.

    The divider's first cycles after its enable depend on the exact timing
    of its enable against the ring's first edges, so a first run of the same
    deck with the detector held off finds its first whole count. Up to the
    detector's start the two runs are the same circuit from the same state.
    div_n is held at NINT by tie cells, the modulator's output in integer
    mode.

    The pumps are idle until the first aligned reference edge, more than a
    reference period after the start, and the fine ladder decays towards
    its resting level meanwhile. A first start run measures that decay, and
    the ladder then starts high enough to reach its pre-edge lock level at
    that edge. A second start run finds the first whole count from there,
    and the aligned edge is the divider edge one period after it.
    """
    period = 1 / F_REF
    guess = SHORT_ENABLE + fit["ring_start"] + (fit["divider_cycles"] + 3 * mode["nint"] + 10) / mode["target"]
    lock_delay = end.lock_delay

    vectors, whole, divider, start_cpu = start_run(corner, mode, band, fit, end.at_phase(0.0), "start", guess)
    first = next_edge(divider, whole)
    idle = first - lock_delay
    level, tau = idle_decay(vectors["time"], edges.vector(vectors, "v(xana.vfine)"))
    fine = precharge(end.before_edge, level, tau, idle)

    # The divider's start-up after its enable turns on the operating point,
    # which any other starting state can change, so the transistor run keeps
    # the precharged run's state and sources, and its reference takes the
    # aligned phase in a jump once the divider counts whole periods.
    vectors, whole, divider, cpu = start_run(corner, mode, band, fit, end.at_phase(0.0) | fine, "precharged",
                                                guess)
    start_cpu += cpu
    first, previous = next_edge(divider, whole), whole

    # The buffer's delay on the run's own time step, which the settling run's longer steps miss by tens of ps
    reference_delay = buffer_delay(vectors["time"], edges.vector(vectors, "v(xana.ref)"), corner.vdd)
    detector, phase = alignment(first, previous, lock_delay, reference_delay)
    crest = alignment_crest(detector, whole - 0.5 * period)
    changes = offset_changes(first - lock_delay, reference_delay)
    stop = first + (SHORT_CYCLES + 0.3) * period
    tmax = 1 / (STEPS_PER_CYCLE * mode["target"])
    deck = loop_deck(corner, mode, TOP, set(), band, fit, stop, tmax,
                     SHORT_ENABLE, detector, changes=[(crest, phase), *changes], initial=end.at_phase(0.0) | fine,
                     save=["v(xana.vco_clk)"], use_mash=False)
    cpu = simulate(corner, "loop", deck, outputs=["loop.raw"])
    vectors = edges.read(corner.folder / "loop.raw")
    time = vectors["time"]
    if time[-1] < stop * 0.999:
        raise MeasurementError(f"the transistor run stopped at {time[-1] * 1e9:.1f} ns")
    figures, cycle = short_figures(vectors, mode, corner.vdd, first, end)
    notes = [f"transistor run from {SHORT_ENABLE * 1e9:.2f} ns to {stop * 1e9:.1f} ns, reference offsets "
             f"{OFFSET_RAD} rad in the plan {OFFSET_PLAN}",
             f"fine ladder idle for {idle * 1e9:.1f} ns before the first aligned edge, decaying towards "
             f"{level:.4f} V with {tau * 1e9:.1f} ns, so vfine starts at {fine['xana.vfine']:.4f} V for its "
             f"pre-edge lock level {end.before_edge['xana.vfine']:.4f} V",
             f"fine node {cycle['start_error'] * 1e3:+.2f} mV from its pre-edge lock level at the first aligned edge",
             f"reference buffer delay {reference_delay * 1e9:.4f} ns in the start run, "
             f"{end.reference_delay * 1e9:.4f} ns in the settling run",
             f"settling run in lock: delay {lock_delay * 1e9:.3f} ns, fine-node step "
             f"{end.lock_steps.mean() * 1e3:.1f} mV",
             "reference-to-divider delays on transistors (ns) "
             + " ".join(f"{value * 1e9:.3f}" for value in cycle["delays"]),
             "fine-node steps at the reference edges (mV) "
             + " ".join(f"{value * 1e3:.1f}" for value in cycle["steps"])]
    return figures, notes, cpu + start_cpu


# -----------------------------------------------------------------------------
# Model against the settling run
# -----------------------------------------------------------------------------

# The settling run is still drifting from its own start when the step comes,
# so the model starts from the run's offsets from its final lock at this
# reference edge and follows the same drift.
MODEL_START    = 2e-6
MODEL_NODES    = {"vpump": "xana.vpump", "middle": "xana.xlpf.vlad", "vfine": "xana.vfine",
                  "vcoarse": "xana.vcoarse"}
FIT_SPAN       = 0.05            # V either side of the operating point


def model_parameters(corner, mode, band, fit, ladder, timing):
    """The model's dictionary from the loop bench's fits, the filter cell and the PFD's timing.

    The band's table is the fitted line through the operating point, so the
    model's ring is the settling run's ring.
    """
    params = dict(f_ref=F_REF, vdd=corner.vdd, icp=fit["icp"], offset=fit["offset"],
                  icoarse=fit["coarse_up"], divider_delay=fit["divider_delay"], **ladder, **timing)
    coarse = np.array([fit["preset"] - FIT_SPAN, fit["preset"] + FIT_SPAN])
    params |= {f"band{band}_vc": coarse, f"band{band}_f": mode["target"] + fit["kc"] * (coarse - fit["preset"]),
               f"band{band}_kf": fit["kf"], f"band{band}_kc": fit["kc"]}
    return params


def model_start(corner, mode, fit, vectors, trains, when=MODEL_START):
    """The settling run's offsets from its own final lock at its reference edge nearest when.

    Node voltages are taken just ahead of each edge, before its pump
    pulse, and the final lock is the mean over the run's last ten edges, as
    the settling time takes its final phase.
    """
    _, ref, div = trains
    reference, delay = edges.delays(ref, div)
    edges.need(reference, loop.SETTLE_SPAN + 1, "reference edges with divider edges")
    index = int(np.argmin(np.abs(reference - when)))
    time = vectors["time"]
    last = reference[-loop.SETTLE_SPAN:]
    offsets = {}
    for name, node in MODEL_NODES.items():
        values = edges.vector(vectors, f"v({node})")
        offsets[name] = float(np.interp(reference[index] - 0.5e-9, time, values)
                              - np.interp(last - 0.5e-9, time, values).mean())
    frequency = fit["kc"] * offsets.pop("vcoarse") + fit["kf"] * offsets["vfine"]
    return dict(time=float(reference[index]), frequency=frequency,
                lag=float(delay[index] - delay[-loop.SETTLE_SPAN:].mean()), **offsets)


def lock_levels(vectors, trains, cycles=loop.SETTLE_SPAN):
    """vpump and vcoarse over the settling run's last reference cycles, where the detector is measured."""
    _, ref, _ = trains
    edges.need(ref, cycles + 1, "reference edges")
    time = vectors["time"]
    last = (time >= ref[-cycles - 1]) & (time <= ref[-1])
    return {name: float(np.mean(edges.vector(vectors, f"v(xana.{name})")[last])) for name in ("vpump", "vcoarse")}


def near_lock(corner, fit, vectors, trains):
    """The detector near lock at the settling run's own levels and trim code, as model entries."""
    import detector

    levels = lock_levels(vectors, trains)
    # detector imports its own copy of this script, whose RunError is another class
    try:
        result, cpu = detector.measure(corner, fit["code"], levels["vpump"], levels["vcoarse"],
                                       fit["icp"] * fit["code"] / 16, fit["coarse_up"])
    except getattr(detector, "RunError", RunError) as error:
        raise RunError(str(error)) from None
    found = {"detector_lock_ps": result["lock_offset"] * 1e12, "fine_gain_lock": result["fine_gain_lock"],
             "coarse_gain_lock": result["coarse_gain_lock"], "detector_cpu_s": cpu}
    notes = [f"detector at trim code {fit['code']}, vpump {levels['vpump']:.4f} V, vcoarse "
             f"{levels['vcoarse']:.4f} V: {text}" for text in detector.describe(result)[:1]]
    notes += detector.describe(result)[1:]
    return detector.model_keys(result), found, notes


def error_pct(model, bench, name):
    """Model against the bench in percent of the bench's figure, signs kept apart."""
    if not np.isfinite(model) or not np.isfinite(bench) or bench == 0:
        raise MeasurementError(f"{name}: no figure to compare ({model:g} against {bench:g})")
    return 100 * abs(model - bench) / abs(bench)


def model_figures(corner, mode, band, fit, vectors, trains, figures):
    """The model's step with the corner's fits, against the settling run's peak and settling time."""
    import fit as blocks

    # fit imports its own copy of this script, whose RunError is another class
    try:
        ladder, ladder_cpu = blocks.ladder(corner)
        timing, timing_cpu = blocks.pfd_timing(corner)
    except getattr(blocks, "RunError", RunError) as error:
        raise RunError(str(error)) from None
    static = model_parameters(corner, mode, band, fit, ladder, timing)
    table, found, notes = near_lock(corner, fit, vectors, trains)
    found["model_cpu_s"] = ladder_cpu + timing_cpu
    params = static | table
    start = model_start(corner, mode, fit, vectors, trains)
    try:
        response = loop.step_response(params, band, fit["code"], mode["nint"], STEP_PHASE, window=mode["frac"],
                                      step_time=mode["step"], stop=mode["stop"], start=start)
        plain = loop.step_response(static, band, fit["code"], mode["nint"], STEP_PHASE, window=mode["frac"],
                                   step_time=mode["step"], stop=mode["stop"], start=start)
        own = loop.step_response(params, band, fit["code"], mode["nint"], STEP_PHASE, window=mode["frac"],
                                 step_time=mode["step"], stop=mode["stop"])
        bandwidth, margin = loop.bandwidth_phase_margin(params, band, fit["code"], mode["nint"])
    except loop.ModelError as error:
        notes.append(f"not compared: {error}")
        return found, notes
    vco, ref, div = trains
    peak = edges.step_peak(vco, ref, mode["step"], loop.PEAK_BEFORE)
    found["model_peak_mhz"] = abs(response["peak_hz"]) / 1e6
    found["model_settle_us"] = response["settle_s"] * 1e6
    found["peak_err_pct"] = error_pct(response["peak_hz"], peak, "peak")
    if "step_settle_us" in figures:
        found["settle_err_pct"] = error_pct(response["settle_s"], figures["step_settle_us"] * 1e-6, "settling")
    else:
        notes.append("settle_err_pct not measured: the settling run gives no settling time")
    notes += [f"Rb {params['rb'] / 1e3:.2f} kohm, C2 {params['c2'] * 1e12:.3f} pF, "
              f"R3 {params['r3'] / 1e3:.3f} kohm, C3 {params['c3'] * 1e12:.3f} pF, R6 {params['r6'] / 1e3:.3f} kohm, "
              f"C4 {params['c4'] * 1e12:.3f} pF, Ccoarse {params['ccoarse'] * 1e12:.2f} pF, "
              f"reset {params['pfd_reset'] * 1e12:.0f} ps, pump delay {params['pfd_delay'] * 1e12:.0f} ps",
              f"bandwidth {bandwidth / 1e6:.3f} MHz, phase margin {margin:.1f} deg at trim code {fit['code']}, "
              "from the detector's gains at lock",
              f"started from the settling run's offsets at {start['time'] * 1e6:.3f} us (vfine "
              f"{start['vfine'] * 1e3:+.2f} mV, ring {start['frequency'] / 1e3:+.1f} kHz, divider lag "
              f"{start['lag'] * 1e12:+.1f} ps): peak {response['peak_hz'] / 1e6:+.3f} MHz "
              f"against {peak / 1e6:+.3f} MHz, settling {response['settle_s'] * 1e6:.3f} us",
              f"started in its own lock: peak {own['peak_hz'] / 1e6:+.3f} MHz, "
              f"settling {own['settle_s'] * 1e6:.3f} us",
              f"with the pumps' static currents in place of the detector: peak "
              f"{plain['peak_hz'] / 1e6:+.3f} MHz, settling {plain['settle_s'] * 1e6:.3f} us"]
    if div is not None:
        reference, delay = edges.delays(ref, div)
        before = np.nonzero(reference < mode["step"])[0][-1]
        drift = 2 * np.pi * F_REF * (delay[before] - delay[-loop.SETTLE_SPAN:].mean())
        notes.append(f"settling run's phase error just ahead of the step, against its final lock: {drift:+.4f} rad")
    return found, notes


# -----------------------------------------------------------------------------
# Whole loop on transistors
# -----------------------------------------------------------------------------

# The edge trains need twelve reference cycles and the lock span eleven edges.
WHOLE_SHORTEST = 300e-9

# The run pauses every segment of loop time to write its record, so a run
# stopped at any time loses at most one segment. Each write holds the record
# from time zero, and the writes' cost grows with the square of their count,
# so segments are no shorter than 50 ns (140 writes in 7 us).
WHOLE_SEGMENT          = 500e-9
WHOLE_SEGMENT_SHORTEST = 50e-9
WHOLE_RECORD           = "whole.raw"
WHOLE_PART             = "whole_part.raw"
WHOLE_CPU              = "whole_cpu.txt"
WHOLE_MARK             = "whole record written at"
CPU_MARK               = ROOT / "model/ngspice_cpu.py"


def whole_mode(stop):
    """The loop bench's settling mode stopped at stop, without its step if the step would come later."""
    if stop < WHOLE_SHORTEST:
        raise RunError(f"a whole run needs {WHOLE_SHORTEST * 1e9:.0f} ns at least, not {stop * 1e9:g} ns")
    mode = dict(MODES["whole"], stop=stop)
    if mode["step"] is not None and mode["step"] >= stop:
        mode["step"] = None
    return mode


def whole_segments(stop, segment=WHOLE_SEGMENT):
    """Loop times at which the run pauses to write its record, one every segment before stop."""
    for name, value in (("stop", stop), ("segment", segment)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RunError(f"the whole run's {name} time {value!r} is not a finite number")
    if segment < WHOLE_SEGMENT_SHORTEST:
        raise RunError(f"a whole run's segment must be {WHOLE_SEGMENT_SHORTEST * 1e9:.0f} ns at least, "
                       f"not {segment * 1e9:g} ns")
    if stop <= 0:
        raise RunError(f"the whole run's stop time must be positive, not {stop * 1e9:g} ns")
    # rounded first, so 7000 ns in 500 ns segments is 14 and not 14.000000000000002
    count = math.ceil(round(stop / segment, 6))
    return [index * segment for index in range(1, count)]


def record_control(plan, stop):
    """Control lines that write the record and the CPU time so far at every pause and at the end.

    Each write goes to a spare file that is then renamed, so a run killed
    while writing still leaves the previous segment's record whole. ngspice's
    own analysis time is wall time, so the CPU time is read from /proc by a
    helper. The helper's command is quoted, so that its redirection goes to
    the shell and not to ngspice.

    Each write then puts a line of its own in the log. ngspice reports the
    first pause with the operating point's leftover message (doAnalyses: Too
    many iterations without convergence), which reads as a failure, and holds
    its own standard output back, so the shell prints the line at once.
    """
    lines = []
    for time in [*plan, stop]:
        lines += [f"write {WHOLE_PART}", f"shell mv -f {WHOLE_PART} {WHOLE_RECORD}",
                  f"shell '{sys.executable} {CPU_MARK} {time:.6g} >> {WHOLE_CPU}'",
                  f"shell 'echo {record_mark(time, stop)}'", "resume"]
    return lines[:-1]


def record_mark(time, stop):
    """The log line of the record's write at time."""
    state = "run finished" if time >= stop else "run resumes"
    return f"{WHOLE_MARK} {time:.6g} s of loop time, {state}"


def with_pauses(deck, plan):
    """The deck with a stop ahead of its transient for every time in plan."""
    lines = deck.split("\n")
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(found) != 1:
        raise RunError(f"the whole deck holds {len(found)} tran lines, not one")
    pauses = [f"stop when time = {time:.6g}" for time in plan]
    return "\n".join(lines[: found[0]] + pauses + lines[found[0]:])


def supply_mw(vectors, begin, end, vdd):
    """Mean power drawn from the analog supply between begin and end."""
    time = vectors["time"]
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no time points between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    energy = -np.trapezoid(edges.vector(vectors, "i(vana)")[inside], time[inside]) * vdd
    return energy / (time[inside][-1] - time[inside][0]) * 1e3


def mosfet_counts(corner):
    texts = [TOP.read_text(), (ROOT / "spice/mmd.spice").read_text(), Path(corner.netlist).read_text(),
             (corner.folder / "kit.spice").read_text()]
    return {"mosfets": count_mosfets(texts, "grifo_ana"), "mosfets_mmd": count_mosfets(texts, "mmd"),
            "mosfets_pfd": count_mosfets(texts, "pfd")}


def read_record(path, vdd):
    """A whole run's vectors and its ring's rising edges."""
    vectors = edges.read(path)
    ring = edges.crossings(vectors["time"], edges.vector(vectors, "v(xana.vco_clk)"), vdd / 2, "rise")
    return vectors, ring


def whole_run(corner, mode, band, fit, segment=WHOLE_SEGMENT):
    """The settling run with the ring and divider on transistors too.

    Controls, presets, enables, reference step and modulator are the
    settling run's. The divider's modulus register starts loaded with N,
    because its arbitrary power-up content can miscount for several cycles.
    """
    changes = [(mode["step"], STEP_PHASE)] if mode["step"] else []
    tmax = 1 / (STEPS_PER_CYCLE * mode["target"])
    plan = whole_segments(mode["stop"], segment)
    deck = loop_deck(corner, mode, TOP, set(), band, fit, mode["stop"], tmax, RING_ENABLE, DETECTOR_ENABLE,
                     changes=changes, initial=register_state(mode["nint"], corner.vdd),
                     save=["v(xana.vco_clk)"], control=record_control(plan, mode["stop"]))
    note(f"whole run writes {WHOLE_RECORD} every {segment * 1e9:g} ns of loop time, "
         f"{len(plan)} times ahead of its end")
    cpu = simulate(corner, "whole", with_pauses(deck, plan), outputs=[WHOLE_RECORD, WHOLE_CPU])
    check_modulator(corner, "whole")
    vectors, ring = read_record(corner.folder / WHOLE_RECORD, corner.vdd)
    return vectors, ring, cpu


def whole_figures(corner, mode, vectors, ring):
    """Lock, step and power up to mode's stop, as the loop bench takes them from its settling run."""
    trains = edge_trains(corner, mode, vectors, ring, mode["stop"])
    figures, notes = lock_figures(corner, mode, vectors, trains)
    if mode["step"]:
        found, more = step_figures(trains, mode["step"])
        figures |= found
        notes += more
    else:
        notes.append(f"no reference step, because the run stops at {mode['stop'] * 1e6:.3f} us")
    figures["analog_mw"] = supply_mw(vectors, *lock_span(trains, mode["lock_cycles"]), corner.vdd)
    return figures, notes, trains


def whole_loop(corner, mode, band, fit, segment=WHOLE_SEGMENT):
    """Lock, step and power of the whole transistor loop, as the loop bench takes them from its settling run."""
    vectors, ring, cpu = whole_run(corner, mode, band, fit, segment)
    figures, notes, trains = whole_figures(corner, mode, vectors, ring)
    figures["cpu_s"] = cpu
    figures["cpu_s_per_ns"] = cpu / (mode["stop"] * 1e9)
    figures |= mosfet_counts(corner)
    for text in notes:
        note(f"whole run: {text}")
    note(f"whole run from {source_words(corner)}, {len(vectors['time'])} time points")
    note(f"whole run plot {plot(corner, 'whole', vectors, trains)}")
    return figures


# -----------------------------------------------------------------------------
# Whole run record, finished or stopped
# -----------------------------------------------------------------------------

class Record:
    """Corner, supply and stop time of a whole run, read back from its deck."""

    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        deck = self.folder / "whole.sp"
        if not deck.is_file():
            raise RunError(f"{deck}: no such file")
        text = deck.read_text(errors="replace")
        title = re.match(r"\* GRIFO closed loop at (\S+)\n", text)
        supply = re.findall(r"^vana vdd_ana 0 (\S+)$", text, re.M)
        tran = re.findall(r"^tran \S+ (\S+) ", text, re.M)
        if not title or len(supply) != 1 or len(tran) != 1:
            raise RunError(f"{deck}: no title, supply line or single tran line to read the run from")
        try:
            self.vdd, self.stop = float(supply[0]), float(tran[0])
        except ValueError:
            raise RunError(f"{deck}: supply {supply[0]!r} or stop {tran[0]!r} is not a number") from None
        self.name = title[1]


def record_cpu(path):
    """Loop time and ngspice's CPU seconds at its last write, or None before any."""
    if not path.is_file():
        return None
    marks = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        try:
            loop_time, cpu = (float(word) for word in line.split())
        except ValueError:
            raise RunError(f"{path}, line {number}: {line!r} is not a loop time and CPU seconds") from None
        if not (loop_time > 0 and cpu >= 0):
            raise RunError(f"{path}, line {number}: {line!r} holds no positive loop time")
        marks.append((loop_time, cpu))
    return marks[-1] if marks else None


def whole_record(folder):
    """Figures from whatever the record in folder holds, with notes that say how far the run got."""
    record = Record(folder)
    vectors, ring = read_record(record.folder / WHOLE_RECORD, record.vdd)
    reached = float(vectors["time"][-1])
    finished = reached >= record.stop * 0.999
    state = (f"finished at {record.stop * 1e6:.3f} us" if finished
             else f"stopped at {reached * 1e6:.3f} us of {record.stop * 1e6:.3f} us")
    if reached < WHOLE_SHORTEST:
        raise RunError(f"the run {state}, and figures need {WHOLE_SHORTEST * 1e9:.0f} ns of record at least")
    notes = [f"the run {state} at {record.name}"]
    mode = whole_mode(min(reached, record.stop))
    if mode["step"] is not None and reached - mode["step"] < mode["lock_cycles"] / F_REF:
        notes.append(f"the step at {mode['step'] * 1e6:.3f} us is left out, because fewer than "
                     f"{mode['lock_cycles']} reference cycles follow it")
        mode["step"] = None
    figures, more, trains = whole_figures(record, mode, vectors, ring)
    notes += more
    mark = record_cpu(record.folder / WHOLE_CPU)
    if mark is None:
        notes.append(f"cpu_s not measured: {WHOLE_CPU} holds no CPU time yet")
    else:
        figures["cpu_s"] = mark[1]
        figures["cpu_s_per_ns"] = mark[1] / (mark[0] * 1e9)
        notes.append(f"cpu_s is ngspice's own CPU time at its write at {mark[0] * 1e6:.3f} us")
    notes.append(f"{len(vectors['time'])} time points, plot {plot(record, 'whole_record', vectors, trains)}")
    return figures, notes


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def plot(corner, name, vectors, trains):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = vectors["time"] * 1e6
    vco, ref, _ = trains
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(8, 7))
    axes[0].plot(time, vectors["v(xana.vcoarse)"])
    axes[0].set_ylabel("vcoarse (V)")
    axes[1].plot(time, vectors["v(xana.vfine)"])
    axes[1].set_ylabel("vfine (V)")
    centre, frequency = edges.cycle_frequency(vco, ref)
    axes[2].plot(centre * 1e6, frequency / 1e6)
    axes[2].set_ylabel("frequency (MHz)")
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(f"GRIFO {name} at {corner.name}")
    path = corner.folder / f"{name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def main():
    parser = argparse.ArgumentParser(description="GRIFO closed loop at one corner")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--stop-ns", type=float, help="stop time of the whole mode's run (default 7000)")
    parser.add_argument("--segment-ns", type=float,
                        help=f"loop time between the whole run's record writes (default {WHOLE_SEGMENT * 1e9:g})")
    arguments = parser.parse_args()
    for option in ("stop_ns", "segment_ns"):
        if getattr(arguments, option) is not None and arguments.mode != "whole":
            parser.error(f"--{option.replace('_', '-')} applies to the whole mode only")
    mode = MODES[arguments.mode]
    if arguments.stop_ns is not None:
        mode = whole_mode(arguments.stop_ns * 1e-9)
    segment = WHOLE_SEGMENT if arguments.segment_ns is None else arguments.segment_ns * 1e-9
    if arguments.mode == "whole":
        whole_segments(mode["stop"], segment)
    if arguments.mode == "frac":
        mode, own = frac_mode()
        if not own:
            note(f"{RATIO_VARIABLE}: ratio {mode['nint']} + {mode['nfrac']}/2^{FRAC_BITS}, "
                 f"target {mode['target'] / 1e6:.4f} MHz, not the bench ratio")
    corner = Corner(arguments.mode)
    figures = {}

    if arguments.mode == "behavioural":
        behavioural = set(BLOCKS)
        band, fit = behavioural_fit(corner, mode)
        note("every block behavioural, for debugging the loop only")
    else:
        behavioural = SETTLING
        curves, tuning_cpu = band_curves(corner, mode)
        band, coarse = choose_band(curves, mode["target"], corner.vdd)
        note(f"tuning curves of {len(curves)} of {BANDS} bands ({' '.join(str(band) for band in sorted(curves))})")
        fit, gain_cpu = gains(corner, mode, band, coarse)
        currents, pump_cpu = pump_currents(corner, mode, fit["preset"])
        fit |= currents
        fit["code"] = trim_code(mode, fit)
        figures["fit_cpu_s"] = tuning_cpu + gain_cpu + pump_cpu
        note(f"band {band}, vcoarse {fit['preset']:.4f} V, kf {fit['kf'] / 1e6:.1f} MHz/V, "
             f"kc {fit['kc'] / 1e6:.1f} MHz/V, Icp {fit['icp'] * 1e6:.1f} uA, "
             f"offset {fit['offset'] * 1e6:.1f} uA at code 16, trim code {fit['code']}, "
             f"coarse pump {fit['coarse_up'] * 1e6:.1f} uA up, {fit['coarse_offset'] * 1e6:.1f} uA offset, "
             f"divider delay {fit['divider_delay'] * 1e12:.0f} ps after the ring edge")

    if arguments.mode == "whole":
        figures |= whole_loop(corner, mode, band, fit, segment)
        used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        figures["total_cpu_s"] = sum(usage.ru_utime + usage.ru_stime for usage in used)
        note("every block on transistors; lock_ppm, lock_ps, spur_rejection_db and analog_mw from the last "
             f"{mode['lock_cycles']} reference cycles, cpu_s from the whole run alone")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return

    reltol, own = settle_reltol()
    vectors, ring, settle_cpu, counts = settling_run(corner, mode, band, fit, behavioural, reltol)
    figures["settle_cpu_s"] = settle_cpu
    trains = edge_trains(corner, mode, vectors, ring, mode["stop"])
    setting = "" if own else f" ({RELTOL_VARIABLE}, not the bench setting {tolerance_words(SETTLE_RELTOL)})"
    charge = f", chgtol {tolerance_words(mode['chgtol'])}" if mode.get("chgtol") else ""
    settle_counts = (f"settling run at reltol {tolerance_words(reltol)}{setting}{charge}: "
                     f"{counts['accepted']} time steps and {counts['rejected']} rejected, "
                     f"{counts['iterations']} Newton iterations, {len(trains[1])} reference cycles "
                     f"over {mode['stop'] * 1e6:g} us, {settle_cpu:.0f} s CPU")
    found, notes = lock_figures(corner, mode, vectors, trains)
    figures |= found
    if mode["step"]:
        found, more = step_figures(trains, mode["step"])
        figures |= found
        notes += more
    model_notes = []
    if arguments.mode == "loop":
        found, model_notes = model_figures(corner, mode, band, fit, vectors, trains, figures)
        figures |= found
    for text in notes:
        note(f"settling run: {text}")
    for text in model_notes:
        note(f"model: {text}")
    note(f"settling run plot {plot(corner, arguments.mode + '_settle', vectors, trains)}")

    if arguments.mode == "loop":
        end = EndState(mode, vectors, trains)
        note(f"transistor run starts from the settling run's end, vcoarse {end.slow['xana.vcoarse']:.4f} V, "
             f"lock delay {end.lock_delay * 1e9:.3f} ns, {len(end.slow) + len(end.buffer)} nodes set, "
             "the fine ladder precharged for its idle start")
        found, notes, cpu = short_run(corner, mode, band, fit, end)
        figures |= found
        figures["cpu_s"] = cpu
        for text in notes:
            note(text)
        figures |= mosfet_counts(corner)
    used = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["total_cpu_s"] = sum(usage.ru_utime + usage.ru_stime for usage in used)
    note(f"cpu {figures['total_cpu_s']:.0f} s")
    note("count " + settle_counts)

    settled = [name for name in ("lock_ppm", "lock_ps", "spur_rejection_db", "step_peak_mhz", "step_settle_us")
               if name in figures]
    note(f"from the settling run (ring and divider models, the rest transistors): {', '.join(settled)}")
    compared = [name for name in ("model_peak_mhz", "model_settle_us", "peak_err_pct", "settle_err_pct")
                if name in figures]
    if compared:
        note(f"from the model against the settling run: {', '.join(compared)}")
    if "detector_cpu_s" in figures:
        note("from the PFD and both pumps on transistors at the settling run's lock levels: "
             "detector_lock_ps, fine_gain_lock, coarse_gain_lock, detector_cpu_s")
    if arguments.mode == "loop":
        note("from the ten reference cycles of the whole transistor deck: "
             "count_errors, correction_errors, analog_mw, cpu_s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasurementError) as error:
        print(f"failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
