#!/usr/bin/env python3
"""Input-referred noise of akemix from the noise bench's run folder, split at the quad's common-source nodes."""

import argparse
import math
import re
import sys
from pathlib import Path

LO_HZ = 2.43e9
IF_HZ = 2e6

# sidebands fold into the if with the square wave's harmonics, white-noise bound
FOLD = math.pi ** 2 / 8

GAINS = ("frozen_gain", "lsb_gain", "usb_gain", "conv_gain")

PART = re.compile(r"(.+)_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|thermal|1overf|body|end|id|rs)")
KIT_ELEMENT = re.compile(r"\.(nsg13_lv_nmos|nsg13_lv_pmos|nr1|r1)$")

# Ahead devices are taken at the lo's sidebands, after devices at the if. The reference and its
# control logic feed every bias line, so they are counted on both sides.
SIDES = [
    ("ahead", r"rrf[pn]|xgm\..+"),
    ("ahead", r"xbias\.(xmgm|xmerr\d?|xmbleedc?|xmtrim\d?c?|xmgp\d(n|p|off)|xmgn\d(off)?|xmt\d[np]|xm(gm|err|bleed|trim)off)"),
    ("after", r"rload|xquad\..+|xif\..+|xbias\.xmif(off)?"),
    ("left out", r"rlo[pn]|xlo\..+|xbias\.xmlo(off)?"),
    ("both", r"xbias\.(xm1c?|xm[234]|xrdegen|xmcasd?|xm[pn]boff|xmkick\w*|xmen[np]|xmstack\w*|xmlow\w*"
             r"|xmcore\w+|xccoreoff|xcslew|xrslew|xmrd[np]\d|xmrst[np]|xmramp\w+|xrramp|xcramp|xmi\d[np])"),
]


def read_raw(path):
    """(frequency, [(vector, value)]) of an ASCII rawfile of a one-point noise run."""
    lines = Path(path).read_text().splitlines()
    if "Variables:" not in lines or "Values:" not in lines:
        raise ValueError(f"{path}: not an ASCII rawfile")
    head = lines[: lines.index("Variables:")]
    if not any(line.startswith("Plotname: Noise Spectral Density Curves") for line in head):
        raise ValueError(f"{path}: not the spectral density plot of a noise run")
    if "No. Points: 1" not in head:
        raise ValueError(f"{path}: expected one frequency point")
    names = [line.split()[1] for line in lines[lines.index("Variables:") + 1 : lines.index("Values:")] if line.strip()]
    words = " ".join(lines[lines.index("Values:") + 1 :]).split()
    if len(words) != len(names) + 1 or words[0] != "0":
        raise ValueError(f"{path}: expected one value for each of {len(names)} vectors, found {len(words) - 1}")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise ValueError(f"{path}: no frequency or onoise_spectrum")
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise ValueError(f"{path}: a value is negative or not finite")
    return values[0], list(zip(names, values))


def device_powers(vectors):
    """{device: output noise power}. A device's own entry is its total, and its suffixed entries its parts."""
    names = {name for name, _ in vectors}
    totals, parts = {}, {}
    for name, value in vectors:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        part = PART.fullmatch(name)
        if part and part[1] in names:
            parts[part[1]] = parts.get(part[1], 0.0) + value ** 2
        else:
            totals[name] = value ** 2
    for owner, power in parts.items():
        if not math.isclose(power, totals[owner], rel_tol=1e-4, abs_tol=1e-40):
            raise ValueError(f"{owner}: its parts do not add up to its total")
    spectrum = dict(vectors)["onoise_spectrum"] ** 2
    if not math.isclose(sum(totals.values()), spectrum, rel_tol=1e-4):
        raise ValueError("the devices' noise does not add up to onoise_spectrum")
    return {short_name(name): power for name, power in totals.items()}


