# =============================================================================
# loop.py   Linear and sampled-data model of the GRIFO loop
# =============================================================================
"""The GRIFO loop after "Analytical Phase Noise Modeling and Charge Pump
Optimization for Fractional-N PLLs", Section III: the filter of Fig. 3 with Z1
open and one more R-C section, fed by the fine pump at the R4/R5 node, with a
coarse integrating path in parallel.

Every function takes the model's parameter dictionary (plant file keys plus
beta, pfd_delay and the noise entries), a band, a trim code and the divider
ratio n.
"""

import heapq
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parent))

import edges  # noqa: E402

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------

STEP_TIME    = 3e-6 + 0.25 / 50e6    # s, as the loop bench's settling run
STOP_TIME    = 7e-6                  # s
SETTLE_RAD   = 0.01
SETTLE_SPAN  = 10                    # reference cycles that set the final phase
PEAK_BEFORE  = 0.5e-6                # s of locked frequency ahead of the step
WARM_UP      = 6e-6                  # s of lock before a run from another run's state
F_LOW        = 1e3                   # Hz, bottom of the crossover search
F_HIGH       = 1e9                   # Hz, top of the crossover search
SLOPE_SPAN   = 30e-12                # s either side of the lock for the detector's small-signal gain,
                                     # unless the parameters give detector_span
DETECTOR     = ("detector_spacing", "detector_fine", "detector_coarse")


class ModelError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Plan's nominal loop
# -----------------------------------------------------------------------------

def nominal():
    """The plan's nominal loop at typical as a parameter dictionary.

    Bands run 330 to 1600 MHz in equal ratios with kf 0.2 and kc 0.45 of the
    frequency, so each band's table is exponential in vcoarse. The noise
    entries are stated inputs, not fits: the ring at the plan's -92 dBc/Hz
    at 1 MHz, the pump from Herzel's equation (43) with gamma 2 and 0.4 V
    overdrive, refbuf at 10 nV/rtHz, an ordinary crystal oscillator, and
    beta at the pump_curvature limit.
    """
    params = dict(f_ref=50e6, vdd=1.8, temp=27.0, icp=140e-6, offset=140e-6, icoarse=20e-6,
                  rb=9e3, vpump_dc=0.9, c2=1e-12, r3=1e3, c3=1e-12, r6=1e3, c4=0.5e-12,
                  ccoarse=60e-12, pfd_reset=300e-12, window=7e-9, late_on=8.051e-9, early_on=8.456e-9,
                  late_off=1.5e-9, early_off=1.5e-9, divider_delay=300e-12, vc_low=0.45,
                  vc_high=1.30, bands=16, band_points=41, corner="nominal", beta=0.01,
                  pfd_delay=0.0, divider_fmax=2.0e9)
    coarse = np.linspace(0.45, 1.35, 41)
    for band in range(16):
        middle = 330e6 * (1600 / 330) ** ((15 - band) / 15)
        params[f"band{band}_vc"] = coarse.copy()
        params[f"band{band}_f"] = middle * np.exp(0.45 * (coarse - 0.9))
        params[f"band{band}_kf"] = 0.2 * middle
        params[f"band{band}_kc"] = 0.45 * middle
    boltzmann = 1.380649e-23
    params["ring_noise"] = {1e6: -92.0, "corner_hz": 0.0}
    params["pump_noise"] = {"white": 4 * 2 * boltzmann * 300.15 * 140e-6 / 0.4, "corner_hz": 1e6}
    params["buffer_noise"] = 1e-16
    params["reference_noise"] = {1e3: -130.0, "floor_dbc_hz": -155.0}
    return params


def nominal_band(params, frequency):
    """The band whose table reaches frequency nearest to its middle."""
    best = None
    for band in range(int(params["bands"])):
        vc, f = band_table(params, band)
        if f[0] <= frequency <= f[-1]:
            distance = abs(math.log(frequency / np.interp(0.5 * (vc[0] + vc[-1]), vc, f)))
            if best is None or distance < best[1]:
                best = (band, distance)
    if best is None:
        raise ModelError(f"no band reaches {frequency / 1e6:.1f} MHz")
    return best[0]


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

