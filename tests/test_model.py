import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import trim  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
SOURCES = [ROOT / "model" / "akemix.sv", ROOT / "bench" / "sv" / "two_tone_tester.sv", ROOT / "bench" / "trim.sv"]

pytestmark = pytest.mark.skipif(False, reason="")

def procedure(tmp_path, case, noise_seed=0):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    program = tmp_path / "trim.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), f'-Ptrim_procedure.PARAMETERS="{CASES / case}"',
                               f"-Ptrim_procedure.NOISE_SEED={noise_seed}", f"-Ptrim_procedure.COLLAPSE_DB={trim.COLLAPSE_DB}"] + [str(source) for source in SOURCES],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run(["vvp", "-n", str(program)], cwd=tmp_path, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done, figures

def test_null_of_the_quad_term(tmp_path):
    done, figures = procedure(tmp_path, "null_at_20.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["code"] == 20
    assert 20.0 <= figures["null_position"] <= 20.5
    # |c3| = 3000 at code 20, i = 0.2 mA
    assert figures["model_im3_dbc"] == pytest.approx(20 * math.log10(3000 * 2e-4 ** 2), abs=0.2)
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(500 * 0.005), abs=0.05)
    # at the null the two 40 mV tones see the small-signal gain too
    assert figures["model_g40_db"] == pytest.approx(20 * math.log10(500 * 0.005), abs=0.05)
    assert figures["model_idd_ma"] == pytest.approx(4 + 2 * 20 / 31, abs=1e-3)

def test_transconductor_term_cancels_with_its_phase(tmp_path):
    done, figures = procedure(tmp_path, "cancel_at_16.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    # the first-order null lies at 16; the transconductor's compression of the tones moves it to
    # about 15.4
    assert figures["code"] in (15, 16)
    assert 15.0 <= figures["null_position"] <= 16.0

def test_transconductor_term_of_the_other_sign_adds(tmp_path):
    done, figures = procedure(tmp_path, "cancel_sign_swapped.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["code"] == 0
    assert figures["null_position"] == 0

def test_noise_moves_the_readings_but_not_the_null(tmp_path):
    done, figures = procedure(tmp_path, "null_at_20.txt", noise_seed=1)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["code"] == 20

@pytest.mark.parametrize("case", ["garbled.txt", "no_end_code.txt", "missing.txt"])
def test_bad_parameter_file_stops_the_model(tmp_path, case):
    done, figures = procedure(tmp_path, case)
    assert "FATAL" in done.stdout + done.stderr
    assert "code" not in figures


def test_trim_bench_reads_the_procedure(tmp_path):
    _, figures = trim.run_procedure(tmp_path, CASES / "null_at_20.txt")
    assert figures["code"] == 20


def test_trim_bench_fails_on_a_bad_parameter_file(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.run_procedure(tmp_path, CASES / "garbled.txt")


def test_collapse_screen_passes_over_low_gain():
    gains = {0: 2.0, 8: 6.9, 16: 9.0, 24: 8.5, 31: 5.9}
    assert trim.usable(gains) == [8, 16, 24]
    # the lowest IM3 lies at a collapsed code, so the search takes the lowest usable one
    im3 = {0: -60.0, 8: -44.0, 16: -46.0, 24: -47.5, 31: -70.0}
    assert trim.lowest(im3, gains) == 24


def test_collapse_screen_keeps_a_code_exactly_at_its_depth():
    assert trim.usable({4: 6.0, 16: 6.0 + trim.COLLAPSE_DB}) == [4, 16]


def test_ties_keep_the_lower_code():
    assert trim.lowest({8: -45.0, 12: -45.0}, {8: 9.0, 12: 9.0}) == 8


def test_no_codes_to_screen_fails():
    with pytest.raises(trim.TrimError):
        trim.usable({})


def test_the_procedure_needs_its_collapse_depth(tmp_path):
    program = tmp_path / "trim.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), f'-Ptrim_procedure.PARAMETERS="{CASES / "null_at_20.txt"}"']
                              + [str(source) for source in SOURCES], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    done = subprocess.run(["vvp", "-n", str(program)], cwd=tmp_path, capture_output=True, text=True)
    assert "COLLAPSE_DB is not set" in done.stdout + done.stderr
    assert not re.search(r"^code = ", done.stdout, re.M)