def short_name(vector):
    """onoise_n.xdut.xgm.xm9.nsg13_lv_pmos -> xgm.xm9"""
    name = vector[len("onoise_"):]
    if re.match(r"[a-z]\.xdut\.", name):
        name = KIT_ELEMENT.sub("", name[len("n.xdut."):])
    return name


def side_of(device):
    for side, pattern in SIDES:
        if re.fullmatch(pattern, device):
            return side
    return None


def read_gains(log):
    text = Path(log).read_text()
    gains = {}
    for name in GAINS:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise ValueError(f"{log} holds no {name}")
        try:
            gains[name] = float(found[-1])
        except ValueError:
            raise ValueError(f"{log}: {name} = {found[-1]} is not a number") from None
        if not (math.isfinite(gains[name]) and gains[name] > 0):
            raise ValueError(f"{log}: {name} = {found[-1]} must be finite and positive")
    return gains


def shares(folder):
    """Input-referred noise powers in V^2/Hz: {'ahead': {device: power}, 'after': {...}}."""
    gains = read_gains(folder / "run.log")
    spectra = {}
    for band, hertz in (("usb", LO_HZ + IF_HZ), ("lsb", LO_HZ - IF_HZ), ("if", IF_HZ)):
        frequency, vectors = read_raw(folder / f"noise_{band}.raw")
        if not math.isclose(frequency, hertz, rel_tol=1e-6):
            raise ValueError(f"noise_{band}.raw is at {frequency:g} Hz, not {hertz:g} Hz")
        spectra[band] = device_powers(vectors)
    if not spectra["usb"].keys() == spectra["lsb"].keys() == spectra["if"].keys():
        raise ValueError("the three noise runs list different devices")

    unplaced = sorted(device for device in spectra["if"] if side_of(device) is None)
    if unplaced:
        raise ValueError(f"no side of the quad is known for {', '.join(unplaced)}")
    result = {"ahead": {}, "after": {}}
    for device in spectra["if"]:
        side = side_of(device)
        if side in ("ahead", "both"):
            upper = spectra["usb"][device] / gains["usb_gain"] ** 2
            lower = spectra["lsb"][device] / gains["lsb_gain"] ** 2
            # mean of the two sidebands, before folding
            result["ahead"][device] = (upper + lower) / 2
        if side in ("after", "both"):
            result["after"][device] = spectra["if"][device] / gains["conv_gain"] ** 2
    for side, band in (("ahead", "usb"), ("after", "if")):
        resistors = [device for device in result[side] if re.fullmatch(r"x\w+\.xr\w*", device)]
        if not sum(spectra[band][device] for device in resistors) > 0:
            raise ValueError(f"the kit's resistors {side} of the quad make no noise")
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding run.log and noise_usb.raw, noise_lsb.raw, noise_if.raw")
    parser.add_argument("--floor", type=float, default=0.01, help="smallest share listed, nV/rtHz")
    options = parser.parse_args()
    try:
        result = shares(Path(options.folder))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    ahead = math.sqrt(sum(result["ahead"].values()))
    folded = math.sqrt(2 * FOLD) * ahead
    after = math.sqrt(sum(result["after"].values()))
    nano = 1e9
    print(f"in_nv = {nano * math.hypot(folded, after):.3f}")
    print(f"ahead_nv = {nano * ahead:.3f}")
    print(f"ahead_folded_nv = {nano * folded:.3f}")
    print(f"after_nv = {nano * after:.3f}")
    print("note: the lo buffer's noise and the switches' own noise during the transitions are left out")
    for side in ("ahead", "after"):
        ranked = sorted(result[side].items(), key=lambda item: -item[1])
        listed = [(device, power) for device, power in ranked if nano * math.sqrt(power) >= options.floor]
        for device, power in listed:
            print(f"{side}_{device.replace('.', '_')} = {nano * math.sqrt(power):.3f}")
        rest = ranked[len(listed):]
        print(f"{side}_rest = {nano * math.sqrt(sum(power for _, power in rest)):.3f}  ({len(rest)} devices)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
