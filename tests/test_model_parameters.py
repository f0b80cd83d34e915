import cmath
import math
import re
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
    log = "transconductance 0 1e-3 -2e-4\ntransconductance 16 2e-3 -3e-4\n"
    with pytest.raises(model_parameters.BenchError):
        model_parameters.by_code(model_parameters.TRANSCONDUCTANCE_LINE, log, [0, 16, 31], "transconductance")


def test_a_garbled_log_line_is_not_read():
    log = "transconductance 0 1e-3 -2e-4\ntransconductance 16 2e-3 zero\ntransconductance 31 3e-3 -4e-4\n"
    with pytest.raises(model_parameters.BenchError):
        model_parameters.by_code(model_parameters.TRANSCONDUCTANCE_LINE, log, [0, 16, 31], "transconductance")


def test_a_code_given_twice_fails():
    log = "start 16 0.425 0.343\nstart 16 0.426 0.344\n"
    with pytest.raises(model_parameters.BenchError):
        model_parameters.by_code(model_parameters.START_LINE, log, [16], "operating points")


# waveforms

def write_columns(path, time, *columns):
    path.write_text("".join(" ".join(f"{value:.12e}" for pair in zip([moment] * len(row), row) for value in pair) + "\n"
                            for moment, row in zip(time, zip(*columns))))


def test_columns_of_a_wrdata_file(tmp_path):
    time = numpy.linspace(0, 10e-9, 101)
    write_columns(tmp_path / "bias", time, 2e-4 + 0 * time, -5e-3 + 0 * time, time * 1e3)
    found_time, (load, supply, ramp) = model_parameters.read_columns(tmp_path / "bias", 3)
    assert found_time[-1] == pytest.approx(10e-9)
    assert load[0] == pytest.approx(2e-4) and supply[0] == pytest.approx(-5e-3)
    assert ramp[-1] == pytest.approx(1e-5)


@pytest.mark.parametrize("text", ["", "0 1 0 2\n1e-9 1 1e-9\n", "0 1\n1e-9 x\n", "0 1\n1e-9 nan\n", "2e-9 1\n1e-9 1\n"])
def test_a_bad_wrdata_file_fails(tmp_path, text):
    (tmp_path / "bad").write_text(text)
    with pytest.raises(model_parameters.BenchError):
        model_parameters.read_columns(tmp_path / "bad", 2 if text.startswith("0 1 0") else 1)


def test_a_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(model_parameters.BenchError):
        model_parameters.read_columns(tmp_path / "missing", 1)


def test_mean_over_whole_periods():
    time = numpy.linspace(0, 110e-9, 11001)
    wave = 0.34 + 0.002 * numpy.sin(2 * math.pi * 20e6 * time)
    assert model_parameters.window_mean(time, wave, 10e-9, 110e-9) == pytest.approx(0.34, abs=1e-7)


@pytest.mark.parametrize("slope", [1e4, -2e4, 0.0])
def test_drift_under_the_beat(slope):
    # 1 mV a side of beat and its second harmonic, and a ramp of 1 mV over the 100 ns window
    time = numpy.linspace(0, 110e-9, 5501)
    wave = (0.34 + 0.001 * numpy.sin(2 * math.pi * 10e6 * time + 0.4) + 0.0005 * numpy.cos(2 * math.pi * 20e6 * time)
            + slope * time)
    assert model_parameters.drift(time, wave, 10e-9, 110e-9) == pytest.approx(slope * 100e-9, abs=2e-6)


def test_drift_outside_the_waveform_fails():
    time = numpy.linspace(0, 50e-9, 51)
    with pytest.raises(model_parameters.BenchError):
        model_parameters.drift(time, time, 10e-9, 110e-9)


def test_mean_of_a_ramp_between_its_points():
    time = numpy.array([0.0, 1e-9, 3e-9, 4e-9])
    assert model_parameters.window_mean(time, time * 1e9, 0.5e-9, 3.5e-9) == pytest.approx(2.0)


def test_mean_outside_the_waveform_fails():
    time = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(model_parameters.BenchError):
        model_parameters.window_mean(time, time, 5e-9, 12e-9)


# decks

NOISE_BENCH = (ROOT / "bench" / "noise.sp").read_text()
ENVIRONMENT = {"header": "/h/header.spice", "netlist": "/h/cells.spice", "root": ROOT}


