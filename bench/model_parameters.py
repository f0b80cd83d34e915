#!/usr/bin/env python3
"""Model parameters of one corner or mismatch sample from the block benches under bench/model."""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import im3  # noqa: E402

CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
TONE_CODES = (0, 16, 31)
TONE_V = 0.04
LOW_HZ, HIGH_HZ = 2.45e9, 2.46e9
LO_HZ = 2.43e9

# 20 ns of settling, then 100 ns holding whole periods of every tone and product
# The blocks start from their operating point and settle within 20 ns (the quad chain's IM3
# moved by 0.01 dB against 60 ns at tt).
START = 20e-9
WINDOW = 100e-9

LEVEL_DECK = """akemix model parameters, out levels of the transconductor
.include {header}
.include {netlist}
.include {root}/bench/model/gm_ff.sp

.control
save vdd#branch vmp#branch vmn#branch v(out_p) v(out_n) vmgm#branch vmerr#branch vmbleed#branch vmtrim#branch vmlo#branch vmif#branch
foreach code {codes}
  alterparam code = $code
  reset

  * one switch of each side on, then at the lo crossing
  op
  let sink = -0.5 * (vmp#branch + vmn#branch)
  let level = 0.5 * (v(out_p) + v(out_n))
  let idd = -vdd#branch
  echo "frozen $code $&sink $&level $&idd"
  let ib_gm = vmgm#branch
  let ib_err = vmerr#branch
  let ibp_bleed = -vmbleed#branch
  let ibp_trim = -vmtrim#branch
  let ib_lo = vmlo#branch
  let ib_if = vmif#branch
  echo "bias $code $&ib_gm $&ib_err $&ibp_bleed $&ibp_trim $&ib_lo $&ib_if"
  alter vlop dc = 0
  alter vlon dc = 0
  op
  let sink = -0.5 * (vmp#branch + vmn#branch)
  let level = 0.5 * (v(out_p) + v(out_n))
  echo "crossing $code $&sink $&level"
  alter vlop dc = 0.15
  alter vlon dc = -0.15
  destroy all
end
.endc
.end
"""

HELD_DECK = """akemix model parameters, transconductor held at its out level
.include {header}
.include {netlist}
.include {root}/bench/model/gm_ff_held.sp

.control
save vhp#branch vhn#branch
alterparam tone = {tone}
{runs}.endc
.end
"""

HELD_RUN = """{bias}alterparam level = {level:.6f}
reset
op
let sink = -0.5 * (vhp#branch + vhn#branch)
echo "held {code} $&sink"

* out admittance a side, driven differentially with the rf at rest
alter vhp acmag = 0.5
alter vhn acmag = 0.5
alter vhn acphase = 180
ac lin 1 {low} {low}
let admittance = -vhp#branch / 0.5
let real_part = real(admittance)
let imaginary_part = imag(admittance)
echo "admittance {code} $&real_part $&imaginary_part"
alter vhp acmag = 0
alter vhn acmag = 0

* rf transconductance, 1 V differential
alter vsp1 acmag = 0.5
alter vsn1 acmag = 0.5
alter vsn1 acphase = 180
ac lin 1 {low} {low}
let sink = vhn#branch - vhp#branch
let sink_re = real(sink)
let sink_im = imag(sink)
echo "transconductance {code} $&sink_re $&sink_im"
alter vsp1 acmag = 0
alter vsn1 acmag = 0
destroy all
"""

# 20 ps steps move this term by 2 % against 10 ps, far below the quad's term, and halve the run
HELD_TONES = """{bias}alterparam level = {level:.6f}
reset
tran 5p 120n 0 20p
let sink = vhn#branch - vhp#branch
wrdata gm_{code} sink
destroy all
"""

QUAD_DECK = """akemix model parameters, quad chain
.include {header}
.include {netlist}
.include {root}/bench/model/quad.sp

.control
save v(if_p) v(if_n)
{runs}.endc
.end
"""

