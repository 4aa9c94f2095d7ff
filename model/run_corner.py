#!/usr/bin/env python3
# =============================================================================
# run_corner.py   Closed GRIFO loop on transistors at one corner
# =============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import edges  # noqa: E402
from edges import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_CELLS = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIBRARY = PDK / "libs.tech/combined/sky130.lib.spice"

# -----------------------------------------------------------------------------
# Loop constants
# -----------------------------------------------------------------------------

F_REF          = 50e6
REF_PEAK       = 0.5            # V, sine behind 50 ohm
ICP_NOMINAL    = 140e-6         # fine pump at code 16
KF_NOMINAL     = 0.2            # per volt of the frequency
FRAC_BITS      = 20
STEP_PHASE     = 0.5            # rad of the reference
SETTLE_RAD     = 0.01
STEPS_PER_CYCLE = 50
VC_LOW         = 0.4            # coarse range, low end
VC_HEADROOM    = 0.45           # coarse range, below VDD

# KLU and device bypass halve the CPU time of the whole-loop run against
# the default sparse solver, at the default tolerances.
OPTIONS = ".option method=trap klu bypass=1"

SHORT_CYCLES      = 26       # reference cycles of the transistor run
SHORT_LOCK_CYCLES = 20       # of which the last are measured in fractional mode

BLOCKS = ("refbuf", "bias", "pfd", "cp_fine", "cp_coarse", "lpf", "vco", "mmd", "outbuf")

# The step lands a quarter period after the reference edge at 3 us, on the
# crest of the sine, so the source jumps by 60 mV and no edge is doubled.
MODES = {
    "loop": dict(target=1000e6, nint=20, nfrac=0, frac=False, stop=7e-6,
                 step=3e-6 + 0.25 / F_REF, lock_cycles=10, quiet=(2.0e-6, 3.0e-6)),
    "frac": dict(target=715e6, nint=14, nfrac=round(0.3 * 2**FRAC_BITS), frac=True, stop=8e-6,
                 step=None, lock_cycles=200, quiet=None),
}
MODES["behavioural"] = MODES["loop"]


class RunError(Exception):
    pass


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


def defined_cells(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def kit_cells(corner, texts):
    """The kit standard cells that the decks use and the netlist lacks, as one file."""
    wanted = set()
    for text in texts:
        wanted |= {name.lower() for name in re.findall(r"(?i)\b(sky130_fd_sc_hd__\w+)", text)}
    have = defined_cells(Path(corner.netlist).read_text()) if corner.netlist else set()
    wanted -= have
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


def top_netlist(corner, behavioural, parameters=None):
    """grifo_ana as written, or a copy in which the named blocks are models."""
    text = (ROOT / "spice/grifo_ana.spice").read_text()
    if not behavioural:
        return ROOT / "spice/grifo_ana.spice"
    parameters = parameters or {}
    for block in behavioural:
        extra = f" {parameters[block]}" if block in parameters else ""
        text, count = re.subn(rf"(?m)^(\+\s+|x\S+\s.*\s){block}\s*$", rf"\g<1>{block}_behavioural{extra}", text)
        if count != 1:
            raise RunError(f"no single instance of {block} in grifo_ana")
    path = corner.folder / "grifo_ana_mixed.spice"
    path.write_text(text)
    return path


def run_tool(command, log):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=Path(log).parent)
    if done.returncode:
        raise RunError(f"{command[0]} failed with exit code {done.returncode}; see {log}")


ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command|"
                    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit|"
                    r"Message: .*(failed to|cannot open|mismatched)", re.M)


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


def includes(corner, behavioural, top=False, parameters=None):
    lines = [f'.include "{corner.header}"']
    if corner.netlist:
        lines.append(f'.include "{corner.netlist}"')
    if "mmd" not in behavioural:
        lines.append(f'.include "{ROOT}/spice/mmd.spice"')
    if behavioural:
        lines.append(f'.include "{ROOT}/model/behavioural.spice"')
    if top:
        lines.append(f'.include "{top_netlist(corner, behavioural, parameters)}"')
    return lines