LADDER = ("rb", "c2", "r3", "c3", "r6", "c4", "ccoarse")


def value(params, key):
    if key not in params:
        raise ModelError(f"parameter {key} is missing")
    number = float(params[key])
    if not math.isfinite(number):
        raise ModelError(f"parameter {key} is not finite")
    return number


def positive(params, key):
    number = value(params, key)
    if number <= 0:
        raise ModelError(f"parameter {key} must be positive, not {number:g}")
    return number


def band_table(params, band):
    vc = np.asarray(params.get(f"band{band}_vc", []), dtype=float)
    f = np.asarray(params.get(f"band{band}_f", []), dtype=float)
    if vc.size < 2 or vc.shape != f.shape or not np.all(np.isfinite(vc)) or not np.all(np.isfinite(f)):
        raise ModelError(f"band {band} has no usable tuning table")
    if np.any(np.diff(vc) <= 0) or np.any(np.diff(f) <= 0):
        raise ModelError(f"band {band} tuning table does not rise")
    return vc, f


def ring_gains(params, band, frequency):
    """kf and kc of the band at frequency, in Hz/V.

    kc is the slope of the band's tuning table there. kf is given at the
    band's middle and is scaled with the frequency, because the ring's gain
    follows its frequency inside a band as it does across bands.
    """
    vc, f = band_table(params, band)
    if not f[0] <= frequency <= f[-1]:
        raise ModelError(f"band {band} spans {f[0] / 1e6:.1f} to {f[-1] / 1e6:.1f} MHz, "
                         f"not {frequency / 1e6:.1f} MHz")
    slope = np.diff(f) / np.diff(vc)
    index = min(max(int(np.searchsorted(f, frequency)) - 1, 0), len(slope) - 1)
    middle = float(np.interp(0.5 * (vc[0] + vc[-1]), vc, f))
    kf = positive(params, f"band{band}_kf") * frequency / middle
    return kf, float(slope[index])


def detector_table(params):
    """The measured detector near lock, or None when the parameters hold none.

    detector_spacing is the divider edge minus the reference edge at the
    PFD, detector_fine and detector_coarse the net charge per reference
    cycle that each pump delivers there, window off (the sampled-data run
    follows it only then; the linear loop takes its slopes in either mode).
    """
    present = [key for key in DETECTOR if key in params]
    if not present:
        return None
    if len(present) != len(DETECTOR):
        raise ModelError(f"detector table lacks {', '.join(key for key in DETECTOR if key not in params)}")
    try:
        spacing, fine, coarse = (np.asarray(params[key], dtype=float).ravel() for key in DETECTOR)
    except (TypeError, ValueError):
        raise ModelError("detector table is not numeric") from None
    if len(spacing) < 2 or not len(spacing) == len(fine) == len(coarse):
        raise ModelError("detector table needs at least two points and columns of equal length")
    if not all(np.all(np.isfinite(values)) for values in (spacing, fine, coarse)):
        raise ModelError("detector table is not finite")
    if np.any(np.diff(spacing) <= 0):
        raise ModelError("detector spacings must rise")
    return spacing, fine, coarse


def table_zero(spacing, charge):
    """Spacing of a table's first rise through zero charge."""
    above = np.nonzero(charge > 0)[0]
    if not len(above) or above[0] == 0:
        raise ModelError("the detector's coarse charge does not pass zero inside its table")
    high = above[0]
    low = high - 1
    return float(spacing[low] - charge[low] * (spacing[high] - spacing[low]) / (charge[high] - charge[low]))


def table_slope(spacing, charge, centre, span=SLOPE_SPAN):
    """Straight-line slope of a table over centre +- span, or over the two nearest points."""
    inside = np.abs(spacing - centre) <= span
    if inside.sum() < 2:
        inside = np.zeros(len(spacing), dtype=bool)
        inside[np.argsort(np.abs(spacing - centre))[:2]] = True
    return float(np.polyfit(spacing[inside], charge[inside], 1)[0])


