import math
import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "im3.py"
CASES = Path(__file__).resolve().parent / "cases" / "im3"

# the waveforms come from tests/cases/make_two_tone.py
START = 60e-9
WINDOW = 100e-9


def case(name):
    path = CASES / name
    assert path.exists(), f"{path} is missing; tests/cases/make_two_tone.py writes it"
    return path


def run_tool(*arguments):
    done = subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, number = line.partition(" = ")
        figures[name] = float(number)
    return done, figures


@pytest.fixture
def nominal():
    return case("nominal.txt")


# known levels

def test_known_im3(nominal):
    done, figures = run_tool(nominal, "--start", START)
    assert done.returncode == 0, done.stderr
    assert figures["im3_dbc"] == pytest.approx(-40.0, abs=0.2)
    assert figures["im3_low_dbc"] == pytest.approx(-40.0, abs=0.2)
    assert figures["im3_high_dbc"] == pytest.approx(-40.0, abs=0.2)
    assert figures["tone_low_v"] == pytest.approx(0.1, rel=0.01)
    assert figures["tone_high_v"] == pytest.approx(0.1, rel=0.01)


def test_lower_level_is_resolved():
    path = case("clean.txt")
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

@pytest.mark.parametrize("name, low_dbc, high_dbc", [("high_worse.txt", -50.0, -40.0), ("low_worse.txt", -40.0, -50.0)])
@pytest.mark.parametrize("tones", ["20e6,30e6", "30e6,20e6"])
def test_worse_product_is_taken(name, low_dbc, high_dbc, tones):
    path = case(name)
    done, figures = run_tool(path, "--start", START, "--tones", tones)
    assert done.returncode == 0, done.stderr
    assert figures["im3_low_dbc"] == pytest.approx(low_dbc, abs=0.2)
    assert figures["im3_high_dbc"] == pytest.approx(high_dbc, abs=0.2)
    assert figures["im3_dbc"] == pytest.approx(-40.0, abs=0.2)


# ngspice time steps

def test_ragged_time_steps():
    path = case("ragged.txt")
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


def test_truncated_waveform():
    path = case("truncated.txt")
    done, _ = run_tool(path, "--start", START)
    expect_failure(done, "does not cover the window")


def test_late_start():
    path = case("late.txt")
    done, _ = run_tool(path, "--start", START)
    expect_failure(done, "does not cover the window")


def test_missing_waveform(tmp_path):
    done, _ = run_tool(tmp_path / "absent.txt", "--start", START)
    expect_failure(done, "cannot read the waveform")


def test_garbled_line():
    path = case("garbled.txt")
    done, _ = run_tool(path, "--start", START)
    expect_failure(done, "line 1001")


def test_missing_column():
    path = case("column.txt")
    done, _ = run_tool(path, "--start", START)
    expect_failure(done, "line 2")


def test_nan_value():
    path = case("nan.txt")
    done, _ = run_tool(path, "--start", START)
    expect_failure(done, "not a finite number")


def test_empty_waveform():
    path = case("empty.txt")
    done, _ = run_tool(path, "--start", START)
    expect_failure(done, "holds no waveform")


def test_time_running_backwards():
    path = case("backwards.txt")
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


# the mixer bench reads one run in two windows

def test_mixer_windows_with_prefix():
    path = case("mixer.txt")
    done, gain = run_tool(path, "--start", 300e-9, "--tones", "20e6", "--reference", 0.01)
    assert done.returncode == 0, done.stderr
    assert gain["gain_db"] == pytest.approx(20 * math.log10(2.6), abs=0.05)
    done, pair = run_tool(path, "--start", 460e-9, "--tones", "20e6,30e6", "--prefix", "two_tone_")
    assert done.returncode == 0, done.stderr
    assert set(pair) == {"two_tone_im3_dbc", "two_tone_tone_low_v", "two_tone_tone_high_v",
                         "two_tone_im3_low_dbc", "two_tone_im3_high_dbc"}
    assert pair["two_tone_im3_low_dbc"] == pytest.approx(-45.0, abs=0.2)
    assert pair["two_tone_im3_high_dbc"] == pytest.approx(-50.0, abs=0.2)
    assert pair["two_tone_im3_dbc"] == pytest.approx(-45.0, abs=0.2)

