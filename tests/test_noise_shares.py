import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "noise_shares.py"

VECTORS = [
    ("frequency", 2e6),
    ("onoise_spectrum", 1e-7),
    ("onoise_n.x1.xm1.nsg13_lv_nmos", 6e-8),
    ("onoise_n.x1.xm1.nsg13_lv_nmos_flicker", 4.8e-8),
    ("onoise_n.x1.xm1.nsg13_lv_nmos_idid", 3.6e-8),
    ("onoise_n.x1.xr1.nr1", 8e-8),
    ("onoise_n.x1.xr1.nr1_body", 7e-8),
    ("onoise_n.x1.xr1.nr1_end", 3.87e-8),
]


def write_run(folder, vectors=VECTORS, gain_db=20.0):
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, (name, _) in enumerate(vectors)]
    lines += ["Values:", f" 0\t{vectors[0][1]:e}"] + [f"\t{value:e}" for _, value in vectors[1:]]
    (folder / "noise_shares.raw").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text(f"frozen_gain_db = {gain_db}\nin_nv = 10\n")
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(TOOL), str(folder)], capture_output=True, text=True)


def share(output, device):
    for line in output.splitlines():
        if line.split() and line.split()[0] == device:
            return float(line.split()[1])
    raise AssertionError(f"{device} not listed")


def test_total_and_shares_referred_to_input(tmp_path):
    done = run(write_run(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "10.00 nV/rtHz in all" in done.stdout
    assert share(done.stdout, "n.x1.xm1.nsg13_lv_nmos") == pytest.approx(6.0, abs=0.01)
    assert share(done.stdout, "n.x1.xr1.nr1") == pytest.approx(8.0, abs=0.01)


def test_parts_are_not_counted_twice(tmp_path):
    done = run(write_run(tmp_path))
    devices = [line.split()[0] for line in done.stdout.splitlines() if line.startswith("  ")]
    assert "n.x1.xm1.nsg13_lv_nmos_flicker" not in devices
    assert "n.x1.xr1.nr1_body" not in devices


def test_gain_scales_the_shares(tmp_path):
    done = run(write_run(tmp_path, gain_db=26.0206))
    assert share(done.stdout, "n.x1.xm1.nsg13_lv_nmos") == pytest.approx(3.0, abs=0.01)


def test_missing_log_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "run.log").unlink()
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("error: ")


def test_log_without_gain_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "run.log").write_text("in_nv = 10\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "frozen_gain_db" in done.stderr


def test_garbled_rawfile_fails(tmp_path):
    write_run(tmp_path)
    raw = tmp_path / "noise_shares.raw"
    raw.write_text(raw.read_text().replace("6.000000e-08", "six"))
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("error: ")


def test_truncated_rawfile_fails(tmp_path):
    write_run(tmp_path)
    raw = tmp_path / "noise_shares.raw"
    raw.write_text("\n".join(raw.read_text().splitlines()[:-2]) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0
