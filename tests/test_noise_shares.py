import math
import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parent.parent / "tools" / "noise_shares.py"

GAINS = {"frozen_gain": 5.0, "lsb_gain": 0.025, "usb_gain": 0.02, "conv_gain": 2.5}
FREQUENCIES = {"usb": 2.432e9, "lsb": 2.428e9, "if": 2e6}

# output noise in V/rtHz at the upper sideband, the lower sideband and the if
DEVICES = {
    "n.xdut.xgm.xm9.nsg13_lv_pmos": (0.02 * 3e-9, 0.025 * 4e-9, 50e-9),
    "n.xdut.xgm.xrdeg.nr1": (0.02 * 2e-9, 0.025 * 2e-9, 10e-9),
    "rrfp": (0.02 * 1e-9, 0.025 * 1e-9, 1e-9),
    "n.xdut.xquad.xm1.nsg13_lv_nmos": (1e-9, 1e-9, 2.5 * 3e-9),
    "n.xdut.xif.xrlp.nr1": (1e-12, 1e-12, 2.5 * 4e-9),
    "n.xdut.xbias.xm1.nsg13_lv_nmos": (0.02 * 1e-9, 0.025 * 1e-9, 2.5 * 1e-9),
    "n.xdut.xlo.xm1.nsg13_lv_nmos": (1e-9, 1e-9, 1e-6),
    "d.xdut.xif.xisop.xdpwdnw.dinner": (1e-13, 1e-13, 1e-13),
}

# ahead, before folding: xm9 (9 + 16) / 2, xrdeg 4, rrfp 1, bias core 1
AHEAD = math.sqrt(18.5)
# after: xquad.xm1 9, xrlp 16, bias core 1
AFTER = math.sqrt(26.0)
TOTAL = math.sqrt(math.pi ** 2 / 4 * 18.5 + 26.0)