def finish(lines, corner, behavioural, tran):
    """Put the kit cells that the deck and its project files use after the header."""
    text = "\n".join(lines)
    scanned = [text]
    for path in re.findall(r'(?m)^\.include "([^"]+)"', text):
        if path not in (str(corner.header), str(corner.netlist)):
            scanned.append(Path(path).read_text())
    kit = kit_cells(corner, scanned)
    return "\n".join([lines[0], f'.include "{kit}"', *lines[1:], *([tran] if tran else []), ".end", ""])


# -----------------------------------------------------------------------------
# Oscillator tuning curves
# -----------------------------------------------------------------------------

# Rings are enabled 1 ns into every run. Held by en through the operating
# point, they start from a known state instead of balancing at mid-rail.
START = "ven_{node} {node} 0 pwl(0 0 {time:.4g} 0 {rise:.4g} {vdd})"


def start(node, vdd, time=1e-9):
    return START.format(node=node, vdd=vdd, time=time, rise=time + 50e-12)

def load_lines(index, clk, mode, behavioural, output="en", divider=False):
    """The ring's real loads: divider, output buffer and wire.

    Without divider only the divider's input gate (and2_4 in mmd) is placed,
    because the whole divider has some 1100 MOSFETs.
    """
    levels = " ".join("vdd" if bit else "0" for bit in bits(mode["nint"], 5))
    if divider:
        first = f"xmmd{index} {clk} {levels} en fdiv{index} vdd 0 {cell_name('mmd', behavioural)}"
    else:
        first = f"xgate{index} {clk} en 0 0 vdd vdd gate{index} sky130_fd_sc_hd__and2_4"
    return [first,
            f"xout{index} {clk} {output} out{index} vdd 0 {cell_name('outbuf', behavioural)}",
            f"cout{index} out{index} 0 0.2p",
            f"cwire{index} {clk} 0 20f"]


def tuning_curves(corner, mode, behavioural):
    """Frequency against vcoarse for every band, one loaded ring swept band by band.

    The rings are run one at a time. Sixteen free-running rings in one deck
    would put an edge somewhere at almost every instant and keep the time
    step small for all of them.
    """
    vdd = corner.vdd
    ramp_start, ramp_stop = 10e-9, 80e-9
    low, high = 0.3, vdd - 0.3
    lines = [f"* GRIFO ring tuning at {corner.name}", *includes(corner, behavioural),
             f"vdd vdd 0 {vdd}", start("en", vdd), f"vfine vfine 0 {vdd / 2}",
             f"vcoarse vcoarse 0 pwl(0 {low} {ramp_start} {low} {ramp_stop} {high})",
             *(f"vband{bit} band{bit} 0 0" for bit in (3, 2, 1, 0)),
             f"xbias vdd ibcp ibvco vdd 0 {cell_name('bias', behavioural)}",
             "rbias ibcp 0 50k",
             f"xvco vcoarse vfine band3 band2 band1 band0 en ibvco clk vdd 0 {cell_name('vco', behavioural)}",
             *load_lines(0, "clk", mode, behavioural, output="0"),
             ".save time v(clk)", OPTIONS, ".control"]
    step = 1 / (STEPS_PER_CYCLE * 1.8e9)
    for band in range(16):
        lines += [f"alter vband{3 - index} dc={vdd if bit else 0}" for index, bit in enumerate(bits(band, 4))]
        lines += [f"tran 10p {ramp_stop:.4g} 0 {step:.4g}", f"write tuning_band{band}.raw v(clk)"]
    lines.append(".endc")
    deck = finish(lines, corner, behavioural, "")
    simulate(corner, "tuning", deck, outputs=[f"tuning_band{band}.raw" for band in range(16)])
    curves = {}
    for band in range(16):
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
    return curves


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
# Preset coarse voltage, fine gain and trim
# -----------------------------------------------------------------------------

