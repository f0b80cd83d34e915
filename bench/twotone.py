#!/usr/bin/env python3
"""Trim code, conversion gain and two-tone IM3 of the whole circuit at one corner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import im3  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")

SEARCH_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
MID_CODE = 16
TWO_TONE_V = 0.04

# Where the quad starves or its switches lose V_DS the tones collapse and IM3 in dBc falls again,
# so the search passes over codes whose two-tone gain lies this far below the sweep's best.
COLLAPSE_DB = 3.0
GAIN_TONE_V = 0.01

# 60 ns of settling, then 100 ns holding whole periods of 10, 20, 30 and 40 MHz
START = 60e-9
WINDOW = 100e-9

DECK = """akemix {title}
.include {header}
.include {netlist}
.include {root}/circuit/akemix.sp
.include {root}/bench/twotone.sp

.control
save v(if_p) v(if_n){saves}
alterparam tone = {tone}
alterparam pair = {pair}
foreach code {codes}
  alterparam code = $code
  reset
{probe}  tran 5p 160n 0 10p
  let if_diff = v(if_p) - v(if_n)
  wrdata {prefix}_$code if_diff
  destroy all
end
.endc
.end
"""

# At the operating point the lo sources sit at zero, so all four switches conduct as at the lo
# crossing. The switch names are the schematic's, so the probe needs --schematic.
PROBE = """  op
  let iq_ua = 1e6 * (@n.xdut.xquad.xm1.nsg13_lv_nmos[ids] + @n.xdut.xquad.xm2.nsg13_lv_nmos[ids])
  let out_cross_v = v(xdut.out_p)
  echo "probe $code $&iq_ua $&out_cross_v"
"""
PROBE_SAVES = " v(xdut.out_p) @n.xdut.xquad.xm1.nsg13_lv_nmos[ids] @n.xdut.xquad.xm2.nsg13_lv_nmos[ids]"
PROBE_LINE = re.compile(r"^probe (\d+) (\S+) (\S+)$", re.M)

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|interrupted due to error", re.I | re.M)


def simulate(name, title, codes, tone, pair, probe=False):
    deck = DECK.format(title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, tone=tone, pair=pair, codes=" ".join(map(str, codes)), prefix=name,
                       probe=PROBE if probe else "", saves=PROBE_SAVES if probe else "")
    path = FOLDER / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=FOLDER, capture_output=True, text=True)
    (FOLDER / f"{name}.log").write_text(done.stdout + done.stderr)
    problem = ERROR.search(done.stdout + done.stderr)
    if done.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit {done.returncode}"
        sys.exit(f"error: simulation {name} failed ({reason}); see {name}.log")
    if not probe:
        return {}
    found = {int(code): (float(current), float(level)) for code, current, level in PROBE_LINE.findall(done.stdout)}
    if sorted(found) != sorted(codes):
        sys.exit(f"error: {name}.log holds the operating point of codes {sorted(found)}, not {sorted(codes)}")
    return found


def measure(name, code, tones):
    try:
        return im3.measure(FOLDER / f"{name}_{code}", START, WINDOW, tones)
    except im3.MeasurementError as error:
        sys.exit(f"error: {name} at code {code}: {error}")


def two_tone_gain(result):
    return im3.decibels(min(result["tone_low_v"], result["tone_high_v"]) / TWO_TONE_V)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true", help="also the 10 mV gain at every searched code")
    parser.add_argument("--probe", action="store_true", help="quad current and out level at the lo crossing (schematic only)")
    options = parser.parse_args()

    # the code is the whole chain's IM3 minimum until the model and its trim procedure exist
    simulate("search", "two-tone search over the trim code", SEARCH_CODES, TWO_TONE_V, 1)
    search = {code: measure("search", code, [20e6, 30e6]) for code in SEARCH_CODES}
    best_gain = max(two_tone_gain(result) for result in search.values())
    usable = [each for each in SEARCH_CODES if two_tone_gain(search[each]) >= best_gain - COLLAPSE_DB]
    code = min(usable, key=lambda key: search[key]["im3_dbc"])

    gain_codes = SEARCH_CODES if options.sweep else [code]
    probes = simulate("gain", "conversion gain", gain_codes, GAIN_TONE_V, 0, options.probe)
    gains = {each: im3.decibels(measure("gain", each, [20e6])["tone_low_v"] / GAIN_TONE_V) for each in gain_codes}

    print(f"whole chain against code at {CORNER} (schematic; IM3 and G40 at two {TWO_TONE_V * 1e3:.0f} mV tones, "
          f"G10 at one {GAIN_TONE_V * 1e3:.0f} mV tone)")
    print("  code   IM3 dBc   G40 dB   IM3-2G40 dBc   G10 dB   I_q uA a side   out V at crossing")
    for each, result in search.items():
        gain_10 = f"{gains[each]:6.2f}" if each in gains else "     -"
        current, level = (f"{probes[each][0]:8.1f}", f"{probes[each][1]:8.3f}") if each in probes else ("       -", "       -")
        print(f"  {each:4d}  {result['im3_dbc']:8.2f}  {two_tone_gain(result):7.2f}  "
              f"{result['im3_dbc'] - 2 * two_tone_gain(result):13.2f}  {gain_10}  {current:>14s}  {level:>18s}")
    passed = [each for each in SEARCH_CODES if each not in usable]
    if passed:
        print(f"codes passed over, gain more than {COLLAPSE_DB:g} dB below the best: {' '.join(map(str, passed))}")
    print(f"code taken from the whole-chain search, not from the model: {code}")

    # the design figure IM3 - 2G takes the gain at the two-tone level
    im3_dbc = search[code]["im3_dbc"]
    print(f"code = {code}")
    print(f"gain_db = {gains[code]:.3f}")
    print(f"im3_dbc = {im3_dbc:.3f}")
    print(f"im3_2g_dbc = {im3_dbc - 2 * two_tone_gain(search[code]):.3f}")
    if code in probes:
        print(f"iq_ua = {probes[code][0]:.2f}")
        print(f"out_cross_v = {probes[code][1]:.4f}")

    if CORNER == "tt":
        im3_mid = search[MID_CODE]["im3_dbc"]
        print(f"im3_mid_dbc = {im3_mid:.3f}")
        print(f"im3_gain_db = {im3_mid - im3_dbc:.3f}")


if __name__ == "__main__":
    main()