QUAD_RUN = """alterparam ib_lo = {ib_lo:.6e}
alterparam ib_if = {ib_if:.6e}
alterparam iq = {iq:.6e}
alterparam amp1 = {amp1:.6e}
alterparam phase1 = {phase1:.4f}
alterparam amp2 = {amp2:.6e}
alterparam phase2 = {phase2:.4f}
alterparam rout = {rout:.6e}
alterparam cout = {cout:.6e}
reset
tran 5p 120n 0 10p
let if_diff = v(if_p) - v(if_n)
wrdata quad_{code} if_diff
destroy all
"""

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|interrupted due to error", re.I | re.M)
NUMBER = r"([-+0-9.eE]+)"
FROZEN_LINE = re.compile(rf"^frozen (\d+) {NUMBER} {NUMBER} {NUMBER}$", re.M)
BIAS_LINE = re.compile(rf"^bias (\d+) {NUMBER} {NUMBER} {NUMBER} {NUMBER} {NUMBER} {NUMBER}$", re.M)
CROSSING_LINE = re.compile(rf"^crossing (\d+) {NUMBER} {NUMBER}$", re.M)
HELD_LINE = re.compile(rf"^held (\d+) {NUMBER}$", re.M)
ADMITTANCE_LINE = re.compile(rf"^admittance (\d+) {NUMBER} {NUMBER}$", re.M)
TRANSCONDUCTANCE_LINE = re.compile(rf"^transconductance (\d+) {NUMBER} {NUMBER}$", re.M)


class BenchError(Exception):
    pass


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problem = ERROR.search(log)
    if done.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit {done.returncode}"
        raise BenchError(f"simulation {name} failed ({reason}); see {name}.log")
    return done.stdout


def phasors(folder, name, frequencies):
    try:
        time, value = im3.read_waveform(folder / name)
        return im3.bin_phasors(time, value, START, WINDOW, frequencies)
    except im3.MeasurementError as error:
        raise BenchError(f"{name}: {error}") from None


def by_code(pattern, text, codes, what):
    found = {int(match[0]): [float(word) for word in match[1:]] for match in pattern.findall(text)}
    if sorted(found) != sorted(codes):
        raise BenchError(f"the log holds the {what} of codes {sorted(found)}, not {sorted(codes)}")
    return found


def transconductor(folder, environment, codes, tone_codes):
    log = simulate(folder, "levels", LEVEL_DECK.format(codes=" ".join(map(str, codes)), **environment))
    frozen = by_code(FROZEN_LINE, log, codes, "frozen operating point")
    crossing = by_code(CROSSING_LINE, log, codes, "operating point at the crossing")
    bias = by_code(BIAS_LINE, log, codes, "bias currents")
    levels = {code: 0.5 * (frozen[code][1] + crossing[code][1]) for code in codes}

    def lines(code):
        names = ("ib_gm", "ib_err", "ibp_bleed", "ibp_trim")
        return "".join(f"alterparam {name} = {value:.6e}\n" for name, value in zip(names, bias[code]))

    runs = [HELD_RUN.format(bias=lines(code), code=code, level=levels[code], low=LOW_HZ) for code in codes]
    runs += [HELD_TONES.format(bias=lines(code), code=code, level=levels[code]) for code in tone_codes]
    log = simulate(folder, "held", HELD_DECK.format(runs="".join(runs), tone=TONE_V, **environment))
    held = by_code(HELD_LINE, log, codes, "held operating point")
    admittance = by_code(ADMITTANCE_LINE, log, codes, "out admittance")
    transconductance = by_code(TRANSCONDUCTANCE_LINE, log, codes, "transconductance")

    results = {}
    for code in codes:
        results[code] = {
            "idd": frozen[code][2],
            "admittance": complex(*admittance[code]),
            "sink": held[code][0],
            "level": levels[code],
            "iq_crossing": crossing[code][0],
            "ib_lo": bias[code][4],
            "ib_if": bias[code][5],
            "g1": complex(*transconductance[code]),
        }

    # the differential source is v sin(wt), a phasor of -j v
    source = -1j * TONE_V
    tones = [LOW_HZ, HIGH_HZ, 2 * LOW_HZ - HIGH_HZ, 2 * HIGH_HZ - LOW_HZ]
    measured = {}
    for code in tone_codes:
        low, high, product_low, product_high = phasors(folder, f"gm_{code}", tones)
        measured[code] = {
            "g3": product_low / (source * source * source.conjugate()),
            "own_im3_dbc": im3.decibels(max(abs(product_low) / abs(low), abs(product_high) / abs(high))),
        }
    for code in codes:
        results[code].update(interpolate(measured, code))
    return results