def gains(corner, mode, behavioural, band, coarse):
    vdd, delta = corner.vdd, 0.05
    points = [(coarse - delta, vdd / 2), (coarse + delta, vdd / 2),
              (coarse, vdd / 2 - delta), (coarse, vdd / 2 + delta), (coarse, vdd / 2)]
    levels = " ".join("vdd" if bit else "0" for bit in bits(band, 4))
    lines = [f"* GRIFO ring gain and fine pump at {corner.name}", *includes(corner, behavioural),
             f"vdd vdd 0 {vdd}", start("en", vdd)]
    for index, (vc, vf) in enumerate(points):
        lines += [f"vc{index} vc{index} 0 {vc:.5f}", f"vf{index} vf{index} 0 {vf:.5f}",
                  f"xbias{index} vdd ibcp{index} ibvco{index} vdd 0 {cell_name('bias', behavioural)}",
                  f"rbias{index} ibcp{index} 0 50k",
                  f"xvco{index} vc{index} vf{index} {levels} en ibvco{index} clk{index} vdd 0 "
                  f"{cell_name('vco', behavioural)}"]
        lines += load_lines(index, f"clk{index}", mode, behavioural, divider=index == 4)

    # fine pump legs at code 16 into a held node: up, offset, idle
    pump = cell_name("cp_fine", behavioural)
    for name, (up, window) in {"up": ("vdd", "0"), "offset": ("0", "vdd"), "idle": ("0", "0")}.items():
        lines += [f"vp_{name} vp_{name} 0 {vdd / 2}",
                  f"xcp_{name} {up} 0 {window} 0 0 vdd 0 0 0 0 vp_{name} vdd 0 {pump}"]

    # coarse pump into a node held at the preset estimate: up, offset, idle
    coarse_pump = cell_name("cp_coarse", behavioural)
    for name, (up, window) in {"up": ("vdd", "0"), "offset": ("0", "vdd"), "idle": ("0", "0")}.items():
        lines += [f"vq_{name} vq_{name} 0 {coarse:.5f}",
                  f"xbq_{name} vdd ibq_{name} ibq_spare_{name} vdd 0 {cell_name('bias', behavioural)}",
                  f"rbq_{name} ibq_spare_{name} 0 50k",
                  f"xcq_{name} {up} 0 {window} vdd 0 ibq_{name} vq_{name} low_{name} high_{name} vdd 0 "
                  f"{coarse_pump}"]

    # reference path and offset window, for the start of the short run
    lines += [f"bsine sine 0 v = {REF_PEAK}*sin(6.283185307*{F_REF:g}*time)", "rsine sine ref_in 50",
              f"xref ref_in vdd ref ref_clk vdd 0 {cell_name('refbuf', behavioural)}",
              "cref ref 0 20f", "cref_clk ref_clk 0 20f",
              f"xpfd ref 0 vdd vdd up dn window late early vdd 0 {cell_name('pfd', behavioural)}",
              *(f"c{name} {name} 0 20f" for name in ("up", "dn", "window", "late", "early"))]
    lines.append(".save time " + " ".join(f"v(clk{index})" for index in range(5))
                 + " v(fdiv4) v(ref) v(window) i(vp_up) i(vp_offset) i(vp_idle)"
                 + " i(vq_up) i(vq_offset) i(vq_idle)")
    stop = 70e-9
    step = 1 / (STEPS_PER_CYCLE * mode["target"] * 1.2)
    deck = finish(lines, corner, behavioural, f"{OPTIONS}\n.tran 10p {stop} 0 {step:.4g}")
    simulate(corner, "gain", deck)
    vectors = edges.read(corner.folder / "gain.raw")
    time = vectors["time"]
    frequency = []
    for index in range(5):
        rise = edges.crossings(time, edges.vector(vectors, f"v(clk{index})"), vdd / 2, "rise")
        rise = rise[rise > 30e-9]
        edges.need(rise, 10, f"ring at point {index} of the gain run")
        frequency.append((len(rise) - 1) / (rise[-1] - rise[0]))
    late = time > stop - 10e-9
    # current that the pump drives into the held node enters the source's + end
    current = {name: float(np.mean(edges.vector(vectors, f"i({name})")[late]))
               for name in ("vp_up", "vp_offset", "vp_idle", "vq_up", "vq_offset", "vq_idle")}
    icp = current["vp_up"] - current["vp_idle"]
    offset = current["vp_idle"] - current["vp_offset"]
    if icp <= 0 or offset <= 0:
        raise RunError(f"fine pump gives up {icp * 1e6:.1f} uA and offset {offset * 1e6:.1f} uA at code 16")
    coarse_up = current["vq_up"] - current["vq_idle"]
    coarse_offset = current["vq_idle"] - current["vq_offset"]
    if coarse_up <= 0 or coarse_offset <= 0:
        raise RunError(f"coarse pump gives up {coarse_up * 1e6:.1f} uA and offset {coarse_offset * 1e6:.1f} uA")
    low, high = frequency[0], frequency[1]
    if high <= low:
        raise RunError("ring frequency does not rise with vcoarse")
    preset = coarse - delta + 2 * delta * (mode["target"] - low) / (high - low)
    kf = (frequency[3] - frequency[2]) / (2 * delta)
    if kf <= 0:
        raise RunError("ring frequency does not rise with vfine")
    code = min(max(round(16 * ICP_NOMINAL * KF_NOMINAL * mode["target"] / (icp * kf)), 1), 31)

    # divider edge against the ring's enable at 1 ns, reference delay, window
    divider = edges.crossings(time, edges.vector(vectors, "v(fdiv4)"), vdd / 2, "rise")
    divider = edges.need(divider[divider > 30e-9], 1, "divider in the gain run")
    reference = edges.need(edges.crossings(time, edges.vector(vectors, "v(ref)"), vdd / 2, "rise"), 2,
                           "reference buffer in the gain run")
    opened = edges.crossings(time, edges.vector(vectors, "v(window)"), vdd / 2, "rise")
    closed = edges.crossings(time, edges.vector(vectors, "v(window)"), vdd / 2, "fall")
    edges.need(opened, 2, "offset window in the gain run")
    closed = edges.need(closed[closed > opened[1]], 1, "offset window in the gain run")
    return dict(preset=preset, kf=kf, kc=(high - low) / (2 * delta), icp=icp, offset=offset, code=code,
                coarse_up=coarse_up, coarse_offset=coarse_offset,
                divider=float(divider[0] - 1e-9), divider_period=mode["nint"] / frequency[4],
                reference=float(reference[-1] % (1 / F_REF)), window=float(closed[0] - opened[1]),
                window_delay=float(opened[1] - reference[reference < opened[1]][-1]))


