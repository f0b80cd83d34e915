import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "im3.py"

START = 60e-9
WINDOW = 100e-9
STOP = 160e-9


def two_tone(time, tone_v=0.1, low_dbc=-40.0, high_dbc=-40.0, offset_v=0.4):
    """Tones at 20 and 30 MHz of tone_v peak, products at 10 and 40 MHz at the given levels."""
    levels = [(20e6, tone_v, 0.3), (30e6, tone_v, 1.1),
              (10e6, tone_v * 10 ** (low_dbc / 20), 2.0), (40e6, tone_v * 10 ** (high_dbc / 20), -0.7)]
    value = numpy.full_like(time, offset_v)
    for frequency, amplitude, phase in levels:
        value += amplitude * numpy.cos(2 * numpy.pi * frequency * time + phase)
    return value


def uniform_time(stop=STOP, step=0.05e-9):
    return numpy.arange(0, stop + step / 2, step)


def ragged_time(stop=STOP, seed=7):
    # steps between 0.01 and 0.1 ns as ngspice takes them, with a repeated breakpoint
    random = numpy.random.default_rng(seed)
    steps = random.uniform(0.01e-9, 0.1e-9, int(stop / 0.01e-9))
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    time = time[time < stop]
    time = numpy.append(time, stop)
    return numpy.insert(time, len(time) // 2, time[len(time) // 2])


def write_wrdata(path, time, value):
    with open(path, "w") as handle:
        for moment, level in zip(time, value):
            handle.write(f" {moment:.12e}  {level:.12e} \n")
    return path


def run_tool(*arguments):
    done = subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, number = line.partition(" = ")
        figures[name] = float(number)
    return done, figures


@pytest.fixture
def nominal(tmp_path):
    time = uniform_time()
    return write_wrdata(tmp_path / "nominal.txt", time, two_tone(time))


# known levels

def test_known_im3(nominal):
    done, figures = run_tool(nominal, "--start", START)
    assert done.returncode == 0, done.stderr
    assert figures["im3_dbc"] == pytest.approx(-40.0, abs=0.2)
    assert figures["im3_low_dbc"] == pytest.approx(-40.0, abs=0.2)
    assert figures["im3_high_dbc"] == pytest.approx(-40.0, abs=0.2)
    assert figures["tone_low_v"] == pytest.approx(0.1, rel=0.01)
    assert figures["tone_high_v"] == pytest.approx(0.1, rel=0.01)


def test_lower_level_is_resolved(tmp_path):
    time = uniform_time()
    path = write_wrdata(tmp_path / "clean.txt", time, two_tone(time, tone_v=0.05, low_dbc=-72, high_dbc=-75))
    done, figures = run_tool(path, "--start", START, "--window", WINDOW, "--tones", "20e6,30e6")
    assert done.returncode == 0, done.stderr
    assert figures["im3_low_dbc"] == pytest.approx(-72.0, abs=0.3)
    assert figures["im3_high_dbc"] == pytest.approx(-75.0, abs=0.3)
    assert figures["tone_low_v"] == pytest.approx(0.05, rel=0.01)


def test_swapped_tones_agree(nominal):
    _, forward = run_tool(nominal, "--start", START, "--tones", "20e6,30e6")
    done, backward = run_tool(nominal, "--start", START, "--tones", "30e6,20e6")
    assert done.returncode == 0, done.stderr
    assert backward == forward


# the worse product is reported

@pytest.mark.parametrize("low_dbc, high_dbc", [(-50.0, -40.0), (-40.0, -50.0)])
@pytest.mark.parametrize("tones", ["20e6,30e6", "30e6,20e6"])
def test_worse_product_is_taken(tmp_path, low_dbc, high_dbc, tones):
    time = uniform_time()
    path = write_wrdata(tmp_path / "unequal.txt", time, two_tone(time, low_dbc=low_dbc, high_dbc=high_dbc))
    done, figures = run_tool(path, "--start", START, "--tones", tones)
    assert done.returncode == 0, done.stderr
    assert figures["im3_low_dbc"] == pytest.approx(low_dbc, abs=0.2)
    assert figures["im3_high_dbc"] == pytest.approx(high_dbc, abs=0.2)
    assert figures["im3_dbc"] == pytest.approx(-40.0, abs=0.2)


# ngspice time steps

def test_ragged_time_steps(tmp_path):
    time = ragged_time()
    assert numpy.ptp(numpy.diff(time)) > 0.05e-9
    path = write_wrdata(tmp_path / "ragged.txt", time, two_tone(time, low_dbc=-60, high_dbc=-55))
    done, figures = run_tool(path, "--start", START)
    assert done.returncode == 0, done.stderr
    assert figures["im3_low_dbc"] == pytest.approx(-60.0, abs=0.3)
    assert figures["im3_high_dbc"] == pytest.approx(-55.0, abs=0.3)
    assert figures["im3_dbc"] == pytest.approx(-55.0, abs=0.3)


def test_single_tone(nominal):
    done, figures = run_tool(nominal, "--start", START, "--tones", "20e6")
    assert done.returncode == 0, done.stderr
    assert list(figures) == ["tone_low_v"]
    assert figures["tone_low_v"] == pytest.approx(0.1, rel=0.01)


# inputs that must be refused

def expect_failure(done, words):
    assert done.returncode != 0
    assert done.stdout == ""
    assert words in done.stderr
    assert done.stderr.splitlines()[-1].startswith("error: ")


def test_gain_against_reference(nominal):
    done, figures = run_tool(nominal, "--start", START, "--tones", "20e6", "--reference", 0.025)
    assert done.returncode == 0, done.stderr
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.1 / 0.025), abs=0.05)


