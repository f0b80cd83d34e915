import shutil
import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "headroom.py"
CASES = Path(__file__).resolve().parent / "cases" / "headroom"

# the waveforms come from tests/cases/make_headroom.py, which gives the expected values
COLUMNS = ("tail", "pair", "out", "switch", "ifx", "sink")


def run_tool(folder):
    done = subprocess.run([sys.executable, str(TOOL), str(folder)], capture_output=True, text=True)
    tables, figures, code = {}, {}, None
    for line in done.stdout.splitlines():
        if line.startswith("code "):
            code = int(line.split()[1].rstrip(":"))
            tables[code] = {}
        elif " = " in line:
            name, _, number = line.partition(" = ")
            figures[name] = float(number)
        elif code is not None and line.startswith("  ") and not line.split()[0] == "event":
            words = line.split()
            tables[code][" ".join(words[:-6])] = dict(zip(COLUMNS, map(float, words[-6:])))
    return done, tables, figures


def test_known_events():
    done, tables, figures = run_tool(CASES)
    assert done.returncode == 0, done.stderr
    table = tables[16]
    assert table["lo crossing"]["tail"] == pytest.approx(0.12, abs=0.002)
    assert table["input peak +"]["tail"] == pytest.approx(0.20, abs=0.002)
    assert table["IF minimum"]["ifx"] == pytest.approx(0.70, abs=0.002)
    assert table["IF minimum"]["switch"] == pytest.approx(0.25, abs=0.002)
    assert table["IF minimum"]["sink"] == pytest.approx(0.35, abs=0.002)
    assert table["anywhere"]["tail"] == pytest.approx(0.12, abs=0.002)


def test_swapped_lo_phase_picks_the_other_switches():
    _, tables, figures = run_tool(CASES)
    assert tables[27]["IF minimum"]["switch"] == pytest.approx(0.20, abs=0.002)
    assert tables[4]["IF minimum"]["switch"] == pytest.approx(0.25, abs=0.002)
    assert figures["switch_vds_min_v"] == pytest.approx(0.20, abs=0.002)
    assert figures["tail_vds_min_v"] == pytest.approx(0.12, abs=0.002)
    assert figures["sink_vds_min_v"] == pytest.approx(0.35, abs=0.002)


def copy_cases(tmp_path):
    for name in ("headroom_4", "headroom_16", "headroom_27"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def expect_failure(done, words):
    assert done.returncode != 0
    assert words in done.stderr
    assert not any(" = " in line for line in done.stdout.splitlines())


def test_missing_code_fails(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "headroom_27").unlink()
    done, _, _ = run_tool(folder)
    expect_failure(done, "cannot read")


def test_garbled_row_fails(tmp_path):
    folder = copy_cases(tmp_path)
    lines = (folder / "headroom_16").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    (folder / "headroom_16").write_text("\n".join(lines) + "\n")
    done, _, _ = run_tool(folder)
    expect_failure(done, "line 41")


def test_missing_column_fails(tmp_path):
    folder = copy_cases(tmp_path)
    lines = (folder / "headroom_4").read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-2])
    (folder / "headroom_4").write_text("\n".join(lines) + "\n")
    done, _, _ = run_tool(folder)
    expect_failure(done, "expected 26 columns")


def test_empty_file_fails(tmp_path):
    folder = copy_cases(tmp_path)
    (folder / "headroom_4").write_text("")
    done, _, _ = run_tool(folder)
    expect_failure(done, "holds no waveform")
