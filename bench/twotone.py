#!/usr/bin/env python3
"""Trim code, conversion gain and two-tone IM3 of the whole circuit at one corner."""

import argparse
import os
import re
import sys
from collections import namedtuple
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
GAIN_TONE_V = 0.01

# Each run starts from the operating point at the lo's starting phase and reads one window that
# holds whole periods of 10, 20, 30 and 40 MHz. The common-mode loop settles with a time constant
# of 50 to 100 ns, so the short run waits 100 ns; from 60 ns IM3 read up to 0.7 dB worse at ff_hot.
# The longer record gives the error-pair gates 200 ns to relax and takes four windows at 5 ps steps.
Timing = namedtuple("Timing", "start window step")
SHORT = Timing(100e-9, 100e-9, "10p")
LONG = Timing(200e-9, 400e-9, "5p")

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
{draws}{probe}  tran 5p {stop} 0 {step}
  let if_diff = v(if_p) - v(if_n)
  wrdata {prefix}_$code if_diff
{record}  destroy all
end
.endc
.end
"""

# The quad current a side is the current of one load in if_buf, which keeps its name on the
# extracted core. The operating point lies at the lo's starting phase of bench/twotone.sp.
LOAD = "@n.xdut.xif.xrlp.nr1[ibody] @n.xdut.xif.xrln.nr1[ibody]"
PROBE = """  op
  let iq_ua = -0.5e6 * (@n.xdut.xif.xrlp.nr1[ibody] + @n.xdut.xif.xrln.nr1[ibody])
  let out_start_v = 0.5 * (v(xdut.out_p) + v(xdut.out_n))
  echo "probe $code $&iq_ua $&out_start_v"
"""
PROBE_SAVES = f" v(xdut.out_p) v(xdut.out_n) {LOAD}"
RECORD = """  let load = -0.5 * (@n.xdut.xif.xrlp.nr1[ibody] + @n.xdut.xif.xrln.nr1[ibody])
  wrdata {prefix}_load_$code load
