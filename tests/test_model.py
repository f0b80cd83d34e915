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
                               f"-Ptrim_procedure.NOISE_SEED={noise_seed}"] + [str(source) for source in SOURCES],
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
