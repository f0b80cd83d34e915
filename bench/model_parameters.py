#!/usr/bin/env python3
"""Model parameters of one corner or mismatch sample, from decks that each hold the whole chain.

Every deck instantiates the top cell as bench/twotone.sp does, so each device draws the same
mismatch as in the whole chain, and reaches the inner nets from the bench (bench/model/*.sp).
"""

import argparse
import cmath
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import im3  # noqa: E402

# Each code costs a whole-chain run, about a minute of CPU on the extracted core. Codes 20 and 24
# stay in: with 0, 12, 16, 28 and 31 alone the model interpolated across the gain's turn between 16
# and 28 on the extracted core at ff_hot and picked code 25, where the whole chain gave -40.8 dBc. gm_ff's own term is a twentieth of the quad's and moves by a third over the codes, so
# it is taken at code 16 alone. The noise bench reads several times its mid-code figure at the end
# codes of some samples, so it runs at every code.
CODES = (0, 12, 16, 20, 24, 28, 31)
TONE_CODES = (16,)
NOISE_CODES = CODES
TONE_V = 0.04
LOW_HZ, HIGH_HZ = 2.45e9, 2.46e9
LO_HZ = 2.43e9

# Every deck starts from the operating point at the lo's starting phase of bench/twotone.sp, where
# the out nodes sit near their level averaged over the lo cycle, so the common-mode loop starts
# near where it settles. The quad chain runs with the loop free, as in the whole chain, and
# its log gives ctl's drift across the window. The window holds whole periods of every tone and
# product.
START = 10e-9
WINDOW = 100e-9

# 20 ps steps move the code by none and the null by 0.01, G40 by -0.1 dB and IM3 by +0.3 dB against
# 10 ps on the schematic, at 60 % of the run time
QUAD_STEP = "20p"

# gm_ff alone moves by 2 % of its own third-order term at 20 ps steps against 10 ps
HELD_START = 20e-9
HELD_STEP = "20p"

# the tones' 10 MHz beat and its harmonics ride on ctl, so its drift is the slope of a fit that
# takes them out
BEAT_HZ = 10e6
BEAT_HARMONICS = 4

HEAD = """akemix model parameters, {title}
.include {header}
.include {netlist}
.include {root}/circuit/akemix.sp
.include {root}/bench/twotone.sp
{includes}.options klu

.control
{body}.endc
.end
"""

LEVELS = """save v(xdut.out_p) v(xdut.out_n) v(xdut.xif.ctl)
alterparam tone = 0
foreach code {codes}
  alterparam code = $code
  reset
{draws}  op
  let level = 0.5 * (v(xdut.out_p) + v(xdut.out_n))
  let ctl = v(xdut.xif.ctl)
  echo "start $code $&level $&ctl"
  destroy all
end
"""

HELD_SETUP = """alterparam code = {code}
alterparam level = {level:.6f}
alterparam ctl = {ctl:.6f}
alterparam tone = {tone}
reset
{draws}
* lo frozen, although the quad carries no current either way
alter vlop dc = 0.15
alter vlon dc = -0.15
alter @vlop[sin] = [ 0.15 0 2.43g 0 0 0 ]
alter @vlon[sin] = [ -0.15 0 2.43g 0 0 0 ]
"""

HELD_AC = """
* rf transconductance, 1 V differential
alter vsp1 acmag = 0.5
alter vsn1 acmag = 0.5
alter vsn1 acphase = 180
ac lin 1 {low} {low}
let sink = vhn#branch - vhp#branch
let sink_re = real(sink)
let sink_im = imag(sink)
echo "transconductance {code} $&sink_re $&sink_im"
destroy all

"""

HELD_TONES = """tran 5p {stop} 0 {step}
let sink = vhn#branch - vhp#branch
wrdata gm_{code} sink
destroy all

"""