"""
PROBE_LINE = re.compile(r"^probe (\d+) (\S+) (\S+)$", re.M)


class Failure(Exception):
    pass


def simulate(name, title, codes, tone, pair, timing, probe=False, record=False):
    """Runs the whole chain at each code; returns the operating-point probe of each code."""
    environment = {"header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                   "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(), "root": ROOT}
    try:
        draws = model_parameters.draws_text(environment)
    except (OSError, model_parameters.BenchError) as error:
        raise Failure(f"cannot list the devices whose draws the decks print: {error}") from None
    deck = DECK.format(draws=draws, stop=f"{(timing.start + timing.window) * 1e9:g}n", step=timing.step, title=title,
                       header=environment["header"], netlist=environment["netlist"], root=ROOT,
                       tone=tone, pair=pair, codes=" ".join(map(str, codes)), prefix=name,
                       probe=PROBE if probe else "", saves=(PROBE_SAVES if probe else f" {LOAD}" if record else ""),
                       record=RECORD.format(prefix=name) if record else "")
    try:
        log = model_parameters.simulate(FOLDER, name, deck)
    except model_parameters.BenchError as error:
        raise Failure(str(error)) from None
    if not probe:
        return {}
    found = {}
    for code, current, level in PROBE_LINE.findall(log):
        try:
            found[int(code)] = (float(current), float(level))
        except ValueError:
            raise Failure(f"{name}.log: unreadable probe line for code {code}") from None
    if sorted(found) != sorted(codes):
        raise Failure(f"{name}.log holds the operating point of codes {sorted(found)}, not {sorted(codes)}")
    return found


def measure(name, code, tones, timing):
    try:
        return im3.measure(FOLDER / f"{name}_{code}", timing.start, timing.window, tones)
    except im3.MeasurementError as error:
        raise Failure(f"{name} at code {code}: {error}") from None


def mean_load(name, code, timing):
    """Mean quad current a side over the window, in A."""
    try:
        time, (load,) = model_parameters.read_columns(FOLDER / f"{name}_load_{code}", 1)
        return model_parameters.window_mean(time, load, timing.start, timing.start + timing.window)
    except model_parameters.BenchError as error:
        raise Failure(f"{name} at code {code}: {error}") from None


def same_draws(model_folder, chain_decks):
    """Checks that the trim decks and the whole chain drew the same mismatch; returns a line to print."""
    try:
        model = model_parameters.deck_draws(model_folder, model_parameters.DECKS)
        chain = model_parameters.deck_draws(FOLDER, chain_decks)
    except model_parameters.BenchError as error:
        raise Failure(str(error)) from None
    differ = sorted(device for device in set(model) | set(chain) if model.get(device) != chain.get(device))
    if differ:
        raise Failure(f"the trim decks and the whole chain draw other mismatch for {', '.join(differ)}")
    largest = max(chain, key=lambda device: abs(chain[device]))
    return (f"drawn threshold shifts of {len(chain)} devices agree in the trim decks and the whole chain; "
            f"the largest is {largest} at {chain[largest] * 1e3:.3f} mV")


def two_tone_gain(result):
    return im3.decibels(min(result["tone_low_v"], result["tone_high_v"]) / TWO_TONE_V)


def model_code(folder):
    """Figures and log of the production trim procedure on the model of this corner or sample."""
    folder.mkdir(exist_ok=True)
    try:
        return trim.trim(folder)
    except (model_parameters.BenchError, trim.TrimError) as error:
        raise Failure(str(error)) from None


def run(options):
    timing = LONG if options.long else SHORT
    if options.long:
        print(f"two-tone runs settle for {timing.start * 1e9:.0f} ns and take a {timing.window * 1e9:.0f} ns window "
              f"at {timing.step} steps")

    # the production trim on the model of this corner or sample, from its own decks
    model_folder = FOLDER / "trim" if options.search else FOLDER
    model_log, model = model_code(model_folder)
    code = int(model["code"])
    print("".join(line for line in model_log.splitlines(True) if not trim.FIGURE_LINE.match(line)), end="")
    print(f"model_code = {code}")
    print(f"model_null_position = {model['null_position']:.3f}")
    print(f"model_gain_db = {model['model_gain_db']:.3f}")
    print(f"model_g40_db = {model['model_g40_db']:.3f}")

    if options.search:
        codes = sorted(set(SEARCH_CODES) | {code})
    elif options.long:
        codes = [code]
    else:
        codes = [code] + ([MID_CODE] if CORNER == "tt" and code != MID_CODE else [])
    simulate("search", "two-tone runs", codes, TWO_TONE_V, 1, timing, record=options.probe)
    search = {each: measure("search", each, [20e6, 30e6], timing) for each in codes}
    loads = {each: mean_load("search", each, timing) for each in codes} if options.probe else {}
    best = None
    if options.search:
        screened = {each: two_tone_gain(search[each]) for each in SEARCH_CODES}
        best = trim.lowest({each: search[each]["im3_dbc"] for each in SEARCH_CODES}, screened)

    # the longer record takes IM3 alone, with G40 from the same run
    if options.sweep:
        gain_codes = codes
    elif options.long:
        gain_codes = []
    else:
        gain_codes = sorted({code, best} - {None})
    probes = simulate("gain", "conversion gain", gain_codes, GAIN_TONE_V, 0, timing, options.probe) if gain_codes else {}
    gains = {each: im3.decibels(measure("gain", each, [20e6], timing)["tone_low_v"] / GAIN_TONE_V) for each in gain_codes}

    print(same_draws(model_folder, ["search"] + (["gain"] if gain_codes else [])))
    print(f"whole chain at {CORNER} on transistors (IM3 and G40 at two {TWO_TONE_V * 1e3:.0f} mV tones, "
          f"G10 at one {GAIN_TONE_V * 1e3:.0f} mV tone, from {timing.start * 1e9:.0f} ns)")
    print("  code   IM3 dBc   G40 dB   IM3-2G40 dBc   G10 dB   I_q uA a side   I_q uA at start   out V at start")
    for each, result in search.items():
        gain_10 = f"{gains[each]:6.2f}" if each in gains else "     -"
        mean = f"{loads[each] * 1e6:13.1f}" if each in loads else f"{'-':>13s}"
        current, level = (f"{probes[each][0]:15.1f}", f"{probes[each][1]:14.3f}") if each in probes else (f"{'-':>15s}", f"{'-':>14s}")
        print(f"  {each:4d}  {result['im3_dbc']:8.2f}  {two_tone_gain(result):7.2f}  "
              f"{result['im3_dbc'] - 2 * two_tone_gain(result):13.2f}  {gain_10}  {mean}  {current}  {level}")
    print("  I_q a side is the mean load current in the two-tone window; at start, the operating point")
    if options.search:
        passed = [each for each in SEARCH_CODES if each not in trim.usable(screened)]
        if passed:
            print(f"codes passed over, gain more than {trim.COLLAPSE_DB:g} dB below the best: {' '.join(map(str, passed))}")
        print(f"code of the whole-chain search: {best}, code of the trim procedure on the model: {code} "
              f"(null at {model['null_position']:.2f})")
    else:
        print(f"code taken from the trim procedure on the model: {code}")

    # the design figure IM3 - 2G takes the gain at the two-tone level
    figure_code = best if options.search else code
    print(f"code = {figure_code}")
    if figure_code in gains:
        print(f"gain_db = {gains[figure_code]:.3f}")
    print(f"im3_dbc = {search[figure_code]['im3_dbc']:.3f}")
    print(f"im3_2g_dbc = {search[figure_code]['im3_dbc'] - 2 * two_tone_gain(search[figure_code]):.3f}")
    if figure_code in probes:
        print(f"iq_ua = {probes[figure_code][0]:.2f}")
        print(f"out_start_v = {probes[figure_code][1]:.4f}")

    # the whole chain at the model's code
    print(f"chain_g40_db = {two_tone_gain(search[code]):.3f}")
    print(f"g40_error_db = {abs(model['model_g40_db'] - two_tone_gain(search[code])):.3f}")
    if options.search:
        print(f"model_code_im3_dbc = {search[code]['im3_dbc']:.3f}")
        if code in gains:
            print(f"model_code_gain_db = {gains[code]:.3f}")
        if code in loads:
            print(f"model_code_iq_ua = {loads[code] * 1e6:.2f}")
    elif code in gains:
        print(f"gain_error_db = {abs(model['model_gain_db'] - gains[code]):.3f}")

    if CORNER == "tt" and MID_CODE in search:
        im3_mid = search[MID_CODE]["im3_dbc"]
        print(f"im3_mid_dbc = {im3_mid:.3f}")
        print(f"im3_gain_db = {im3_mid - search[figure_code]['im3_dbc']:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--search", action="store_true", help="take the code from a whole-chain search, and show the model's beside it")
    parser.add_argument("--sweep", action="store_true", help="with --search, also the 10 mV gain at every searched code")
    parser.add_argument("--probe", action="store_true", help="quad current a side in the window and at the starting operating point, and the out level there")
    parser.add_argument("--long", action="store_true", help="the longer two-tone record: 200 ns of settling, a 400 ns window, 5 ps steps")
    options = parser.parse_args()
    try:
        run(options)
    except (Failure, trim.TrimError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