# -----------------------------------------------------------------------------
# Whole loop
# -----------------------------------------------------------------------------

MASH_FILE = "spice/mash_cosim.spice"


def loop_deck(corner, mode, behavioural, band, preset, use_mash, stop, step=None, parameters=None):
    vdd = corner.vdd
    lines = [f"* GRIFO closed loop at {corner.name}", *includes(corner, behavioural, True, parameters)]
    if use_mash:
        mash = ROOT / MASH_FILE
        if not mash.is_file():
            raise RunError(f"{MASH_FILE} is missing, so the modulator can't be in the loop")
        lines.append(f'.include "{mash}"')

    lines += ["", "* supplies", f"vana vdd_ana 0 {vdd}", f"vdig vdd_dig 0 {vdd}"]
    phase = f" + {STEP_PHASE}*u(time-{step:.6g})" if step else ""
    lines += ["", "* reference", f"bref ref_src 0 v = {REF_PEAK}*sin(6.283185307*{F_REF:g}*time{phase})",
              "rref ref_src ref_in 50"]

    # every static control from its own tie cell
    static = {"pll_en": 1, "pump_en": 1, "window_en": 1,
              "cal_up": 0, "cal_dn": 0, "preset": 0}
    static |= {f"band{3 - index}": bit for index, bit in enumerate(bits(band, 4))}
    static |= {f"trim{4 - index}": bit for index, bit in enumerate(bits(preset["code"], 5))}
    if not use_mash:
        static |= {f"div_n{4 - index}": bit for index, bit in enumerate(bits(mode["nint"], 5))}
    lines += ["", "* static controls"]
    for name, bit in static.items():
        high, low = (name, f"{name}_spare") if bit else (f"{name}_spare", name)
        lines.append(f"xtie_{name} 0 0 vdd_dig vdd_dig {high} {low} sky130_fd_sc_hd__conb_1")
    # The ring starts so that its first steady divider edge falls one window
    # after a reference edge, and the detector starts 2 ns ahead of that
    # reference edge. Earlier, the detector would pump up on reference edges
    # alone while the divider starts.
    enable, detector = alignment(preset)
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

    lines += ["", "* start", f".ic v(xana.vcoarse)={preset.get('vcoarse', preset['preset']):.4f} "
              f"v(xana.vfine)={preset.get('vfine', vdd / 2):.4f} v(xana.vpump)={preset.get('vpump', vdd / 2):.4f}"]
    lines.append(".save time v(xana.vco_clk) v(xana.ref) v(clk_div) v(xana.vcoarse) v(xana.vfine) "
                 "v(xana.vpump) i(vana)")
    tmax = 1 / (STEPS_PER_CYCLE * mode["target"])
    return finish(lines, corner, behavioural, f"{OPTIONS}\n.tran 10p {stop:.4g} 0 {tmax:.4g}")