def test_zero_reference_fails(nominal):
    done, _ = run_tool(nominal, "--start", START, "--tones", "20e6", "--reference", 0)
    assert done.returncode != 0
    assert "reference" in done.stderr


def test_truncated_waveform(tmp_path):
    time = uniform_time(stop=150e-9)
    path = write_wrdata(tmp_path / "truncated.txt", time, two_tone(time))
    done, _ = run_tool(path, "--start", START)
    expect_failure(done, "does not cover the window")


def test_late_start(tmp_path):
    time = uniform_time()
    time = time[time > 70e-9]
    path = write_wrdata(tmp_path / "late.txt", time, two_tone(time))
    done, _ = run_tool(path, "--start", START)
    expect_failure(done, "does not cover the window")


def test_missing_waveform(tmp_path):
    done, _ = run_tool(tmp_path / "absent.txt", "--start", START)
    expect_failure(done, "cannot read the waveform")


def test_garbled_line(tmp_path):
    time = uniform_time()
    path = write_wrdata(tmp_path / "garbled.txt", time, two_tone(time))
    lines = path.read_text().splitlines()
    lines[1000] = "  1.0e-07  0.41x3"
    path.write_text("\n".join(lines) + "\n")
    done, _ = run_tool(path, "--start", START)
    expect_failure(done, "line 1001")


def test_missing_column(tmp_path):
    path = tmp_path / "column.txt"
    path.write_text(" 0.0e+00  0.4\n 1.0e-10\n")
    done, _ = run_tool(path, "--start", START)
    expect_failure(done, "line 2")


def test_nan_value(tmp_path):
    time = uniform_time()
    value = two_tone(time)
    value[2000] = math.nan
    path = write_wrdata(tmp_path / "nan.txt", time, value)
    done, _ = run_tool(path, "--start", START)
    expect_failure(done, "not a finite number")


def test_empty_waveform(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    done, _ = run_tool(path, "--start", START)
    expect_failure(done, "holds no waveform")


def test_time_running_backwards(tmp_path):
    time = uniform_time()
    time[500], time[501] = time[501], time[500]
    path = write_wrdata(tmp_path / "backwards.txt", time, two_tone(time))
    done, _ = run_tool(path, "--start", START)
    expect_failure(done, "time runs backwards")


@pytest.mark.parametrize("tones, words", [
    ("25e6,30e6", "whole number of periods"),
    ("20e6,50e6", "not above zero"),
    ("20e6,20e6", "same frequency"),
])
def test_tones_that_do_not_fit(nominal, tones, words):
    done, _ = run_tool(nominal, "--start", START, "--tones", tones)
    expect_failure(done, words)


def test_three_tones_refused(nominal):
    done, _ = run_tool(nominal, "--start", START, "--tones", "10e6,20e6,30e6")
    expect_failure(done, "one or two frequencies")