QUAD_RUN = """alterparam code = {code}
alterparam tone = 0
alterparam amp1 = {amp1:.6e}
alterparam phase1 = {phase1:.4f}
alterparam amp2 = {amp2:.6e}
alterparam phase2 = {phase2:.4f}
reset
{draws}tran 5p {stop} 0 {step}
let if_diff = v(if_p) - v(if_n)
let load = -0.5 * (@n.xdut.xif.xrlp.nr1[ibody] + @n.xdut.xif.xrln.nr1[ibody])
let supply = -vdd#branch
wrdata quad_{code} if_diff
wrdata bias_{code} load supply v(xdut.xif.ctl)
destroy all

"""

QUAD_SAVES = "save v(if_p) v(if_n) @n.xdut.xif.xrlp.nr1[ibody] @n.xdut.xif.xrln.nr1[ibody] vdd#branch v(xdut.xif.ctl)\n"

# an operating point that fails falls back to a transient one, which counts as a failure here
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|interrupted due to error"
                   r"|transient op started", re.I | re.M)
NUMBER = r"([-+0-9.eE]+)"
START_LINE = re.compile(rf"^start (\d+) {NUMBER} {NUMBER}$", re.M)
TRANSCONDUCTANCE_LINE = re.compile(rf"^transconductance (\d+) {NUMBER} {NUMBER}$", re.M)
TRIM_LINE = re.compile(r"^(vt([0-4]) trim\2 0) .*$", re.M)
DRAW_LINE = re.compile(r"^draw (\S+) (\S+)$", re.M)
DRAW = """let draw = @n.xdut.{device}[delvto]
echo "draw {name} $&draw"
"""


class BenchError(Exception):
    pass


# CPU seconds of each deck's ngspice run, for the report
cpu_seconds = {}


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, name, deck, label=None):
    """Runs ngspice on a deck in folder and returns its output; any error fails the run."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = child_seconds()
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    label = label or name
    cpu_seconds[label] = cpu_seconds.get(label, 0.0) + child_seconds() - before
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problem = ERROR.search(log)
    if done.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit {done.returncode}"
        raise BenchError(f"simulation {name} failed ({reason}); see {name}.log")
    return done.stdout


def deck(title, environment, body, includes=()):
    lines = "".join(f".include {environment['root']}/bench/model/{name}\n" for name in includes)
    return HEAD.format(title=title, includes=lines, body=body, header=environment["header"],
                       netlist=environment["netlist"], root=environment["root"])


def read_columns(path, count):
    """Time and count value columns of a wrdata file of count vectors."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}, line {number}: not a row of numbers") from None
        if len(row) != 2 * count or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path}, line {number}: expected {2 * count} finite numbers")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError(f"{path} holds no waveform")
    table = numpy.array(rows)
    time = table[:, 0]
    step = numpy.diff(time)
    if (step < 0).any():
        raise BenchError(f"{path}: time runs backwards")
    keep = numpy.append(step > 0, True)
    return time[keep], [table[keep, 2 * each + 1] for each in range(count)]