def alignment(preset):
    """Enable times of the ring and of the detector, from the gain run's timing."""
    period = 1 / F_REF
    delay = preset.get("lock_delay", preset["window"])
    enable = (preset["reference"] + delay - preset["divider"]) % period
    enable += period if enable < 1e-9 else 0
    detector = enable + preset["divider"] - delay - 2e-9
    return enable, detector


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


def edge_trains(corner, mode, vectors, stop):
    vdd = corner.vdd
    time = vectors["time"]
    if time[-1] < stop * 0.999:
        raise MeasurementError(f"the run stopped at {time[-1] * 1e6:.3f} us")
    vco = edges.crossings(time, edges.vector(vectors, "v(xana.vco_clk)"), vdd / 2, "rise")
    ref = edges.crossings(time, edges.vector(vectors, "v(xana.ref)"), vdd / 2, "rise")
    div = edges.crossings(time, edges.vector(vectors, "v(clk_div)"), vdd / 2, "rise")
    for name, train, period in (("oscillator", vco, 1 / mode["target"]), ("reference", ref, 1 / F_REF),
                                ("divider", div, 1 / F_REF)):
        edges.need(train, 12, name)
        if time[-1] - train[-1] > 3 * period:
            raise MeasurementError(f"the {name} stops at {train[-1] * 1e6:.3f} us")
    return vco, ref, div


def lock_figures(corner, mode, vectors, trains, cycles, window=None):
    """Lock over the last cycles reference periods, power and spur there or in the window given."""
    vco, ref, div = trains
    figures, notes = {}, []
    ratio = mode["nint"] + mode["nfrac"] / 2**FRAC_BITS
    if mode["frac"]:
        # The divider edges carry the modulator's own phase steps of up to two
        # oscillator periods, so the mean frequency is taken from the oscillator.
        figures["lock_ppm"] = abs(edges.frequency_error_ppm(vco, ref, cycles, ratio))
        notes.append(f"divider-edge error over the same span {edges.frequency_error_ppm(div, ref, cycles):+.1f} ppm")
        return figures, notes
    figures["lock_ppm"] = abs(edges.frequency_error_ppm(div, ref, cycles))
    figures["lock_ps"] = edges.delay_spread(ref, div, cycles) * 1e12
    _, delay = edges.delays(ref, div)
    notes.append(f"reference-to-divider delay in lock {delay[-cycles:].mean() * 1e9:.3f} ns")

    time = vectors["time"]
    usable = ref[ref <= div[-1]]
    begin, end = window or (usable[-cycles - 1], usable[-1])
    inside = (time >= begin) & (time <= end)
    energy = -np.trapezoid(edges.vector(vectors, "i(vana)")[inside], time[inside]) * corner.vdd
    figures["analog_mw"] = energy / (time[inside][-1] - time[inside][0]) * 1e3
    # spur from the oscillator edge times, not from the fine node ripple
    figures["spur_rejection_db"] = -edges.spur_dbc(vco, F_REF, begin, end)
    return figures, notes


