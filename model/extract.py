# =============================================================================
# extract.py   Pump curvature and modulator phase spread
# =============================================================================

import math

import numpy as np

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

MIN_POINTS    = 5
MIN_CYCLES    = 64
FRAC_BITS     = 20
MODULUS       = 1 << FRAC_BITS
LFSR_SEED     = 0x2B5D
LFSR_MASK     = 0x7FFF
OFFSET_RANGE  = (-3, 4)


class ExtractError(ValueError):
    pass


def vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ExtractError(f"{name} is not a sequence of numbers") from None
    if array.ndim != 1:
        raise ExtractError(f"{name} is not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ExtractError(f"{name} holds nan or inf")
    return array


# -----------------------------------------------------------------------------
# Pump curvature
# -----------------------------------------------------------------------------

def beta(phase_rad, current_a):
    """Curvature of the detector's I(phi) about phi = 0, in 1/rad, signed.

    The parabola I0 + K*phi + c*phi^2 is fitted by least squares and
    beta = 2c/K, which is I = I0 + K*phi*(1 + beta/2*phi) of "Analytical
    Phase Noise Modeling and Charge Pump Optimization for Fractional-N
    PLLs", Section IV-G, equation (19), as the cp bench's fit defines it.
    """
    phase = vector(phase_rad, "phase")
    current = vector(current_a, "current")
    if phase.size != current.size:
        raise ExtractError(f"{phase.size} phases for {current.size} currents")
    if phase.size < MIN_POINTS:
        raise ExtractError(f"{phase.size} points, at least {MIN_POINTS} needed")
    if np.unique(phase).size < MIN_POINTS:
        raise ExtractError(f"fewer than {MIN_POINTS} distinct phases")
    curvature, gain, _ = np.polyfit(phase, current, 2)
    if gain <= 0:
        raise ExtractError(f"the detector gain at phi = 0 is not positive ({gain:.3e} A/rad)")
    return float(2 * curvature / gain)


# -----------------------------------------------------------------------------
# Modulator
# -----------------------------------------------------------------------------

def mash_sequence(nint, nfrac, cycles, dither=False):
    """div_n of grifo_mash in fractional mode, one value a divider cycle from reset.

    Each stage adds the previous stage's registered sum, and the carries pass
    through two-stage delays before the cancellation, as in the logic. The
    first value is nint, registered from the reset state.
    """
    if not 0 <= nfrac < MODULUS or nfrac != int(nfrac):
        raise ExtractError(f"nfrac {nfrac} is not a 20-bit value")
    if not 0 < nint < 32 or nint != int(nint):
        raise ExtractError(f"nint {nint} is not a 5-bit ratio")
    if cycles < 1:
        raise ExtractError("at least one cycle is needed")
    nint, nfrac = int(nint), int(nfrac)
    sums = [0, 0, 0]
    carries = [0, 0, 0]
    delays = [[0, 0], [0, 0], [0, 0]]
    lfsr = LFSR_SEED
    ratios = np.empty(cycles, dtype=int)
    for cycle in range(cycles):
        offset = (delays[0][1] + delays[1][0] - delays[1][1]
                  + carries[2] - 2 * delays[2][0] + delays[2][1])
        ratios[cycle] = (nint + offset) & 0x1F
        extra = (lfsr >> 14) & 1 if dither else 0
        totals = [sums[0] + nfrac + extra, sums[1] + sums[0], sums[2] + sums[1]]
        delays = [[carries[stage], delays[stage][0]] for stage in range(3)]
        sums = [total % MODULUS for total in totals]
        carries = [total // MODULUS for total in totals]
        if dither:
            lfsr = ((lfsr << 1) | (((lfsr >> 14) ^ (lfsr >> 13)) & 1)) & LFSR_MASK
    return ratios


# -----------------------------------------------------------------------------
# Phase spread at the detector
# -----------------------------------------------------------------------------

def sigma_phi(div_sequence, n):
    """rms phase of the divider edge at the PFD, in rad of the reference.

    The edge moves by the running sum of div_n less its mean, in ring
    periods, and one ring period is 2*pi/n of the reference.
    """
    sequence = vector(div_sequence, "divider sequence")
    if sequence.size < MIN_CYCLES:
        raise ExtractError(f"{sequence.size} divider cycles, at least {MIN_CYCLES} needed")
    if np.any(sequence != np.round(sequence)):
        raise ExtractError("the divider sequence holds ratios that are not whole")
    try:
        ratio = float(n)
    except (TypeError, ValueError):
        raise ExtractError(f"divider ratio {n!r} is not a number") from None
    if not math.isfinite(ratio) or ratio <= 0:
        raise ExtractError(f"divider ratio {n} is not positive")
    mean = sequence.mean()
    if abs(mean - ratio) > 0.5:
        raise ExtractError(f"the sequence's mean ratio {mean:.3f} is not near n = {ratio:g}")
    offsets = sequence - np.round(ratio)
    if offsets.min() < OFFSET_RANGE[0] - 1 or offsets.max() > OFFSET_RANGE[1] + 1:
        raise ExtractError(f"ratios {sequence.min():g} to {sequence.max():g} are not a modulator's around {ratio:g}")
    wander = np.cumsum(sequence - mean)
    return float(2 * math.pi * wander.std() / ratio)