def window_mean(time, value, start, stop):
    """Mean of a waveform over [start, stop], by the trapezoid rule on its own points."""
    if not start < stop:
        raise BenchError("the window must have a positive length")
    tolerance = 1e-9 * (stop - start)
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise BenchError(f"the waveform spans {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.interp(grid, time, value)
    return float(numpy.sum(0.5 * (samples[1:] + samples[:-1]) * numpy.diff(grid)) / (stop - start))


def drift(time, value, start, stop, beat=BEAT_HZ, harmonics=BEAT_HARMONICS):
    """Change of a waveform over [start, stop] from the slope of a line fitted together with the
    beat and its harmonics."""
    if not start < stop:
        raise BenchError("the window must have a positive length")
    tolerance = 1e-9 * (stop - start)
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise BenchError(f"the waveform spans {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")
    grid = numpy.linspace(start, stop, 2001)
    samples = numpy.interp(grid, time, value)
    columns = [numpy.ones_like(grid), grid - start]
    for order in range(1, harmonics + 1):
        columns += [numpy.cos(2 * math.pi * order * beat * grid), numpy.sin(2 * math.pi * order * beat * grid)]
    fit, _, _, _ = numpy.linalg.lstsq(numpy.column_stack(columns), samples, rcond=None)
    return float(fit[1] * (stop - start))


def phasors(folder, name, start, window, frequencies):
    try:
        time, value = im3.read_waveform(folder / name)
        return im3.bin_phasors(time, value, start, window, frequencies)
    except im3.MeasurementError as error:
        raise BenchError(f"{name}: {error}") from None


def by_code(pattern, text, codes, what):
    found = {}
    for match in pattern.finditer(text):
        code = int(match[1])
        if code in found:
            raise BenchError(f"the log gives the {what} of code {code} twice")
        found[code] = [float(word) for word in match.groups()[1:]]
    if sorted(found) != sorted(codes):
        raise BenchError(f"the log holds the {what} of codes {sorted(found)}, not {sorted(codes)}")
    return found


def draw_devices(netlist, top):
    """Kit devices whose drawn threshold shift every deck prints: the first and last of each block.

    Each device draws its mismatch in the order in which the top cell's blocks expand, so decks that
    agree on these agree on every draw between them.
    """
    cells = dict(re.findall(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", netlist, re.M | re.S | re.I))
    devices = []
    for instance, cell in re.findall(r"^(x\S+)\s.*\s(\S+)\s*$", top.split(".subckt", 1)[1], re.M | re.I):
        if cell.lower() not in {name.lower() for name in cells}:
            raise BenchError(f"the netlist has no cell {cell}")
        body = next(text for name, text in cells.items() if name.lower() == cell.lower())
        found = [(words[0], words[5]) for words in (line.split() for line in body.splitlines())
                 if len(words) > 5 and words[0][0] in "xX" and words[5].lower() in ("sg13_lv_nmos", "sg13_lv_pmos")]
        if not found:
            raise BenchError(f"cell {cell} has no sg13_lv device")
        for name, model in dict.fromkeys([found[0], found[-1]]):
            devices.append((f"{instance}.{name}".lower(), f"{instance}.{name}.n{model}".lower()))
    return devices


def draws_text(environment):
    netlist = Path(environment["netlist"]).read_text()
    top = (Path(environment["root"]) / "circuit" / "akemix.sp").read_text()
    return "".join(DRAW.format(name=name, device=device) for name, device in draw_devices(netlist, top))


def deck_draws(folder, names):
    """The drawn threshold shifts that the decks' logs print, which must agree in every deck."""
    common = {}
    for name in names:
        try:
            log = (Path(folder) / f"{name}.log").read_text()
        except OSError as error:
            raise BenchError(f"cannot read {name}.log: {error.strerror}") from None
        found = DRAW_LINE.findall(log)
        if not found:
            raise BenchError(f"{name}.log prints no drawn threshold shifts")
        own = {}
        for device, value in found:
            try:
                own.setdefault(device, set()).add(float(value))
            except ValueError:
                raise BenchError(f"{name}.log: drawn shift of {device} is {value}") from None
        if common and set(own) != set(common):
            raise BenchError(f"{name}.log prints other devices than {names[0]}.log")
        for device, values in own.items():
            if len(values | common.get(device, values)) != 1:
                raise BenchError(f"{device} draws {sorted(values | common.get(device, values))} V in the decks {', '.join(names)}")
            common[device] = values
    return {device: values.pop() for device, values in common.items()}


def levels(folder, environment, codes):
    """Out level and ctl at the whole chain's starting operating point, at each code."""
    body = LEVELS.format(codes=" ".join(map(str, codes)), draws=environment["draws"])
    log = simulate(folder, "levels", deck("the whole chain's starting operating point", environment, body))
    return {code: {"level": level, "ctl": ctl} for code, (level, ctl) in by_code(START_LINE, log, codes, "operating points").items()}


def transconductor(folder, environment, started, tone_codes):
    runs = []
    for code, state in started.items():
        runs.append(HELD_SETUP.format(code=code, level=state["level"], ctl=state["ctl"], tone=0, draws=environment["draws"]))
        runs.append(HELD_AC.format(code=code, low=LOW_HZ))
    for code in tone_codes:
        state = started[code]
        runs.append(HELD_SETUP.format(code=code, level=state["level"], ctl=state["ctl"], tone=TONE_V, draws=environment["draws"]))
        runs.append(HELD_TONES.format(code=code, stop=f"{(HELD_START + WINDOW) * 1e9:g}n", step=HELD_STEP))
    body = "save vhp#branch vhn#branch\n" + "".join(runs)
    log = simulate(folder, "held", deck("gm_ff with its out nodes held", environment, body,
                                        ["loop.sp", "transconductor.sp"]))
    transconductance = by_code(TRANSCONDUCTANCE_LINE, log, started, "transconductance")

    # the differential source is v sin(wt), a phasor of -j v
    source = -1j * TONE_V
    tones = [LOW_HZ, HIGH_HZ, 2 * LOW_HZ - HIGH_HZ, 2 * HIGH_HZ - LOW_HZ]
    measured = {}
    for code in tone_codes:
        low, high, product_low, product_high = phasors(folder, f"gm_{code}", HELD_START, WINDOW, tones)
        measured[code] = {
            "g3": product_low / (source * source * source.conjugate()),
            "own_im3_dbc": im3.decibels(max(abs(product_low) / abs(low), abs(product_high) / abs(high))),
        }
    results = {}
    for code in started:
        results[code] = {"g1": complex(*transconductance[code])}
        results[code].update(interpolate(measured, code))
    return results


def interpolate(table, code):
    """Linear between the neighbouring codes of table; a table of one code holds for every code."""
    codes = sorted(table)
    if code in table or len(codes) == 1:
        return dict(table[code if code in table else codes[0]])
    if not codes[0] < code < codes[-1]:
        raise BenchError(f"code {code} lies outside the measured codes {codes[0]} to {codes[-1]}")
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
        runs.append(QUAD_RUN.format(code=code, draws=environment["draws"], amp1=amplitude, phase1=phase, amp2=amplitude,
                                    phase2=phase, stop=f"{(START + WINDOW) * 1e9:g}n", step=QUAD_STEP))
    simulate(folder, "quad", deck("quad chain driven at the out nodes", environment, QUAD_SAVES + "".join(runs),
                                  ["drive.sp"]))

    low_if, high_if = LOW_HZ - LO_HZ, HIGH_HZ - LO_HZ
    results = {}
    for code, gm in transconductor_results.items():
        product_low, tone_low, tone_high, product_high = phasors(
            folder, f"quad_{code}", START, WINDOW, [2 * low_if - high_if, low_if, high_if, 2 * high_if - low_if])
        current = gm["g1"] * source
        results[code] = fit_quad(current, current, tone_low, tone_high, product_low, product_high)
        time, (load, supply, ctl) = read_columns(folder / f"bias_{code}", 3)
        results[code]["iq"] = window_mean(time, load, START, START + WINDOW)
        results[code]["idd"] = window_mean(time, supply, START, START + WINDOW)
        results[code]["drift"] = drift(time, ctl, START, START + WINDOW)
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


def noise_deck(text, environment, code):
    """The noise bench with its trim pins at code, between the header and the netlist and the rest."""
    title, body = text.split("\n", 1)
    if ".include circuit/akemix.sp" not in body:
        raise BenchError("bench/noise.sp no longer includes circuit/akemix.sp")
    body = body.replace(".include circuit/akemix.sp", f".include {environment['root']}/circuit/akemix.sp")
    found = TRIM_LINE.findall(body)
    if sorted(bit for _, bit in found) != ["0", "1", "2", "3", "4"]:
        raise BenchError("bench/noise.sp does not set trim0 to trim4 by one source each")
    body = TRIM_LINE.sub(lambda match: f"{match[1]} {{vdd*{(code >> int(match[2])) & 1}}}", body)
    return f"{title}\n.include {environment['header']}\n.include {environment['netlist']}\n{body}"


def noise(folder, environment, codes):
    """Input-referred noise from the noise bench, the quad frozen, at each code."""
    text = (ROOT / "bench" / "noise.sp").read_text()
    results = {}
    for code in codes:
        run = folder / f"noise_{code}"
        run.mkdir(exist_ok=True)
        simulate(run, "run", noise_deck(text, environment, code), "noise")
        done = subprocess.run([sys.executable, str(ROOT / "tools" / "noise_shares.py"), str(run)], capture_output=True, text=True)
        found = re.findall(r"^in_nv = (\S+)$", done.stdout, re.M)
        if done.returncode != 0 or len(found) != 1:
            raise BenchError(f"noise shares at code {code} failed: {done.stderr.strip() or 'no in_nv'}")
        results[code] = {"noise": float(found[0]) * 1e-9}
    return results


def write_parameters(path, corner, seed, gm, quad, noise_table):
    poles = sorted(quad[code]["pole"] for code in quad)
    pole = poles[len(poles) // 2]
    lines = [
        f"# model parameters written by bench/model_parameters.py at {corner}, seed {seed}",
        "# row: code, g1 (A/V), g3 (A/V^3), c3 (1/A^2), k (V/A), idd (A), input noise (V/rtHz),",
        "# each complex number as its real and imaginary part; noise from the noise bench at codes "
        + ", ".join(map(str, sorted(noise_table))) + ", interpolated",
        f"corner {corner}",
        f"seed {seed}",
        f"if_pole_hz {pole:.6e}",
        "idd_off 0",
    ]
    for code in sorted(gm):
        numbers = [gm[code]["g1"], gm[code]["g3"], quad[code]["c3"], quad[code]["k"]]
        parts = " ".join(f"{number.real:.6e} {number.imag:.6e}" for number in numbers)
        lines.append(f"row {code} {parts} {quad[code]['idd']:.6e} {interpolate(noise_table, code)['noise']:.6e}")
    path.write_text("\n".join(lines) + "\n")


def report(started, gm, quad, noise_table):
    print("model parameters against code, every deck holding the whole chain of this corner or sample")
    print("  code   ctl mV   drift mV   I_q uA   gm mS   phase deg   own IM3 dBc   |c3| 1/A^2   c3 deg"
          "   |k| V/A   f_if MHz   G40 dB")
    for code in sorted(gm):
        g1, c3, k = gm[code]["g1"], quad[code]["c3"], quad[code]["k"]
        print(f"  {code:4d}  {started[code]['ctl'] * 1e3:7.1f}  {quad[code]['drift'] * 1e3:9.2f}"
              f"  {quad[code]['iq'] * 1e6:7.1f}  {abs(g1) * 1e3:6.3f}  {math.degrees(cmath.phase(g1)):10.1f}"
              f"  {gm[code]['own_im3_dbc']:12.2f}  {abs(c3):11.4g}  {math.degrees(cmath.phase(c3)):7.1f}"
              f"  {abs(k):8.1f}  {quad[code]['pole'] / 1e6:9.1f}  {quad[code]['g40_db']:7.2f}")
    print("  ctl at the starting operating point, where gm_ff's transconductance holds it; its drift over the")
    print("  quad chain's window with the loop free, and I_q a side, the loads' mean current there")
    for code in sorted(noise_table):
        print(f"input-referred noise at code {code}: {noise_table[code]['noise'] * 1e9:.3f} nV/rtHz")
    print("ngspice CPU time: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu_seconds.items())
          + f", {sum(cpu_seconds.values()):.0f} s in all")


DECKS = ("levels", "held", "quad")


def report_draws(draws, decks):
    largest = max(draws, key=lambda device: abs(draws[device]))
    print(f"drawn threshold shifts of {len(draws)} devices (the first and last of each block) agree in the decks "
          f"{', '.join(decks)}; the largest is {largest} at {draws[largest] * 1e3:.3f} mV")


def extract(folder, codes=CODES, tone_codes=TONE_CODES, noise_codes=NOISE_CODES):
    environment = {"header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                   "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(), "root": ROOT}
    environment["draws"] = draws_text(environment)
    started = levels(folder, environment, codes)
    gm = transconductor(folder, environment, started, tone_codes)
    quad = quad_chain(folder, environment, gm)
    noise_table = noise(folder, environment, noise_codes)
    draws = deck_draws(folder, DECKS)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    write_parameters(folder / "model_parameters.txt", corner, seed, gm, quad, noise_table)
    report(started, gm, quad, noise_table)
    report_draws(draws, DECKS)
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