def step_figures(mode, trains, step):
    vco, ref, div = trains
    peak = edges.step_peak(vco, ref, step, 0.5e-6)
    figures = {"step_peak_mhz": abs(peak) / 1e6,
               "step_settle_us": edges.settling_time(ref, div, step, 1 / F_REF, SETTLE_RAD, 10) * 1e6}
    return figures, [f"step peak is {'above' if peak > 0 else 'below'} the locked frequency"]


def plot(corner, mode_name, vectors, trains):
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
    axes[2].plot(0.5 * (vco[1:] + vco[:-1]) * 1e6, 1e-6 / np.diff(vco), lw=0.3, color="0.7", label="period")
    axes[2].plot(centre * 1e6, frequency / 1e6, label="reference cycle")
    axes[2].set_ylabel("frequency (MHz)")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="best")
    axes[0].set_title(f"GRIFO {mode_name} at {corner.name}")
    path = corner.folder / f"{mode_name}_lock.png"
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="GRIFO closed loop at one corner")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks to replace by their models (debugging only)")
    parser.add_argument("--full", action="store_true",
                        help="run the whole transistor deck for the full settling time (hours of CPU)")
    arguments = parser.parse_args()
    mode = MODES[arguments.mode]
    behavioural = set(BLOCKS) if arguments.mode == "behavioural" else {
        block for block in arguments.behavioural.split(",") if block}
    unknown = behavioural - set(BLOCKS)
    if unknown:
        raise RunError(f"unknown blocks {', '.join(sorted(unknown))}")
    corner = Corner(arguments.mode)
    if behavioural:
        note(f"behavioural blocks: {', '.join(sorted(behavioural))}")

    curves = tuning_curves(corner, mode, behavioural)
    band, coarse = choose_band(curves, mode["target"], corner.vdd)
    preset = gains(corner, mode, behavioural, band, coarse)
    note(f"band {band}, vcoarse {preset['preset']:.4f} V, kf {preset['kf'] / 1e6:.1f} MHz/V, "
         f"kc {preset['kc'] / 1e6:.1f} MHz/V, Icp {preset['icp'] * 1e6:.1f} uA, "
         f"offset {preset['offset'] * 1e6:.1f} uA at code 16, trim code {preset['code']}, "
         f"coarse pump {preset['coarse_up'] * 1e6:.1f} uA up, {preset['coarse_offset'] * 1e6:.1f} uA offset, "
         f"window {preset['window'] * 1e9:.2f} ns from {preset['window_delay'] * 1e9:.2f} ns")

    use_mash = arguments.mode != "behavioural"
    stop = mode["stop"]
    figures = {}

    if arguments.mode == "behavioural" or arguments.full:
        # The debugging deck holds div_n at NINT from tie cells, which is what
        # the modulator gives in integer mode.
        deck = loop_deck(corner, mode, behavioural, band, preset, use_mash, stop, mode["step"])
        figures["cpu_s"] = simulate(corner, "loop", deck)
        check_modulator(corner, "loop", use_mash)
        vectors = edges.read(corner.folder / "loop.raw")
        trains = edge_trains(corner, mode, vectors, stop)
        found, notes = lock_figures(corner, mode, vectors, trains, mode["lock_cycles"], mode["quiet"])
        figures |= found
        if mode["step"]:
            found, more = step_figures(mode, trains, mode["step"])
            figures |= found
            notes += more
        for text in notes:
            note(text)
        note(f"lock transient plot {plot(corner, arguments.mode, vectors, trains)}")
    else:
        figures = short_runs(corner, mode, arguments.mode, band, preset, behavioural)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def check_modulator(corner, name, use_mash):
    if use_mash and "note: grifo_mash_cosim" not in (corner.folder / f"{name}.log").read_text(errors="replace"):
        raise RunError(f"the modulator never started; see {name}.log")