class Loop:
    """Gains, ladder and delay of one operating point."""

    def __init__(self, params, band, code, n):
        if not 1 <= code <= 31 or code != round(code):
            raise ModelError(f"trim code {code} is not 1 to 31")
        if not math.isfinite(n) or n <= 0:
            raise ModelError(f"divider ratio {n} is not positive")
        self.f_ref = positive(params, "f_ref")
        self.n = float(n)
        self.frequency = self.n * self.f_ref
        self.kf, self.kc = ring_gains(params, band, self.frequency)
        self.icp = positive(params, "icp") * code / 16
        self.offset = positive(params, "offset") * code / 16
        self.icoarse = positive(params, "icoarse")
        self.rb, self.c2, self.r3, self.c3, self.r6, self.c4, self.ccoarse = (
            positive(params, key) for key in LADDER)
        self.reset = positive(params, "pfd_reset")
        self.window = positive(params, "window")
        self.pump_delay = value(params, "pfd_delay")
        self.divider_delay = value(params, "divider_delay")
        self.vpump_dc = value(params, "vpump_dc")
        if self.pump_delay < 0 or self.divider_delay < 0:
            raise ModelError("pfd_delay and divider_delay must not be negative")

        # small-signal pump gains, charge per cycle per second of spacing
        self.detector = detector_table(params)
        self.fine_slope, self.coarse_slope = self.icp, self.icoarse
        if self.detector is not None:
            spacing, fine, coarse = self.detector
            span = positive(params, "detector_span") if "detector_span" in params else SLOPE_SPAN
            self.lock_spacing = table_zero(spacing, coarse)
            self.fine_slope = table_slope(spacing, fine, self.lock_spacing, span)
            self.coarse_slope = table_slope(spacing, coarse, self.lock_spacing, span)
            if self.fine_slope <= 0 or self.coarse_slope <= 0:
                raise ModelError("the detector's charge falls with the spacing at lock")

    # -------------------------------------------------------------------------
    # Ladder
    # -------------------------------------------------------------------------

    def ladder(self, s):
        """Transimpedance from the pump current to vfine, and vfine's own impedance.

        The own impedance is taken with the pump open, as a current source
        leaves it, and gives the ladder's thermal noise at vfine.
        """
        s = np.asarray(s, dtype=complex)
        z4 = 1 / (s * self.c4)
        z3 = 1 / (s * self.c3 + 1 / (self.r6 + z4))
        y2 = 1 / self.rb + s * self.c2 + 1 / (self.r3 + z3)
        transfer = (1 / y2) * (z3 / (self.r3 + z3)) * (z4 / (self.r6 + z4))
        z2 = 1 / (1 / self.rb + s * self.c2)
        z3_back = 1 / (s * self.c3 + 1 / (self.r3 + z2))
        own = 1 / (s * self.c4 + 1 / (self.r6 + z3_back))
        return transfer, own

    def delay(self):
        """Loop delay: half a reference period for the sampling, the pump and the divider."""
        return 0.5 / self.f_ref + self.pump_delay + self.divider_delay

    # -------------------------------------------------------------------------
    # Open loop
    # -------------------------------------------------------------------------

    def forward(self, s):
        """Pump current per radian of phase error times the paths' gains, in rad/s per rad.

        With a measured detector the pumps' gains are its slopes at lock.
        """
        transfer, _ = self.ladder(s)
        fine = self.fine_slope * self.kf * transfer
        coarse = self.coarse_slope * self.kc / (s * self.ccoarse)
        return fine + coarse

    def open_loop(self, frequency):
        """H0/N of Herzel's equations (2) and (8), with the loop delay."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.forward(s) / s / self.n * np.exp(-s * self.delay())

    def closed_loop(self, frequency):
        """H of Herzel's equation (8)."""
        gain = self.open_loop(frequency)
        return gain / (1 + gain)


def open_loop(params, band, code, n, frequency_hz):
    return Loop(params, band, code, n).open_loop(frequency_hz)


