# =============================================================================
# test_noise.py   Noise sources against closed forms
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import loop  # noqa: E402
import noise  # noqa: E402
from noise import NoiseError  # noqa: E402

BAND = 4
SILENT = {1e6: -400.0}


def quiet():
    """The nominal loop with every source but the one under test silenced."""
    return loop.nominal() | {"reference_noise": dict(SILENT), "ring_noise": dict(SILENT),
                             "buffer_noise": 0.0, "pump_noise": {"white": 0.0}, "temp": -273.15,
                             "beta": 0.0}


@pytest.fixture
def flat(monkeypatch):
    """Closed-loop gain held at a constant, so each source has a closed form."""
    def hold(level):
        monkeypatch.setattr(loop.Loop, "closed_loop", lambda self, frequency: np.full(
            np.shape(frequency), level, dtype=complex))
    return hold


# -----------------------------------------------------------------------------
# Closed forms
# -----------------------------------------------------------------------------

def test_white_reference_floor_in_band(flat):
    # S0 * N^2 flat from 10 kHz to 25 MHz, both sidebands
    flat(1.0)
    params = quiet() | {"reference_noise": {1e4: -400.0, "floor_dbc_hz": -150.0}}
    parts = noise.jitter_sources(params, BAND, 16, 20)
    expected = math.sqrt(2 * 1e-15 * 20 ** 2 * (25e6 - 10e3)) / (2 * math.pi * 1e9)
    assert parts["reference"] == pytest.approx(expected, rel=1e-6)
    assert noise.jitter(params, BAND, 16, 20) == pytest.approx(expected, rel=1e-6)


def test_buffer_noise_against_the_sine_slope(flat):
    flat(1.0)
    params = quiet() | {"buffer_noise": 1e-16}
    density = noise.spectra(params, BAND, 16, 20, [1e5])["buffer"][0]
    # one-sided input, halved to the two-sided convention
    assert density == pytest.approx(0.5e-16 / 0.5 ** 2 * 400, rel=1e-9)


def test_free_ring_outside_the_loop(flat):
    # -92 dBc/Hz at 1 MHz falling 20 dB a decade, integrated in closed form
    flat(0.0)
    params = quiet() | {"ring_noise": {1e6: -92.0}}
    parts = noise.jitter_sources(params, BAND, 16, 20)
    power = 2 * 10 ** -9.2 * 1e12 * (1 / 10e3 - 1 / 25e6)
    assert parts["oscillator"] == pytest.approx(math.sqrt(power) / (2 * math.pi * 1e9), rel=1e-3)


def test_ring_flicker_corner_below_the_given_point(flat):
    # the point holds both parts, and at the corner flicker equals white
    flat(0.0)
    params = quiet() | {"ring_noise": {1e6: -92.0, "corner_hz": 2e5}}
    density = noise.spectra(params, BAND, 16, 20, [2e4, 2e5, 1e6])["oscillator"]
    white = 10 ** -9.2 / 1.2
    assert density[2] == pytest.approx(10 ** -9.2, rel=1e-9)
    assert density[1] == pytest.approx(2 * white * 25, rel=1e-9)
    assert density[0] == pytest.approx(11 * white * 2500, rel=1e-9)


def test_ring_points_are_joined_in_log_log(flat):
    flat(0.0)
    params = quiet() | {"ring_noise": {1e4: -50.0, 1e6: -90.0, 1e7: -110.0, "floor_dbc_hz": -160.0}}
    density = noise.spectra(params, BAND, 16, 20, [1e5, 1e6, 1e8])["oscillator"]
    floor = 1e-16
    assert density[0] == pytest.approx(1e-7 + floor, rel=1e-9)
    assert density[1] == pytest.approx(1e-9 + floor, rel=1e-9)
    assert density[2] == pytest.approx(1e-13 + floor, rel=1e-9)


