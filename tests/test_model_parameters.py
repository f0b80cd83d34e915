import cmath
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
import im3  # noqa: E402
import model_parameters  # noqa: E402

LOW_IF = model_parameters.LOW_HZ - model_parameters.LO_HZ
HIGH_IF = model_parameters.HIGH_HZ - model_parameters.LO_HZ


def chain(current, k, pole, c3):
    """Tone and product phasors at the if of u = i + c3 |i|^2 i, y = k u / (1 + j f / pole)."""
    def conversion(frequency):
        return k / (1 + 1j * frequency / pole)

    squeeze = 1 + c3 * 3 * abs(current) ** 2
    tone_low = conversion(LOW_IF) * current * squeeze
    tone_high = conversion(HIGH_IF) * current * squeeze
    product = c3 * current ** 2 * current.conjugate()
    return tone_low, tone_high, conversion(2 * LOW_IF - HIGH_IF) * product, conversion(2 * HIGH_IF - LOW_IF) * product


# known answers

def test_quad_fit_recovers_its_coefficients():
    current = 2e-4 * cmath.exp(-1.2j)
    k, pole, c3 = 500 * cmath.exp(2.5j), 110e6, 1.1e5 * cmath.exp(3.0j)
    fit = model_parameters.fit_quad(current, current, *chain(current, k, pole, c3))
    assert abs(fit["k"] - k) < 1e-3 * abs(k)
    assert fit["pole"] == pytest.approx(pole, rel=1e-3)
    assert abs(fit["c3"] - c3) < 1e-3 * abs(c3)


def test_quad_fit_is_not_off_by_a_factor_of_two_or_a_sign():
    current = 2e-4 + 0j
    k, pole, c3 = 500 + 0j, 110e6, -1e5 + 0j
    fit = model_parameters.fit_quad(current, current, *chain(current, k, pole, c3))
    assert fit["c3"].real == pytest.approx(-1e5, rel=1e-3)
    assert fit["g40_db"] == pytest.approx(im3.decibels(abs(chain(current, k, pole, c3)[1]) / model_parameters.TONE_V), abs=1e-9)


@pytest.mark.parametrize("worse", ["low", "high"])
def test_quad_fit_takes_the_worse_product(worse):
    current = 2e-4 + 0j
    tone_low, tone_high, product_low, product_high = chain(current, 500 + 0j, 110e6, 1e5 + 0j)
    if worse == "low":
        product_low *= 2
    else:
        product_high *= 2
    fit = model_parameters.fit_quad(current, current, tone_low, tone_high, product_low, product_high)
    assert abs(fit["c3"]) == pytest.approx(max(abs(fit["c3_low"]), abs(fit["c3_high"])))
    assert abs(fit["c3"]) > 1.9e5


def test_pole_from_the_tones():
    pole = 80e6
    ratio = abs(1 + 1j * LOW_IF / pole) / abs(1 + 1j * HIGH_IF / pole)
    assert model_parameters.if_pole(ratio, LOW_IF, HIGH_IF) == pytest.approx(pole, rel=1e-9)


@pytest.mark.parametrize("ratio", [1.0, 1.2])
def test_no_roll_off_gives_no_pole(ratio):
    assert model_parameters.if_pole(ratio, LOW_IF, HIGH_IF) == math.inf


def test_drive_reproduces_its_phasor():
    phasor = 3e-4 * cmath.exp(0.7j)
    amplitude, phase = model_parameters.drive(phasor)
    time = numpy.arange(4096) / 4096 / 1e9
    wave = amplitude * numpy.sin(2 * math.pi * 1e9 * time + math.radians(phase))
    (found,) = im3.bin_phasors(time, wave, 0.0, 1e-9 - 1e-9 / 4096, [1e9])
    assert abs(found - phasor) < 1e-2 * abs(phasor)


# phasors

def test_phasor_of_a_cosine_and_a_sine():
    time = numpy.linspace(0, 200e-9, 40001)
    wave = 0.5 * numpy.cos(2 * math.pi * 20e6 * time + 0.3) + 0.2 * numpy.sin(2 * math.pi * 30e6 * time)
    cosine, sine = im3.bin_phasors(time, wave, 60e-9, 100e-9, [20e6, 30e6])
    assert abs(cosine - 0.5 * cmath.exp(0.3j)) < 1e-4
    assert abs(sine - (-0.2j)) < 1e-4


def test_phasor_counts_from_time_zero():
    time = numpy.linspace(0, 200e-9, 40001)
    wave = numpy.cos(2 * math.pi * 20e6 * time + 1.0)
    early, = im3.bin_phasors(time, wave, 10e-9, 100e-9, [20e6])
    late, = im3.bin_phasors(time, wave, 85e-9, 100e-9, [20e6])
    assert abs(early - late) < 1e-4
    assert cmath.phase(early) == pytest.approx(1.0, abs=1e-4)


def test_phasor_of_a_short_waveform_fails():
    time = numpy.linspace(0, 90e-9, 1001)
    with pytest.raises(im3.MeasurementError):
        im3.bin_phasors(time, numpy.cos(2 * math.pi * 20e6 * time), 20e-9, 100e-9, [20e6])


# logs

def test_a_code_missing_from_the_log_fails():
    log = "frozen 0 1e-4 0.5 4e-3\nfrozen 16 2e-4 0.4 5e-3\n"
    with pytest.raises(model_parameters.BenchError):
        model_parameters.by_code(model_parameters.FROZEN_LINE, log, [0, 16, 31], "frozen operating point")


def test_a_garbled_log_line_is_not_read():
    log = "frozen 0 1e-4 0.5 4e-3\nfrozen 16 2e-4 zero 5e-3\nfrozen 31 3e-4 0.3 6e-3\n"
    with pytest.raises(model_parameters.BenchError):
        model_parameters.by_code(model_parameters.FROZEN_LINE, log, [0, 16, 31], "frozen operating point")