def interpolate(table, code):
    codes = sorted(table)
    if code in table:
        return dict(table[code])
    below = max(each for each in codes if each < code)
    above = min(each for each in codes if each > code)
    share = (code - below) / (above - below)
    return {name: (1 - share) * table[below][name] + share * table[above][name] for name in table[below]}


def drive(phasor):
    """Amplitude and sine phase in degrees of a current with this phasor."""
    return abs(phasor), math.degrees(cmath.phase(phasor)) + 90.0


def quad_chain(folder, environment, transconductor_results):
    source = -1j * TONE_V
    runs = []
    for code, gm in transconductor_results.items():
        amplitude, phase = drive(gm["g1"] * source)
        conductance = max(gm["admittance"].real, 1e-9)
        capacitance = max(gm["admittance"].imag / (2 * math.pi * LOW_HZ), 0.0)
        # dc current that, with the conductance, sinks what gm_ff sinks at its held level
        direct = gm["sink"] - conductance * gm["level"]
        runs.append(QUAD_RUN.format(code=code, ib_lo=gm["ib_lo"], ib_if=gm["ib_if"], iq=direct, amp1=amplitude,
                                    phase1=phase, amp2=amplitude, phase2=phase, rout=1 / conductance,
                                    cout=capacitance))
    simulate(folder, "quad", QUAD_DECK.format(runs="".join(runs), **environment))

    low_if, high_if = LOW_HZ - LO_HZ, HIGH_HZ - LO_HZ
    results = {}
    for code, gm in transconductor_results.items():
        product_low, tone_low, tone_high, product_high = phasors(
            folder, f"quad_{code}", [2 * low_if - high_if, low_if, high_if, 2 * high_if - low_if])
        current = gm["g1"] * source
        results[code] = fit_quad(current, current, tone_low, tone_high, product_low, product_high)
    return results


def fit_quad(current_low, current_high, tone_low, tone_high, product_low, product_high):
    """Conversion k at dc, if pole and third-order term c3 of the quad chain.

    u = i + c3 |i|^2 i, then y = k u / (1 + j f / f_if). The tones' own compression is taken out of
    k by a few passes, and c3 is taken from the worse product.
    """
    low_if, high_if = LOW_HZ - LO_HZ, HIGH_HZ - LO_HZ
    product_low_if, product_high_if = 2 * low_if - high_if, 2 * high_if - low_if
    c3 = 0j
    for _ in range(4):
        squeeze_low = 1 + c3 * (abs(current_low) ** 2 + 2 * abs(current_high) ** 2)
        squeeze_high = 1 + c3 * (abs(current_high) ** 2 + 2 * abs(current_low) ** 2)
        gain_low = tone_low / (current_low * squeeze_low)
        gain_high = tone_high / (current_high * squeeze_high)
        pole = if_pole(abs(gain_high) / abs(gain_low), low_if, high_if)
        k = gain_low * (1 + 1j * low_if / pole)

        def conversion(frequency):
            return k / (1 + 1j * frequency / pole)

        c3_low = product_low / (conversion(product_low_if) * current_low ** 2 * current_high.conjugate())
        c3_high = product_high / (conversion(product_high_if) * current_high ** 2 * current_low.conjugate())
        c3 = c3_low if abs(c3_low) >= abs(c3_high) else c3_high
    return {"k": k, "pole": pole, "c3": c3, "c3_low": c3_low, "c3_high": c3_high,
            "g40_db": im3.decibels(min(abs(tone_low), abs(tone_high)) / TONE_V)}


