#!/usr/bin/env python3
"""Input-referred noise shares of each device from an ngspice ASCII rawfile of a one-point noise run."""

import argparse
import math
import re
import sys


def read_raw(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    names, values, mode = [], [], None
    for line in lines:
        if line.startswith("Variables:"):
            mode = "names"
            continue
        if line.startswith("Values:"):
            mode = "values"
            continue
        if mode == "names" and line.strip():
            words = line.split()
            if len(words) >= 2 and words[0].isdigit():
                names.append(words[1])
        elif mode == "values" and line.strip():
            values.append(float(line.split()[-1]))
    if not names or len(values) != len(names):
        raise ValueError(f"{path}: expected one value for each of {len(names)} vectors, found {len(values)}")
    return dict(zip(names, values))


def device_of(name):
    body = name[len("onoise_"):]
    return re.sub(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell|thermal|body|end)$", "", body)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding noise_shares.raw and run.log")
    parser.add_argument("--top", type=int, default=15)
    options = parser.parse_args()
    raw = f"{options.folder}/noise_shares.raw"
    try:
        vectors = read_raw(raw)
        with open(f"{options.folder}/run.log") as handle:
            found = re.findall(r"^frozen_gain_db\s*=\s*(\S+)", handle.read(), re.M)
        if not found:
            raise ValueError("run.log holds no frozen_gain_db")
        gain_db = float(found[-1])
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    gain = 10 ** (gain_db / 20)
    # a device's own entry is its total; its suffixed entries are the parts of that total
    totals, parts = {}, {}
    for name, value in vectors.items():
        if name.startswith("onoise_") and name != "onoise_spectrum":
            device = device_of(name)
            if device == name[len("onoise_"):]:
                totals[device] = value ** 2
            else:
                parts[device] = parts.get(device, 0.0) + value ** 2
    shares = {device: totals.get(device, parts.get(device, 0.0)) for device in set(totals) | set(parts)}
    if not shares or "onoise_spectrum" not in vectors:
        print(f"error: {raw} holds no noise shares", file=sys.stderr)
        return 1

    total = vectors["onoise_spectrum"] / gain * 1e9
    print(f"input-referred noise at 2 MHz, quad frozen: {total:.2f} nV/rtHz in all")
    ranked = sorted(shares.items(), key=lambda item: -item[1])
    for device, power in ranked[: options.top]:
        print(f"  {device:55s} {math.sqrt(power) / gain * 1e9:6.2f} nV/rtHz  {100 * power / vectors['onoise_spectrum'] ** 2:5.1f} %")
    resistors = [(device, power) for device, power in ranked if ".xr" in device]
    print("resistors:")
    for device, power in resistors:
        print(f"  {device:55s} {math.sqrt(power) / gain * 1e9:6.2f} nV/rtHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