def test_reference_point_by_name(flat):
    flat(1.0)
    params = quiet() | {"reference_noise": {"offset_hz": 1e3, "dbc_hz": -130.0, "floor_dbc_hz": -155.0,
                                            "source": "assumed"}}
    density = noise.spectra(params, BAND, 16, 20, [1e4])["reference"][0]
    assert density == pytest.approx((1e-15 + 10 ** -15.5) * 400, rel=1e-9)


def test_filter_noise_totals_kt_over_c4():
    # vfine's open-circuit noise over all frequencies is kT/C4
    model = loop.Loop(loop.nominal(), BAND, 16, 20)
    kelvin = 300.15

    def density(frequency):
        return 2 * noise.BOLTZMANN * kelvin * np.real(model.ladder(2j * np.pi * frequency)[1])

    total = 0.0
    for low, high in [(0, 1e6), (1e6, 1e8), (1e8, 1e10), (1e10, 1e12), (1e12, np.inf)]:
        total += 2 * quad(density, low, high, limit=200)[0]
    assert total == pytest.approx(noise.BOLTZMANN * kelvin / 0.5e-12, rel=1e-3)


def test_pump_noise_counts_both_devices_for_the_duty(flat):
    flat(0.0)
    params = quiet() | {"pump_noise": {"white": 1e-23, "corner_hz": 0.0}}
    model = loop.Loop(params, BAND, 16, 20)
    frequency = 1e6
    transfer, _ = model.ladder(2j * np.pi * frequency)
    tuning = (model.kf / frequency) ** 2
    integer = noise.spectra(params, BAND, 16, 20, [frequency])["pump"][0]
    assert integer == pytest.approx(1e-23 * 2 * 300e-12 * 50e6 * abs(transfer) ** 2 * tuning, rel=1e-9)
    window = noise.spectra(params, BAND, 16, 20, [frequency], fractional=True)["pump"][0]
    assert window / integer == pytest.approx(7.3 / 0.3, rel=1e-9)
    half = noise.spectra(params, BAND, 8, 20, [frequency])["pump"][0]
    model_half = loop.Loop(params, BAND, 8, 20)
    assert half == pytest.approx(0.5 * integer * abs(model_half.ladder(2j * np.pi * frequency)[0]
                                                     / transfer) ** 2, rel=1e-9)


def test_quantization_of_a_third_order_mash(flat):
    # at fs/6 the shaping (2 sin(pi f / fs))^4 is one
    flat(1.0)
    density = noise.spectra(quiet(), BAND, 16, 20, [50e6 / 6], fractional=True)["quantization"][0]
    assert density == pytest.approx((2 * math.pi) ** 2 / (12 * 50e6), rel=1e-9)


def test_detector_folding_against_equation_38(flat):
    flat(0.0)
    params = quiet() | {"beta": 0.01}
    model = loop.Loop(params, BAND, 16, 20)
    sigma = noise.modulator_sigma(20)
    frequency = 1e5
    transfer, _ = model.ladder(2j * np.pi * frequency)
    expected = ((140e-6 / (2 * math.pi)) ** 2 * 0.01 ** 2 * sigma ** 4 / (2 * 50e6)
                * abs(transfer) ** 2 * (model.kf / frequency) ** 2)
    density = noise.spectra(params, BAND, 16, 20, [frequency], fractional=True)["detector"][0]
    assert density == pytest.approx(expected, rel=1e-9)
    mirrored = noise.spectra(params | {"beta": -0.01}, BAND, 16, 20, [frequency], fractional=True)
    assert mirrored["detector"][0] == pytest.approx(expected, rel=1e-9)


def test_modulator_spread_at_a_whole_ratio():
    # the dithered modulator at N = 20 wanders about 0.77 ring periods rms
    assert noise.modulator_sigma(20) == pytest.approx(2 * math.pi * 0.765 / 20, rel=0.02)


# -----------------------------------------------------------------------------
# Modes and the nominal loop
# -----------------------------------------------------------------------------

def test_integer_mode_has_no_modulator_noise():
    parts = noise.jitter_sources(loop.nominal(), BAND, 16, 20)
    assert parts["quantization"] == 0 and parts["detector"] == 0
    assert set(parts) == set(noise.SOURCES)