def write_raw(path, frequency, devices, spectrum=None):
    vectors = [("frequency", frequency), ("inoise_spectrum", 1e-9)]
    band = {"usb": 0, "lsb": 1, "if": 2}[path.stem.split("_")[1]]
    total = 0.0
    for device, values in devices.items():
        value = values[band]
        total += value ** 2
        vectors.append((f"onoise_{device}", value))
        if device.endswith(".nr1"):
            vectors += [(f"onoise_{device}_body", value * 0.8), (f"onoise_{device}_end", value * 0.6)]
        if device.endswith("xm9.nsg13_lv_pmos"):
            vectors += [(f"onoise_{device}_flicker", value * 0.6), (f"onoise_{device}_idid", value * 0.8)]
        if device.startswith("d."):
            vectors += [(f"onoise_{device}_1overf", 0.0), (f"onoise_{device}_id", value * 0.8), (f"onoise_{device}_rs", value * 0.6)]
    vectors.insert(2, ("onoise_spectrum", math.sqrt(total) if spectrum is None else spectrum))
    lines = ["Title: noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(vectors)]
    lines += ["Values:", f" 0\t{vectors[0][1]:.10e}"] + [f"\t{value:.10e}" for _, value in vectors[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, devices=DEVICES, gains=GAINS, frequencies=FREQUENCIES):
    for band, frequency in frequencies.items():
        write_raw(folder / f"noise_{band}.raw", frequency, devices)
    log = [f"{name} = {value:.10e}" for name, value in gains.items()]
    (folder / "run.log").write_text("lo_q_diff = 4.99e-01\n" + "\n".join(log) + "\n")
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(TOOL), str(folder)], capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=":
            found[words[0]] = float(words[2])
    return found


def test_known_answer(tmp_path):
    done = run(write_run(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["in_nv"] == pytest.approx(TOTAL, abs=0.005)
    assert found["ahead_nv"] == pytest.approx(AHEAD, abs=0.005)
    assert found["ahead_folded_nv"] == pytest.approx(math.pi / 2 * AHEAD, abs=0.005)
    assert found["after_nv"] == pytest.approx(AFTER, abs=0.005)


def test_device_on_each_side(tmp_path):
    found = figures(run(write_run(tmp_path)).stdout)
    assert found["ahead_xgm_xm9"] == pytest.approx(math.sqrt(12.5), abs=0.005)
    assert found["ahead_rrfp"] == pytest.approx(1.0, abs=0.005)
    assert found["after_xquad_xm1"] == pytest.approx(3.0, abs=0.005)
    assert found["after_xif_xrlp"] == pytest.approx(4.0, abs=0.005)
    assert "after_xgm_xm9" not in found
    assert "ahead_xquad_xm1" not in found


def test_reference_on_both_sides_and_lo_buffer_left_out(tmp_path):
    found = figures(run(write_run(tmp_path)).stdout)
    assert found["ahead_xbias_xm1"] == pytest.approx(1.0, abs=0.005)
    assert found["after_xbias_xm1"] == pytest.approx(1.0, abs=0.005)
    assert not [name for name in found if "xlo" in name]


def test_parts_are_not_counted_twice(tmp_path):
    found = figures(run(write_run(tmp_path)).stdout)
    assert found["ahead_xgm_xrdeg"] == pytest.approx(2.0, abs=0.005)
    assert not [name for name in found if name.endswith(("_body", "_end", "_flicker", "_idid", "_1overf", "_id", "_rs"))]


def test_gains_scale_their_own_side(tmp_path):
    gains = dict(GAINS, conv_gain=5.0)
    found = figures(run(write_run(tmp_path, gains=gains)).stdout)
    assert found["after_xquad_xm1"] == pytest.approx(1.5, abs=0.005)
    assert found["ahead_xgm_xm9"] == pytest.approx(math.sqrt(12.5), abs=0.005)


def test_sidebands_use_their_own_gain(tmp_path):
    gains = dict(GAINS, usb_gain=0.025, lsb_gain=0.02)
    found = figures(run(write_run(tmp_path, gains=gains)).stdout)
    assert found["ahead_xgm_xm9"] == pytest.approx(math.sqrt((2.4 ** 2 + 5 ** 2) / 2), abs=0.005)


def test_unplaced_device_fails(tmp_path):
    devices = dict(DEVICES, **{"n.xdut.xsink.xm1.nsg13_lv_nmos": (1e-11, 1e-11, 1e-9)})
    done = run(write_run(tmp_path, devices=devices))
    assert done.returncode != 0
    assert "xsink.xm1" in done.stderr


def test_swapped_sidebands_fail(tmp_path):
    frequencies = dict(FREQUENCIES, usb=2.428e9, lsb=2.432e9)
    done = run(write_run(tmp_path, frequencies=frequencies))
    assert done.returncode != 0
    assert "noise_usb.raw" in done.stderr


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf")])
@pytest.mark.parametrize("name", ["frozen_gain", "conv_gain", "usb_gain"])
def test_gain_not_finite_and_positive_fails(tmp_path, name, value):
    done = run(write_run(tmp_path, gains=dict(GAINS, **{name: value})))
    assert done.returncode != 0
    assert name in done.stderr


def test_silent_resistors_fail(tmp_path):
    devices = dict(DEVICES)
    devices["n.xdut.xif.xrlp.nr1"] = (0.0, 0.0, 0.0)
    done = run(write_run(tmp_path, devices=devices))
    assert done.returncode != 0
    assert "resistors" in done.stderr


def test_devices_must_add_up_to_the_spectrum(tmp_path):
    write_run(tmp_path)
    write_raw(tmp_path / "noise_if.raw", 2e6, DEVICES, spectrum=2e-6)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "onoise_spectrum" in done.stderr


@pytest.mark.parametrize("name", ["run.log", "noise_usb.raw", "noise_lsb.raw", "noise_if.raw"])
def test_missing_input_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("error: ")


def test_log_without_gain_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "run.log").write_text("frozen_gain = 5\nlsb_gain = 0.025\nusb_gain = 0.02\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert "conv_gain" in done.stderr


def test_garbled_rawfile_fails(tmp_path):
    write_run(tmp_path)
    raw = tmp_path / "noise_if.raw"
    lines = raw.read_text().splitlines()
    lines[-3] = "\tsix"
    raw.write_text("\n".join(lines) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("error: ")


def test_truncated_rawfile_fails(tmp_path):
    write_run(tmp_path)
    raw = tmp_path / "noise_usb.raw"
    raw.write_text("\n".join(raw.read_text().splitlines()[:-2]) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stderr.startswith("error: ")