def short_runs(corner, mode, mode_name, band, preset, behavioural):
    """The settling run on fitted models, then the whole transistor deck started in lock.

    A whole transistor run of 7 us costs hours of CPU (about 1900 MOSFETs at
    some 3 ms a Newton iteration), so the settling and the step are run with
    every block behavioural and fitted to this corner's ring and fine pump,
    and lock, power and spur come from a short run of the transistor deck.
    """
    figures = {}
    fitted = {"vco": f"fcentre={mode['target']:.6g} vcentre={preset['preset']:.5f} "
                     f"kc={preset['kc']:.6g} kf={preset['kf']:.6g}",
              "cp_fine": f"ileg={preset['icp'] / 16:.5g} ioffset={preset['offset'] / 16:.5g}",
              "cp_coarse": f"iup={preset['coarse_up']:.5g} ioffset={preset['coarse_offset']:.5g}"}
    deck = loop_deck(corner, mode, set(BLOCKS), band, preset, True, mode["stop"], mode["step"],
                     parameters=fitted)
    figures["settle_cpu_s"] = simulate(corner, "settle", deck)
    check_modulator(corner, "settle", True)
    vectors = edges.read(corner.folder / "settle.raw")
    trains = edge_trains(corner, mode, vectors, mode["stop"])
    found, notes = lock_figures(corner, mode, vectors, trains, mode["lock_cycles"], mode["quiet"])
    for name, value in found.items():
        note(f"settling run on fitted models: {name} {value:.4g}")
    if mode["step"]:
        found, more = step_figures(mode, trains, mode["step"])
        figures |= found
        notes += more
    for text in notes:
        note(f"settling run on fitted models: {text}")
    note(f"settling transient plot {plot(corner, mode_name + '_settle', vectors, trains)}")

    # The transistor run starts from the fitted loop's final filter voltages
    # and lock delay. The models' detector has no input delay and a 7 ns
    # window, so the transistor detector's own figures are added.
    time = vectors["time"]
    preset = dict(preset)
    for node in ("vfine", "vpump"):
        preset[node] = float(edges.vector(vectors, f"v(xana.{node})")[-1])
    # vcoarse is set from the transistor ring's own line, because the
    # quadrature model runs about 0.1 % slow at 50 steps a cycle
    preset["vcoarse"] = preset["preset"] + (corner.vdd / 2 - preset["vfine"]) * preset["kf"] / preset["kc"]
    _, delay = edges.delays(trains[1], trains[2])
    preset["lock_delay"] = float(delay[-10:].mean()) + preset["window_delay"] + preset["window"] - 7e-9
    note(f"transistor run starts at vcoarse {preset['vcoarse']:.4f} V, vfine {preset['vfine']:.4f} V, "
         f"delay {preset['lock_delay'] * 1e9:.3f} ns")
    enable, _ = alignment(preset)
    stop = enable + preset["divider"] + SHORT_CYCLES / F_REF
    deck = loop_deck(corner, mode, behavioural, band, preset, True, stop)
    figures["cpu_s"] = simulate(corner, "loop", deck)
    check_modulator(corner, "loop", True)
    vectors = edges.read(corner.folder / "loop.raw")
    trains = edge_trains(corner, mode, vectors, stop)
    found, notes = lock_figures(corner, mode, vectors, trains, min(mode["lock_cycles"], SHORT_LOCK_CYCLES))
    figures |= found
    for text in notes:
        note(f"transistor run: {text}")
    note(f"transistor run from {enable * 1e9:.2f} ns to {stop * 1e6:.3f} us, lock figures over its last "
         f"{min(mode['lock_cycles'], SHORT_LOCK_CYCLES)} reference cycles")
    note(f"lock transient plot {plot(corner, mode_name, vectors, trains)}")
    return figures


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasurementError) as error:
        print(f"failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