def test_nominal_jitter_orders():
    params = loop.nominal()
    integer = noise.jitter_sources(params, BAND, 16, 20)
    fractional = noise.jitter_sources(params, BAND, 16, 20, fractional=True)
    assert max(integer, key=integer.get) == "oscillator"
    assert max(fractional, key=fractional.get) == "quantization"
    assert noise.jitter(params, BAND, 16, 20) < 12e-12
    assert noise.jitter(params, BAND, 16, 20, fractional=True) > 20e-12


def test_labels_mark_the_estimates():
    assert "estimate" in noise.LABELS["oscillator"] and "estimate" in noise.LABELS["pump"]
    assert sum("estimate" in label for label in noise.LABELS.values()) == 2


@pytest.mark.parametrize("change, message", [
    ({"ring_noise": {"corner_hz": 1e5}}, "no offset point"),
    ({"ring_noise": [-92.0]}, "dict"),
    ({"reference_noise": {-1e4: -150.0}}, "bad point"),
    ({"reference_noise": {"offset_hz": 1e3, "dbc_hz": "low"}}, "not a number"),
    ({"buffer_noise": -1e-16}, "negative"),
    ({"buffer_noise": {"psd": 1e-16}}, "not a number"),
    ({"temp": float("nan")}, "not finite"),
    ({"pump_noise": {"corner_hz": 1e6}}, "no number"),
    ({"pump_noise": 1e-23}, "pump_noise"),
])
def test_garbled_noise_inputs_fail(change, message):
    with pytest.raises(NoiseError, match=message):
        noise.spectra(loop.nominal() | change, BAND, 16, 20, [1e6])


def test_missing_noise_input_fails():
    params = loop.nominal()
    del params["ring_noise"]
    with pytest.raises(NoiseError, match="missing"):
        noise.jitter(params, BAND, 16, 20)


@pytest.mark.parametrize("offsets", [[], [0.0, 1e6], [np.nan], [[1e5, 1e6]]])
def test_bad_offsets_fail(offsets):
    with pytest.raises(NoiseError, match="offsets"):
        noise.spectra(loop.nominal(), BAND, 16, 20, offsets)


def test_plot_writes_a_picture(tmp_path):
    import plot_noise

    path = tmp_path / "noise.png"
    plot_noise.main([str(path)])
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_pump_noise_of_the_fit_form(flat):
    # the fit gives each device's level and corner
    flat(0.0)
    frequency = 1e5
    alike = quiet() | {"pump_noise": {"white": 1e-23, "flicker_corner": 0.0}}
    fitted = quiet() | {"pump_noise": {"white": 1e-23, "flicker_corner": 0.0, "white_offset": 3e-23,
                                       "flicker_corner_offset": 0.0}}
    flicker = quiet() | {"pump_noise": {"white": 1e-23, "flicker_corner": 1e7 / 0.015}}
    base = noise.spectra(alike, BAND, 16, 20, [frequency])["pump"][0]
    assert noise.spectra(fitted, BAND, 16, 20, [frequency])["pump"][0] == pytest.approx(2 * base, rel=1e-9)
    # duty 0.015 in integer mode, so the corner moves to 1e7 Hz
    assert noise.spectra(flicker, BAND, 16, 20, [frequency])["pump"][0] == pytest.approx(
        base * (1 + 1e7 / frequency), rel=1e-9)


def test_ring_noise_scaled_from_its_own_frequency(flat):
    flat(0.0)
    here = quiet() | {"ring_noise": {1e6: -92.0, "frequency_hz": 1000e6}}
    there = quiet() | {"ring_noise": {1e6: -92.0, "frequency_hz": 500e6}}
    ratio = (noise.spectra(there, BAND, 16, 20, [1e6])["oscillator"][0]
             / noise.spectra(here, BAND, 16, 20, [1e6])["oscillator"][0])
    assert ratio == pytest.approx(4, rel=1e-9)