def bandwidth_phase_margin(params, band, code, n):
    """Unity-gain frequency of the whole open loop and its phase margin in degrees."""
    loop = Loop(params, band, code, n)
    grid = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 4001)
    magnitude = np.abs(loop.open_loop(grid))
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] <= 1 or not len(below):
        raise ModelError("the open loop does not cross unity gain between 1 kHz and 1 GHz")
    first = below[0]
    crossing = brentq(lambda f: math.log(abs(loop.open_loop(f))), grid[first - 1], grid[first], xtol=1e-3)
    span = np.append(grid[:first], crossing)
    phase = np.unwrap(np.angle(loop.open_loop(span)))
    return crossing, 180 + math.degrees(phase[-1])


# -----------------------------------------------------------------------------
# Sampled-data run
# -----------------------------------------------------------------------------

class Sampled:
    """The loop with one pump pulse a reference cycle, solved exactly between events.

    State: vpump, the ladder's middle node and vfine against their DC level,
    vcoarse against its lock level, and the ring's phase in cycles. Between
    events the pump currents are constant, so the ladder moves along its
    own modes (the exact matrix exponential of an RC ladder, whose poles
    are real), vcoarse ramps, and the phase is their integral in closed form.
    """

    def __init__(self, loop, window):
        self.loop = loop
        self.window = window
        c = loop
        ladder = np.array([
            [-(1 / c.rb + 1 / c.r3) / c.c2, 1 / (c.r3 * c.c2), 0.0],
            [1 / (c.r3 * c.c3), -(1 / c.r3 + 1 / c.r6) / c.c3, 1 / (c.r6 * c.c3)],
            [0.0, 1 / (c.r6 * c.c4), -1 / (c.r6 * c.c4)]])
        poles, modes = np.linalg.eig(ladder)
        if np.any(np.abs(np.imag(poles)) > 0) or np.any(np.real(poles) >= 0):
            raise ModelError("the fine ladder's poles are not real and negative")
        self.poles = np.real(poles)
        self.modes = np.real(modes)
        self.inverse = np.linalg.inv(self.modes)
        self.settled = -np.linalg.solve(ladder, np.array([1 / c.c2, 0.0, 0.0]))

    def advance(self, state, inputs, span):
        """State after span seconds at constant pump currents."""
        if span <= 0:
            return state
        c = self.loop
        fine, coarse = inputs
        final = self.settled * fine
        modal = self.inverse @ (state[:3] - final)
        decay = np.exp(self.poles * span)
        ladder = final + self.modes @ (decay * modal)
        area = final[2] * span + self.modes[2] @ ((decay - 1) / self.poles * modal)
        vc = state[3] + coarse * span / c.ccoarse
        phase = (state[4] + c.frequency * span
                 + c.kc * (state[3] * span + coarse * span * span / (2 * c.ccoarse)) + c.kf * area)
        return np.array([*ladder, vc, phase])

    def crossing(self, state, inputs, span, target):
        """Time within span at which the ring phase reaches target, by guarded Newton steps."""
        c = self.loop
        low, high = 0.0, span
        guess = min(max((target - state[4]) / c.frequency, low), high)
        for _ in range(60):
            moved = self.advance(state, inputs, guess)
            miss = moved[4] - target
            if miss < 0:
                low = guess
            else:
                high = guess
            rate = c.frequency + c.kf * moved[2] + c.kc * moved[3]
            if abs(miss) < 1e-12 or high - low < 1e-18:
                return guess, moved
            step = guess - miss / rate
            guess = step if low < step < high else 0.5 * (low + high)
        raise ModelError("the divider edge could not be placed")

    def currents(self, up, down, window):
        c = self.loop
        return (c.icp * up - c.offset * down - c.offset * window, c.icoarse * (up - down - window))

    def measured(self):
        """True when the cycle's charge follows the measured detector, which holds with the window off."""
        return self.loop.detector is not None and not self.window

    def correction(self, reference, divider):
        """Charge to add to a cycle's pulses so that each pump gives the measured charge.

        The pulses give the static currents over their widths. Outside the
        table the correction at its nearer end holds, so far from lock the
        pumps keep their static gains.
        """
        c = self.loop
        spacing, fine, coarse = c.detector
        lag = min(max(divider - reference, spacing[0]), spacing[-1])
        later = max(lag, 0.0) + c.reset
        ideal_fine = c.icp * later - c.offset * (later - lag)
        ideal_coarse = c.icoarse * lag
        return (float(np.interp(lag, spacing, fine)) - ideal_fine,
                float(np.interp(lag, spacing, coarse)) - ideal_coarse)

    def lock_point(self):
        """Divider edge after the reference edge, and the mean fine node, in lock.

        The coarse pump's charge nulls: UP from the reference edge to the
        divider edge plus the reset, DN for the reset, and the offset for
        the window when it is on. The fine node then holds the fine pump's
        net charge through Rb.
        """
        c = self.loop
        if self.measured():
            spacing, fine, _ = c.detector
            lag = c.lock_spacing
            return lag, float(np.interp(lag, spacing, fine)) * c.f_ref * c.rb
        span = c.window if self.window else 0.0
        lag = span
        fine_charge = c.icp * (lag + c.reset) - c.offset * (c.reset + span)
        return lag, fine_charge * c.f_ref * c.rb

    def settled_lock(self, n):
        """State at a reference edge, and the divider lag, after WARM_UP of lock."""
        references, dividers, _, states = self.run(n, 0.0, 0.0, WARM_UP)
        _, delay = edges.delays(references, dividers)
        return states[-1], float(delay[-SETTLE_SPAN:].mean())

    def start_state(self, start, n):
        """Time of the first reference edge, the divider lag behind it and the state there.

        Without start the loop begins at its lock point. start holds another
        run's offsets from its own final lock at one of its reference edges
        (node voltages, ring frequency and divider lag), and the model starts
        from its own settled lock plus those offsets, so that it follows
        that run's leftover drift.
        """
        c = self.loop
        if start is None:
            lag, fine = self.lock_point()
            return 1 / c.f_ref, lag, np.array([fine, fine, fine, -c.kf * fine / c.kc, 0.0])
        try:
            offsets = {key: float(start[key]) for key in ("time", "vpump", "middle", "vfine",
                                                          "frequency", "lag")}
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"start state is incomplete ({error})") from None
        if not all(math.isfinite(number) for number in offsets.values()):
            raise ModelError("start state is not finite")
        state, lag = self.settled_lock(n)
        coarse = (offsets["frequency"] - c.kf * offsets["vfine"]) / c.kc
        state = state + np.array([offsets["vpump"], offsets["middle"], offsets["vfine"], coarse, 0.0])
        return offsets["time"], lag + offsets["lag"], state

    def run(self, n, step_rad, step_time, stop, start=None):
        """Reference edges, divider edges and the ring phase at each reference edge."""
        c = self.loop
        period = 1 / c.f_ref
        first, lag, state = self.start_state(start, n)

        # ring phase that puts the first divider edge lag after the first reference edge
        target = float(n)
        state[4] = target - c.frequency * (lag - c.divider_delay)
        pending = []
        if state[4] >= target:
            # the count ended before the first reference edge, its divider edge is due
            pending.append(max(first + lag, first))
            target += n

        def reference(index):
            edge = first + index * period
            shifted = edge - step_rad / (2 * math.pi) * period
            return shifted if step_rad and shifted > step_time else edge

        events = [(reference(0), 0, "reference", 0)]
        events += [(when, 1, "divider", None) for when in pending]
        heapq.heapify(events)
        order = 2
        up = down = window = 0
        flags = {"up": False, "down": False}
        last = {"reference": first, "divider": first}
        inputs = self.currents(up, down, window)
        time = first
        references, dividers, phases, states = [], [], [], []

        def schedule(when, kind, payload=None):
            nonlocal order
            order += 1
            heapq.heappush(events, (when, order, kind, payload))

        while events and events[0][0] <= stop:
            when = events[0][0]
            ahead = self.advance(state, inputs, when - time)
            if ahead[4] >= target:
                # divider count ends inside this span
                span, state = self.crossing(state, inputs, when - time, target)
                time += span
                schedule(time + c.divider_delay, "divider")
                target += n
                continue
            state, time = ahead, when
            _, _, kind, payload = heapq.heappop(events)

            if kind == "reference":
                last["reference"] = time
                references.append(time)
                phases.append(state[4])
                states.append(state)
                schedule(reference(payload + 1), "reference", payload + 1)
                flags["up"] = True
                schedule(time + c.pump_delay, "pump", ("up", 1))
                if self.window:
                    schedule(time + c.pump_delay, "pump", ("window", 1))
                    schedule(time + c.window + c.pump_delay, "pump", ("window", 0))
                if flags["down"]:
                    schedule(time + c.reset, "reset")
            elif kind == "divider":
                last["divider"] = time
                dividers.append(time)
                flags["down"] = True
                schedule(time + c.pump_delay, "pump", ("down", 1))
                if flags["up"]:
                    schedule(time + c.reset, "reset")
            elif kind == "reset":
                if flags["up"] and flags["down"]:
                    flags["up"] = flags["down"] = False
                    schedule(time + c.pump_delay, "pump", ("up", 0))
                    schedule(time + c.pump_delay, "pump", ("down", 0))
                    if self.measured():
                        schedule(time + c.pump_delay, "charge",
                                 self.correction(last["reference"], last["divider"]))
            elif kind == "charge":
                # the charge lands on C2 and Ccoarse at once, as the pulses end
                fine, coarse = payload
                state = state + np.array([fine / c.c2, 0.0, 0.0, coarse / c.ccoarse, 0.0])
            else:
                name, level = payload
                up, down, window = (level if name == "up" else up, level if name == "down" else down,
                                    level if name == "window" else window)
                inputs = self.currents(up, down, window)
        return np.array(references), np.array(dividers), np.array(phases), np.array(states)