def if_pole(ratio, low, high):
    """Pole of 1 / (1 + j f / f_if) whose magnitude falls by ratio from low to high."""
    if not 0 < ratio < 1:
        return math.inf
    inverse_square = (1 - ratio ** 2) / (ratio ** 2 * high ** 2 - low ** 2)
    return 1 / math.sqrt(inverse_square) if inverse_square > 0 else math.inf


def noise(folder, environment):
    """Input-referred noise at code 16 from the noise bench, the quad frozen."""
    run = folder / "noise"
    run.mkdir(exist_ok=True)
    title, body = (ROOT / "bench" / "noise.sp").read_text().split("\n", 1)
    body = body.replace(".include circuit/akemix.sp", f".include {ROOT}/circuit/akemix.sp")
    simulate(run, "run", f"{title}\n.include {environment['header']}\n.include {environment['netlist']}\n{body}")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_shares.py"), str(run)], capture_output=True, text=True)
    found = re.findall(r"^in_nv = (\S+)$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 1:
        raise BenchError(f"noise shares failed: {done.stderr.strip() or 'no in_nv'}")
    return float(found[0]) * 1e-9


def write_parameters(path, corner, seed, gm, quad, noise_v):
    poles = sorted(quad[code]["pole"] for code in quad)
    pole = poles[len(poles) // 2]
    lines = [
        f"# model parameters written by bench/model_parameters.py at {corner}, seed {seed}",
        "# row: code, g1 (A/V), g3 (A/V^3), c3 (1/A^2), k (V/A), idd (A), input noise (V/rtHz),",
        "# each complex number as its real and imaginary part; noise from the noise bench at code 16",
        f"corner {corner}",
        f"seed {seed}",
        f"if_pole_hz {pole:.6e}",
        "idd_off 0",
    ]
    for code in sorted(gm):
        numbers = [gm[code]["g1"], gm[code]["g3"], quad[code]["c3"], quad[code]["k"]]
        parts = " ".join(f"{number.real:.6e} {number.imag:.6e}" for number in numbers)
        lines.append(f"row {code} {parts} {gm[code]['idd']:.6e} {noise_v:.6e}")
    path.write_text("\n".join(lines) + "\n")


def report(gm, quad, noise_v):
    print("block benches against code (the quad chain driven by the transconductor's measured currents)")
    print("  code   I_q uA   gm mS   phase deg   own IM3 dBc   |c3| 1/A^2   c3 deg   |k| V/A   f_if MHz   G40 dB")
    for code in sorted(gm):
        g1, c3, k = gm[code]["g1"], quad[code]["c3"], quad[code]["k"]
        print(f"  {code:4d}  {gm[code]['iq_crossing'] * 1e6:7.1f}  {abs(g1) * 1e3:6.3f}  {math.degrees(cmath.phase(g1)):10.1f}"
              f"  {gm[code]['own_im3_dbc']:12.2f}  {abs(c3):11.4g}  {math.degrees(cmath.phase(c3)):7.1f}"
              f"  {abs(k):8.1f}  {quad[code]['pole'] / 1e6:9.1f}  {quad[code]['g40_db']:7.2f}")
    print(f"input-referred noise at code 16: {noise_v * 1e9:.3f} nV/rtHz")


def extract(folder, codes=CODES, tone_codes=TONE_CODES):
    environment = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"], "root": ROOT}
    gm = transconductor(folder, environment, codes, tone_codes)
    quad = quad_chain(folder, environment, gm)
    noise_v = noise(folder, environment)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    write_parameters(folder / "model_parameters.txt", corner, seed, gm, quad, noise_v)
    report(gm, quad, noise_v)
    return folder / "model_parameters.txt"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    try:
        extract(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except BenchError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
