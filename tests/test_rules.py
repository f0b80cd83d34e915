import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "rules.py"
CASES = Path(__file__).resolve().parent / "cases" / "rules"


def draw(name, folder):
    """GDS of a hand-written case: one rectangle a line, as layer, datatype and corners in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for line in (CASES / name).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        layer, datatype, *corners = line.split()
        index = layout.layer(int(layer), int(datatype))
        cell.shapes(index).insert(db.DBox(*map(float, corners)))
    path = folder / name.replace(".txt", ".gds")
    layout.write(str(path))
    return path


def run_tool(*arguments):
    done = subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, _, number = line.rpartition(" = ")
            figures[name.split(": ")[-1]] = int(number)
    return done, figures


@pytest.mark.parametrize("name, lu_b, wide", [
    ("lub_near.txt", 0, 0),
    ("lub_far_end.txt", 1, 0),
    ("lub_in_well.txt", 0, 0),
    ("lub_no_tie.txt", 1, 0),
    ("m1_wide_ok.txt", 0, 0),
    ("m1_wide_close.txt", 0, 1),
    ("m1_narrow_close.txt", 0, 0),
    ("m1_short_run.txt", 0, 0),
    ("m3_wide_close.txt", 0, 1),
    ("m2_very_wide.txt", 0, 1),
    ("m2_very_wide_ok.txt", 0, 0),
    ("tm2_wide_close.txt", 0, 1),
    ("tm2_wide_ok.txt", 0, 0),
])
def test_case(tmp_path, name, lu_b, wide):
    done, figures = run_tool(draw(name, tmp_path))
    assert figures == {"lu_b_violations": lu_b, "wide_space_violations": wide}, done.stdout + done.stderr
    assert done.returncode == (1 if lu_b or wide else 0)


def test_far_end_is_located(tmp_path):
    done, _ = run_tool(draw("lub_far_end.txt", tmp_path))
    located = [line for line in done.stdout.splitlines() if line.startswith("LU.b:")]
    assert len(located) == 1
    # the tie reaches 20 um past its edge at -5 um, so the flagged part starts between 13.5 and 15 um
    left = float(located[0].split("(")[1].split(",")[0])
    assert 13.4 < left <= 15.0


def test_missing_file_fails(tmp_path):
    done, figures = run_tool(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert figures == {}
    assert done.stderr.startswith("error: ")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    done, figures = run_tool(path)
    assert done.returncode == 2
    assert figures == {}


def test_unknown_cell_fails(tmp_path):
    done, _ = run_tool(draw("lub_near.txt", tmp_path), "--cell", "nocell")
    assert done.returncode == 2
    assert "no cell nocell" in done.stderr