def step_response(params, band, code, n, step_rad=0.5, window=False,
                  step_time=STEP_TIME, stop=STOP_TIME, start=None):
    """A reference phase step in the sampled-data loop, with the loop bench's figures.

    peak_hz is the largest excursion of the ring's mean frequency in a
    reference period after the step, from its mean over 0.5 us ahead of it.
    settle_s runs from the step until the phase error at the PFD stays within
    0.01 rad of its final value. The ring's phase is known exactly at each
    reference edge here, where the bench interpolates it between ring edges.
    start (see Sampled.start_state) begins the run from another run's state.
    time holds the reference edges, frequency the ring's mean frequency over
    the period that ends at each, and phase the phase error there (nan
    before the first divider edge).
    """
    if n != round(n):
        raise ModelError("the step response runs in integer mode, so n must be whole")
    loop = Loop(params, band, code, n)
    references, dividers, phases, _ = Sampled(loop, window).run(int(round(n)), step_rad, step_time, stop, start)
    if len(references) < 3 or len(dividers) < SETTLE_SPAN + 2:
        raise ModelError("the run holds too few edges")
    period = 1 / loop.f_ref

    centre = 0.5 * (references[1:] + references[:-1])
    frequency = np.diff(phases) / np.diff(references)
    settled = frequency[(centre > step_time - PEAK_BEFORE) & (centre < step_time)]
    after = frequency[centre > step_time]
    if len(settled) < 2 or len(after) < 2:
        raise ModelError("the step leaves too few cycles on either side")
    excursion = after - settled.mean()
    peak = float(excursion[np.argmax(np.abs(excursion))])

    try:
        settle = edges.settling_time(references, dividers, step_time, period, SETTLE_RAD, SETTLE_SPAN)
    except edges.MeasurementError as error:
        raise ModelError(f"settling time: {error}") from None

    times, delay = edges.delays(references, dividers)
    phase = np.full(len(references), np.nan)
    phase[np.searchsorted(references, times)] = 2 * math.pi * (delay - delay[-SETTLE_SPAN:].mean()) / period
    return dict(peak_hz=peak, settle_s=settle, time=references,
                frequency=np.concatenate(([np.nan], frequency)), phase=phase,
                references=references, dividers=dividers)
