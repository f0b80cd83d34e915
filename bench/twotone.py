#!/usr/bin/env python3
"""Trim code, conversion gain and two-tone IM3 of the whole circuit at one corner."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import im3  # noqa: E402
import model_parameters  # noqa: E402
import trim  # noqa: E402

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
STEP = "10p"

# the longer record: 200 ns for the error-pair gates to relax, then four windows at 5 ps steps
LONG_START = 200e-9
LONG_WINDOW = 400e-9
LONG_STEP = "5p"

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
{probe}  tran 5p {stop} 0 {step}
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
    deck = DECK.format(stop=f"{(START + WINDOW) * 1e9:g}n", step=STEP, title=title, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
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


def model_code(folder):
    """Code, model gain and the model's table from the production trim procedure."""
    folder.mkdir(exist_ok=True)
    try:
        log, figures = trim.trim(folder)
    except (model_parameters.BenchError, trim.TrimError) as error:
        sys.exit(f"error: {error}")
    return int(figures["code"]), figures, log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--search", action="store_true", help="take the code from a whole-chain search, and show the model's beside it")
    parser.add_argument("--sweep", action="store_true", help="with --search, also the 10 mV gain at every searched code")
    parser.add_argument("--probe", action="store_true", help="quad current and out level at the lo crossing (schematic only)")
    parser.add_argument("--long", action="store_true", help="the longer two-tone record: 200 ns of settling, a 400 ns window, 5 ps steps")
    options = parser.parse_args()
    if options.long:
        global START, WINDOW, STEP
        START, WINDOW, STEP = LONG_START, LONG_WINDOW, LONG_STEP
        print(f"two-tone runs settle for {START * 1e9:.0f} ns and take a {WINDOW * 1e9:.0f} ns window at {STEP} steps")

    # the production trim on the model of this corner or sample, from its own block benches
    code, model, model_log = model_code(FOLDER / "trim" if options.search else FOLDER)
    print("".join(line for line in model_log.splitlines(True) if not trim.FIGURE_LINE.match(line)), end="")
    print(f"model_code = {model['code']:.0f}")
    print(f"model_null_position = {model['null_position']:.3f}")
    print(f"model_gain_db = {model['model_gain_db']:.3f}")

    if options.search:
        codes = SEARCH_CODES
    elif options.long:
        codes = [code]
    else:
        codes = [code] + ([MID_CODE] if CORNER == "tt" and code != MID_CODE else [])
    simulate("search", "two-tone runs", codes, TWO_TONE_V, 1)
    search = {each: measure("search", each, [20e6, 30e6]) for each in codes}
    if options.search:
        best_gain = max(two_tone_gain(result) for result in search.values())
        usable = [each for each in SEARCH_CODES if two_tone_gain(search[each]) >= best_gain - COLLAPSE_DB]
        code = min(usable, key=lambda key: search[key]["im3_dbc"])

    # the longer record takes IM3 alone, with G40 from the same run
    gain_codes = SEARCH_CODES if options.sweep else [] if options.long else [code]
    probes = simulate("gain", "conversion gain", gain_codes, GAIN_TONE_V, 0, options.probe) if gain_codes else {}
    gains = {each: im3.decibels(measure("gain", each, [20e6])["tone_low_v"] / GAIN_TONE_V) for each in gain_codes}

    print(f"whole chain at {CORNER} on transistors (IM3 and G40 at two {TWO_TONE_V * 1e3:.0f} mV tones, "
          f"G10 at one {GAIN_TONE_V * 1e3:.0f} mV tone)")
    print("  code   IM3 dBc   G40 dB   IM3-2G40 dBc   G10 dB   I_q uA a side   out V at crossing")
    for each, result in search.items():
        gain_10 = f"{gains[each]:6.2f}" if each in gains else "     -"
        current, level = (f"{probes[each][0]:8.1f}", f"{probes[each][1]:8.3f}") if each in probes else ("       -", "       -")
        print(f"  {each:4d}  {result['im3_dbc']:8.2f}  {two_tone_gain(result):7.2f}  "
              f"{result['im3_dbc'] - 2 * two_tone_gain(result):13.2f}  {gain_10}  {current:>14s}  {level:>18s}")
    if options.search:
        passed = [each for each in SEARCH_CODES if each not in usable]
        if passed:
            print(f"codes passed over, gain more than {COLLAPSE_DB:g} dB below the best: {' '.join(map(str, passed))}")
        print(f"code of the whole-chain search: {code}, code of the trim procedure on the model: {model['code']:.0f} "
              f"(null at {model['null_position']:.2f})")
    else:
        print(f"code taken from the trim procedure on the model: {code}")

    # the design figure IM3 - 2G takes the gain at the two-tone level
    im3_dbc = search[code]["im3_dbc"]
    print(f"code = {code}")
    if code in gains:
        print(f"gain_db = {gains[code]:.3f}")
    print(f"im3_dbc = {im3_dbc:.3f}")
    print(f"im3_2g_dbc = {im3_dbc - 2 * two_tone_gain(search[code]):.3f}")
    if code in gains and not options.search:
        print(f"gain_error_db = {abs(model['model_gain_db'] - gains[code]):.3f}")
    if code in probes:
        print(f"iq_ua = {probes[code][0]:.2f}")
        print(f"out_cross_v = {probes[code][1]:.4f}")

    if CORNER == "tt" and MID_CODE in search:
        im3_mid = search[MID_CODE]["im3_dbc"]
        print(f"im3_mid_dbc = {im3_mid:.3f}")
        print(f"im3_gain_db = {im3_mid - im3_dbc:.3f}")


if __name__ == "__main__":
    main()
