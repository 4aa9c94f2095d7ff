#!/usr/bin/env python3
# =============================================================================
# noise.py   Output phase noise and jitter by source
# =============================================================================
"""The seven sources of "Analytical Phase Noise Modeling and Charge Pump
Optimization for Fractional-N PLLs", Section IV, through the GRIFO loop.

Every spectrum is the two-sided PSD of the output phase in rad^2/Hz, which
is the single-sideband phase noise in dBc/Hz where white sources rule
(the paper's remark after equation (1)). Noise inputs in the parameter
dictionary:

    ring_noise       {offset_hz: dBc/Hz, ..., "flicker_corner_hz": corner, "floor_dbc_hz": floor,
                     "frequency_hz": ring frequency}, 1000 MHz unless given (see Profile)
    reference_noise  {offset_hz: dBc/Hz, "floor_dbc_hz": floor} of the crystal
    buffer_noise     input-referred voltage PSD of refbuf, V^2/Hz one-sided, as .noise gives it
    pump_noise       {"white": A^2/Hz two-sided, "flicker_corner": Hz} of the conducting UP
                     device at code 16, and "white_offset", "flicker_corner_offset" of the
                     offset device (the UP device's when left out)
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import extract  # noqa: E402
import loop  # noqa: E402

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

BOLTZMANN      = 1.380649e-23
REF_PEAK       = 0.5          # V, the reference sine at refbuf's input
RING_POINT     = 1000e6       # Hz, where ring_noise is given unless it says
MASH_ORDER     = 3
MASH_CYCLES    = 1 << 16
GRID_POINTS    = 4000
SOURCES        = ("reference", "buffer", "oscillator", "filter", "pump", "quantization", "detector")
LABELS = {
    "reference":    "reference",
    "buffer":       "reference buffer",
    "oscillator":   "oscillator (estimate)",
    "filter":       "loop filter",
    "pump":         "pump device noise (estimate)",
    "quantization": "modulator quantization",
    "detector":     "detector folding",
}


class NoiseError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

CORNER_KEYS = ("corner_hz", "flicker_corner_hz", "flicker_corner", "corner")
WHITE_KEYS  = ("white", "white_a2_hz", "psd")


def first_key(entry, keys, default=None):
    for key in keys:
        if key in entry:
            return entry[key]
    return default


class Profile:
    """A dBc/Hz profile as a two-sided phase PSD.

    The points are taken as given and joined in log-log. Below the first
    point the PSD rises as Herzel's equation (10), 20 dB a decade with the
    flicker corner, and above the last it falls 20 dB a decade, the floor
    being added throughout. A point may be given as offset: dBc/Hz or as
    offset_hz and dbc_hz.
    """

    def __init__(self, entry, name):
        if not isinstance(entry, dict):
            raise NoiseError(f"{name} must be a dict of offset: dBc/Hz")
        points = {key: level for key, level in entry.items() if not isinstance(key, str)}
        if "offset_hz" in entry or "dbc_hz" in entry:
            points[entry.get("offset_hz")] = entry.get("dbc_hz")
        try:
            points = {float(key): float(level) for key, level in points.items()}
        except (TypeError, ValueError):
            raise NoiseError(f"{name}: a point is not a number") from None
        if not points:
            raise NoiseError(f"{name} holds no offset point")
        if any(not (math.isfinite(key) and math.isfinite(level)) or key <= 0 for key, level in points.items()):
            raise NoiseError(f"{name}: bad point in {sorted(points.items())}")
        self.offsets = np.array(sorted(points))
        self.levels = np.array([10 ** (points[key] / 10) for key in self.offsets])
        try:
            self.corner = float(first_key(entry, CORNER_KEYS, 0.0))
            floor = entry.get("floor_dbc_hz")
            self.floor = 0.0 if floor is None else 10 ** (float(floor) / 10)
        except (TypeError, ValueError):
            raise NoiseError(f"{name}: corner or floor is not a number") from None
        if not math.isfinite(self.corner) or self.corner < 0 or not math.isfinite(self.floor):
            raise NoiseError(f"{name}: bad corner or floor")

    def __call__(self, frequency):
        first, last = self.offsets[0], self.offsets[-1]
        inside = np.exp(np.interp(np.log(frequency), np.log(self.offsets), np.log(self.levels)))
        below = self.levels[0] * (first / frequency) ** 2 * (1 + self.corner / frequency) / (1 + self.corner / first)
        above = self.levels[-1] * (last / frequency) ** 2
        shape = np.where(frequency < first, below, np.where(frequency > last, above, inside))
        return shape + self.floor


def pump_entry(entry):
    """White level and corner of the UP device and of the DN (offset) device."""
    if isinstance(entry, dict):
        up = (first_key(entry, WHITE_KEYS), first_key(entry, CORNER_KEYS, 0.0))
        down = (entry.get("white_offset", up[0]), entry.get("flicker_corner_offset", up[1]))
    elif isinstance(entry, (tuple, list)) and len(entry) == 2:
        up = down = tuple(entry)
    else:
        raise NoiseError("pump_noise must be {'white': A^2/Hz, 'corner_hz': Hz}")
    try:
        levels = [float(value) for value in (*up, *down)]
    except (TypeError, ValueError):
        raise NoiseError("pump_noise holds no number for its white level") from None
    if not all(math.isfinite(value) and value >= 0 for value in levels):
        raise NoiseError("pump_noise is negative or not finite")
    return (levels[0], levels[1]), (levels[2], levels[3])


def entry(params, key):
    if key not in params:
        raise NoiseError(f"parameter {key} is missing")
    return params[key]


def number(params, key):
    try:
        value = float(entry(params, key))
    except (TypeError, ValueError):
        raise NoiseError(f"parameter {key} is not a number") from None
    if not math.isfinite(value):
        raise NoiseError(f"parameter {key} is not finite")
    return value


def ratio_words(n):
    """NINT and NFRAC of a divider ratio."""
    whole = math.floor(n)
    fraction = round((n - whole) * extract.MODULUS)
    if fraction == extract.MODULUS:
        whole, fraction = whole + 1, 0
    return whole, fraction


def modulator_sigma(n):
    """sigma_phi of grifo_mash at ratio n, with its LSB dither on.

    The dither keeps the modulator busy at a whole ratio, as equation (17)
    assumes.
    """
    whole, fraction = ratio_words(n)
    sequence = extract.mash_sequence(whole, fraction, MASH_CYCLES, dither=True)
    return extract.sigma_phi(sequence, n)


# -----------------------------------------------------------------------------
# Spectra
# -----------------------------------------------------------------------------

def spectra(params, band, code, n, offsets_hz, fractional=False):
    """Output phase PSD of each source at offsets_hz, rad^2/Hz two-sided."""
    model = loop.Loop(params, band, code, n)
    offsets = np.asarray(offsets_hz, dtype=float)
    if offsets.ndim != 1 or not offsets.size or np.any(~np.isfinite(offsets)) or np.any(offsets <= 0):
        raise NoiseError("offsets must be a non-empty vector of positive frequencies")
    s = 2j * np.pi * offsets
    closed = model.closed_loop(offsets)
    high_pass = np.abs(1 - closed) ** 2
    low_pass = np.abs(closed) ** 2
    transfer, own = model.ladder(s)
    # fine node volts to output phase, rad/V
    tuning = np.abs(2 * np.pi * model.kf / s) ** 2
    period = 1 / model.f_ref
    result = {}

    # (6), (7) reference
    reference = Profile(entry(params, "reference_noise"), "reference_noise")(offsets)
    result["reference"] = reference * model.n ** 2 * low_pass

    # (9) reference buffer
    buffer = number(params, "buffer_noise")
    if buffer < 0:
        raise NoiseError("buffer_noise is negative or not finite")
    result["buffer"] = buffer / 2 / REF_PEAK ** 2 * model.n ** 2 * low_pass

    # (10), (11) oscillator, scaled from the frequency where it was found
    ring_entry = entry(params, "ring_noise")
    ring = Profile(ring_entry, "ring_noise")(offsets)
    found = ring_entry.get("frequency_hz", RING_POINT)
    result["oscillator"] = ring * (model.frequency / found) ** 2 * high_pass

    # (12), (13) filter, taken at vfine so that R3 and R6 count with Rb
    kelvin = number(params, "temp") + 273.15
    result["filter"] = 2 * BOLTZMANN * kelvin * np.real(own) * tuning * high_pass

    # (15), (16) pump device noise. The UP and DN (or offset) devices conduct
    # together, so both count for each on-time.
    duty = (model.reset + (model.window if fractional else 0.0)) / period
    pump = sum(white * code / 16 * duty * (1 + duty * corner / offsets)
               for white, corner in pump_entry(entry(params, "pump_noise")))
    result["pump"] = pump * np.abs(transfer) ** 2 * tuning * high_pass

    # (17), (18) quantization and (38) detector folding, fractional mode only
    if fractional:
        shaping = (2 * np.sin(np.pi * offsets * period)) ** (2 * (MASH_ORDER - 1))
        result["quantization"] = (2 * np.pi) ** 2 / (12 * model.f_ref) * shaping * low_pass
        sigma = modulator_sigma(n)
        beta = number(params, "beta")
        gain = model.icp / (2 * np.pi)
        detector = gain ** 2 * beta ** 2 * sigma ** 4 / (2 * model.f_ref)
        result["detector"] = detector * np.abs(transfer) ** 2 * tuning * high_pass
    else:
        result["quantization"] = np.zeros_like(offsets)
        result["detector"] = np.zeros_like(offsets)
    return result


# -----------------------------------------------------------------------------
# Jitter
# -----------------------------------------------------------------------------

def jitter_sources(params, band, code, n, fractional=False, f_low=10e3, f_high=25e6):
    """rms jitter of each source alone, s, from f_low to f_high (Section VII, (46) and (47))."""
    if not 0 < f_low < f_high:
        raise NoiseError("the band must run from a positive f_low up to f_high")
    grid = np.logspace(math.log10(f_low), math.log10(f_high), GRID_POINTS)
    frequency = float(n) * float(entry(params, "f_ref"))
    result = {}
    for source, density in spectra(params, band, code, n, grid, fractional).items():
        # two-sided density, so both sidebands count
        power = 2 * np.trapezoid(density, grid)
        result[source] = math.sqrt(power) / (2 * math.pi * frequency)
    return result


def jitter(params, band, code, n, fractional=False, f_low=10e3, f_high=25e3 * 1e3):
    """Total rms jitter, s, the sources being uncorrelated (equation (39))."""
    parts = jitter_sources(params, band, code, n, fractional, f_low, f_high)
    return math.sqrt(sum(value ** 2 for value in parts.values()))


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(params, band, code, n):
    lines = []
    for fractional in (False, True):
        parts = jitter_sources(params, band, code, n, fractional)
        total = math.sqrt(sum(value ** 2 for value in parts.values()))
        mode = "fractional" if fractional else "integer"
        lines.append(f"{mode} mode at {n * params['f_ref'] / 1e6:.0f} MHz, 10 kHz to 25 MHz: "
                     f"{total * 1e12:.2f} ps rms")
        for source in SOURCES:
            lines.append(f"    {LABELS[source]:32s} {parts[source] * 1e12:8.3f} ps")
    return lines


def main():
    params = loop.nominal()
    band = loop.nominal_band(params, 1000e6)
    bandwidth, margin = loop.bandwidth_phase_margin(params, band, 16, 20)
    print(f"note: the plan's nominal loop, band {band}, code 16, N = 20: bandwidth "
          f"{bandwidth / 1e6:.3f} MHz, phase margin {margin:.1f} deg")
    print("note: ring, pump, reference and buffer noise are stated inputs here, not fits; ring and pump are estimates")
    print(f"note: sigma_phi of the modulator at N = 20 with dither {modulator_sigma(20):.4f} rad")
    for line in report(params, band, 16, 20):
        print(f"note: {line}")


if __name__ == "__main__":
    main()