def test_noise_deck_sets_the_trim_pins():
    deck = model_parameters.noise_deck(NOISE_BENCH, ENVIRONMENT, 21)
    pins = dict(re.findall(r"^vt([0-4]) trim\1 0 (.*)$", deck, re.M))
    assert pins == {"0": "{vdd*1}", "1": "{vdd*0}", "2": "{vdd*1}", "3": "{vdd*0}", "4": "{vdd*1}"}
    assert deck.splitlines()[1] == ".include /h/header.spice"
    assert f".include {ROOT}/circuit/akemix.sp" in deck


def test_noise_deck_without_its_trim_pins_fails():
    with pytest.raises(model_parameters.BenchError):
        model_parameters.noise_deck(NOISE_BENCH.replace("vt3 trim3", "vx trim3"), ENVIRONMENT, 16)


def test_every_deck_holds_the_whole_chain():
    for includes in ([], ["loop.sp", "transconductor.sp"], ["drive.sp"]):
        deck = model_parameters.deck("test", ENVIRONMENT, "", includes)
        assert f".include {ROOT}/circuit/akemix.sp\n.include {ROOT}/bench/twotone.sp\n" in deck
    assert re.findall(r"^x\S*", (ROOT / "bench" / "twotone.sp").read_text(), re.M) == ["xdut"]
    for name in ("loop.sp", "transconductor.sp", "drive.sp"):
        assert not re.findall(r"^x", (ROOT / "bench" / "model" / name).read_text(), re.M | re.I)


def test_interpolation_stays_inside_the_measured_codes():
    table = {0: {"g3": 1 + 0j}, 31: {"g3": 32 + 0j}}
    assert model_parameters.interpolate(table, 15)["g3"] == pytest.approx(16 + 0j)
    with pytest.raises(model_parameters.BenchError):
        model_parameters.interpolate({4: {"g3": 1}, 31: {"g3": 2}}, 0)
    assert model_parameters.interpolate({16: {"g3": 3 + 1j}}, 31)["g3"] == 3 + 1j


# one realisation

TOP = """.subckt akemix vdd vss a b
xbias vdd vss a bias
xgm vdd vss a b gm_ff
.ends akemix
"""
NETLIST = """.subckt gm_ff vdd vss a b
X0 a b vdd vdd sg13_lv_pmos ad=1p w=1u l=0.13u
xr a vss vss rppd w=1u l=4u
X1 b a vss vss sg13_lv_nmos ad=1p w=1u l=0.13u
.ends gm_ff
.subckt bias vdd vss a
xmenp a vss vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends bias
"""


def test_draws_are_printed_for_the_first_and_last_device_of_each_block_in_top_cell_order():
    devices = model_parameters.draw_devices(NETLIST, TOP)
    assert devices == [("xbias.xmenp", "xbias.xmenp.nsg13_lv_pmos"), ("xgm.x0", "xgm.x0.nsg13_lv_pmos"),
                       ("xgm.x1", "xgm.x1.nsg13_lv_nmos")]


def test_a_block_missing_from_the_netlist_fails():
    with pytest.raises(model_parameters.BenchError):
        model_parameters.draw_devices(NETLIST.split(".subckt bias")[0], TOP)


def write_log(folder, name, draws):
    (folder / f"{name}.log").write_text("Circuit: test\n" + "".join(f"draw {device} {value}\n" for device, value in draws))


def test_decks_that_draw_alike_agree(tmp_path):
    draws = [("xgm.x0", "1.5e-03"), ("xif.xmsink", "-2.0e-03")]
    write_log(tmp_path, "settle", draws + draws)
    write_log(tmp_path, "quad", draws)
    assert model_parameters.deck_draws(tmp_path, ["settle", "quad"]) == {"xgm.x0": 1.5e-3, "xif.xmsink": -2e-3}


@pytest.mark.parametrize("quad", [[("xgm.x0", "1.5e-03"), ("xif.xmsink", "-1.9e-03")],
                                  [("xgm.x0", "1.5e-03")],
                                  [("xgm.x0", "1.5e-03"), ("xif.xmsink", "nan?")],
                                  []])
def test_decks_that_draw_otherwise_fail(tmp_path, quad):
    write_log(tmp_path, "settle", [("xgm.x0", "1.5e-03"), ("xif.xmsink", "-2.0e-03")])
    write_log(tmp_path, "quad", quad)
    with pytest.raises(model_parameters.BenchError):
        model_parameters.deck_draws(tmp_path, ["settle", "quad"])


def test_a_deck_without_a_log_fails(tmp_path):
    write_log(tmp_path, "settle", [("xgm.x0", "1.5e-03")])
    with pytest.raises(model_parameters.BenchError):
        model_parameters.deck_draws(tmp_path, ["settle", "quad"])
