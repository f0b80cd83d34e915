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

# Each code costs a whole-chain run, about a minute of CPU on the extracted core. Code 8 keeps
# the quad term's turn near code 3 among the collapsed codes, and 20 and 24 resolve the minimum,
# which lay between 20 and 28 at every corner and sample tried. gm_ff's own term is a twentieth of
# the quad's and moves by a third over the codes, so it is taken at code 16 alone. The noise bench
# reads several times its mid-code figure at the end codes of some samples, so it runs at every code.
CODES = (0, 8, 16, 20, 24, 31)
TONE_CODES = (16,)
NOISE_CODES = CODES
TONE_V = 0.04
LOW_HZ, HIGH_HZ = 2.45e9, 2.46e9
LO_HZ = 2.43e9

# The quad chain starts from its operating point with the loop's integrator held where the
# running chain settles, so only the out nodes and the loads' 1.3 ns pole have to settle. The
# window holds whole periods of every tone and product.
START = 10e-9
WINDOW = 100e-9

# 20 ps steps move the code by none and the null by 0.01, G40 by -0.1 dB and IM3 by +0.3 dB against
# 10 ps, at 60 % of the run time
QUAD_STEP = "20p"

# gm_ff alone moves by 2 % of its own third-order term at 20 ps steps against 10 ps
HELD_START = 20e-9
HELD_STEP = "20p"

# The loop settles over several hundred ns, so ctl is held where its error amplifier's mean
# current is zero with the lo running, found by one Newton step from the middle of its
# closed-loop values: the loads' mean over ten lo periods after 8 ns, the amplifier's current at
# that common mode and its slopes from operating points, and the common mode's slope against ctl
# from operating points with the lo frozen and at the crossing.
PROBE_PERIODS = 10
PROBE_STOP = 12.35e-9
CTL_STEP = 0.005
CM_STEP = 0.005

HEAD = """akemix model parameters, {title}
.include {header}
.include {netlist}
.include {root}/circuit/akemix.sp
.include {root}/bench/twotone.sp
.include {root}/bench/model/loop.sp
{includes}.options klu

.control
{body}.endc
.end
"""

SETTLE = """save vctl#branch v(xdut.ifx_p) v(xdut.ifx_n) v(xdut.out_p) v(xdut.out_n) v(xdut.xif.ctl)
alterparam tone = 0
foreach code {codes}
  alterparam code = $code
  alterparam rhold = 1e12
  reset
{draws}
  * loop closed, lo frozen and at the crossing
  alter vlop dc = 0.15
  alter vlon dc = -0.15
  op
  let ctl = v(xdut.xif.ctl)
  set frozen = "$&ctl"
  alter vlop dc = 0
  alter vlon dc = 0
  op
  let ctl = v(xdut.xif.ctl)
  echo "closed $code $frozen $&ctl"
  let middle = ($frozen + ctl) / 2
  set middle = "$&middle"

  * loads against ctl held at the middle and a step above, lo frozen and at the crossing
  alter rctl = 1
  foreach lo 0.15 0
    alter vlop dc = $lo
    alter vlon dc = -$lo
    foreach step 0 {ctl_step}
      let held = $middle + $step
      set held = "$&held"
      alter vctl dc = $held
      op
      let load = (v(xdut.ifx_p) + v(xdut.ifx_n)) / 2
      echo "held $code $lo $held $&load"
    end
  end

  * lo running, loop held at the middle
  alter vlop dc = 0
  alter vlon dc = 0
  alter vctl dc = $middle
  tran 5p {stop} 0 20p
  let load = (v(xdut.ifx_p) + v(xdut.ifx_n)) / 2
  let level = (v(xdut.out_p) + v(xdut.out_n)) / 2
  wrdata probe_$code load level
  destroy all
end
"""

BALANCE = """alterparam code = {code}
alterparam rhold = 1
alterparam tone = 0
reset
{draws}{points}destroy all

"""

BALANCE_POINT = """alter vctl dc = {ctl:.6f}
alter vbp dc = {cm:.6f}
alter vbn dc = {cm:.6f}
op
let current = vctl#branch
echo "balance {code} {ctl:.6f} {cm:.6f} $&current"
"""

HELD_SETUP = """alterparam code = {code}
alterparam level = {level:.6f}
alterparam ctl = {ctl:.6f}
alterparam rhold = 1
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
alterparam ctl = {ctl:.6f}
alterparam rhold = 1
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
wrdata bias_{code} load supply vctl#branch
destroy all

"""

QUAD_SAVES = "save v(if_p) v(if_n) @n.xdut.xif.xrlp.nr1[ibody] @n.xdut.xif.xrln.nr1[ibody] vdd#branch vctl#branch\n"

# an operating point that fails falls back to a transient one, which counts as a failure here
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|interrupted due to error"
                   r"|transient op started", re.I | re.M)
NUMBER = r"([-+0-9.eE]+)"
CLOSED_LINE = re.compile(rf"^closed (\d+) {NUMBER} {NUMBER}$", re.M)
HELD_LINE = re.compile(rf"^held (\d+) {NUMBER} {NUMBER} {NUMBER}$", re.M)
BALANCE_LINE = re.compile(rf"^balance (\d+) {NUMBER} {NUMBER} {NUMBER}$", re.M)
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


def rows_by_code(pattern, text, codes, count, what):
    """Rows of numbers that a log gives for each code, count of them for every code."""
    found = {code: [] for code in codes}
    for match in pattern.finditer(text):
        code = int(match[1])
        if code not in found:
            raise BenchError(f"the log gives {what} of code {code}, which was not run")
        found[code].append([float(word) for word in match.groups()[1:]])
    short = [code for code in codes if len(found[code]) != count]
    if short:
        raise BenchError(f"the log does not give {count} rows of {what} for codes {short}")
    return found


def load_slope(held):
    """Slope of the loads' common mode against ctl, the mean of the frozen and crossing states.

    held: rows of lo state, ctl and common mode, at two values of ctl in each of two lo states.
    """
    states = {}
    for state, ctl, load in held:
        states.setdefault(state, []).append((ctl, load))
    if len(states) != 2 or any(len(pair) != 2 or pair[0][0] == pair[1][0] for pair in states.values()):
        raise BenchError("the held operating points are not two values of ctl in each of two lo states")
    slopes = [(pair[1][1] - pair[0][1]) / (pair[1][0] - pair[0][0]) for pair in states.values()]
    return sum(slopes) / 2


def settled_ctl(closed, slope, balance):
    """ctl at which the error amplifier's mean current is zero with the lo running.

    closed: ctl of the closed loop with the lo frozen and at the crossing. slope: the loads' common
    mode against ctl. balance: rows of ctl, common mode and amplifier current, at the middle of
    closed and the loads' mean with the lo running, then with ctl a step above, then with the
    common mode a step above. One Newton step, kept between the two closed-loop values, because the
    running chain lies between its frozen and crossing states.
    """
    if len(closed) != 2 or len(balance) != 3:
        raise BenchError("the settling needs two closed-loop and three balance operating points")
    (ctl, cm, current), (ctl_up, cm_same, current_ctl), (ctl_same, cm_up, current_cm) = balance
    if ctl_up == ctl or cm_up == cm or ctl_same != ctl or cm_same != cm:
        raise BenchError("the balance operating points do not step ctl and the common mode one at a time")
    per_ctl = (current_ctl - current) / (ctl_up - ctl)
    per_cm = (current_cm - current) / (cm_up - cm)
    gain = per_ctl + per_cm * slope
    if gain == 0:
        raise BenchError("the loop's current does not follow ctl")
    value = min(max(ctl - current / gain, min(closed)), max(closed))
    return {"ctl": value, "middle": ctl, "current": current, "gain": gain}


def settle(folder, environment, codes):
    """Held ctl and the out nodes' mean level with the lo running, at each code."""
    body = SETTLE.format(codes=" ".join(map(str, codes)), ctl_step=CTL_STEP, stop=f"{PROBE_STOP * 1e9:g}n",
                         draws=environment["draws"])
    log = simulate(folder, "settle", deck("the loop with the lo running", environment, body))
    closed = by_code(CLOSED_LINE, log, codes, "closed-loop operating points")
    held = rows_by_code(HELD_LINE, log, codes, 4, "held operating points")
    window = PROBE_PERIODS / LO_HZ
    probe = {}
    for code in codes:
        time, (load, level) = read_columns(folder / f"probe_{code}", 2)
        probe[code] = {"load": window_mean(time, load, PROBE_STOP - window, PROBE_STOP),
                       "level": window_mean(time, level, PROBE_STOP - window, PROBE_STOP)}

    runs = []
    for code in codes:
        middle = 0.5 * sum(closed[code])
        points = [(middle, probe[code]["load"]), (middle + CTL_STEP, probe[code]["load"]),
                  (middle, probe[code]["load"] + CM_STEP)]
        runs.append(BALANCE.format(code=code, draws=environment["draws"], points="".join(BALANCE_POINT.format(code=code, ctl=ctl, cm=cm)
                                                             for ctl, cm in points)))
    log = simulate(folder, "balance", deck("the loop's amplifier with the loads held", environment,
                                           "save vctl#branch\n" + "".join(runs), ["balance.sp"]))
    balance = rows_by_code(BALANCE_LINE, log, codes, 3, "balance operating points")
    results = {}
    for code in codes:
        results[code] = settled_ctl(closed[code], load_slope(held[code]), balance[code])
        results[code].update(probe[code], closed=closed[code])
    return results


def transconductor(folder, environment, settled, tone_codes):
    runs = []
    for code, state in settled.items():
        runs.append(HELD_SETUP.format(code=code, level=state["level"], ctl=state["ctl"], tone=0, draws=environment["draws"]))
        runs.append(HELD_AC.format(code=code, low=LOW_HZ))
    for code in tone_codes:
        state = settled[code]
        runs.append(HELD_SETUP.format(code=code, level=state["level"], ctl=state["ctl"], tone=TONE_V, draws=environment["draws"]))
        runs.append(HELD_TONES.format(code=code, stop=f"{(HELD_START + WINDOW) * 1e9:g}n", step=HELD_STEP))
    body = "save vhp#branch vhn#branch\n" + "".join(runs)
    log = simulate(folder, "held", deck("gm_ff with its out nodes held", environment, body,
                                        ["transconductor.sp"]))
    transconductance = by_code(TRANSCONDUCTANCE_LINE, log, settled, "transconductance")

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
    for code in settled:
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


def quad_chain(folder, environment, settled, transconductor_results):
    source = -1j * TONE_V
    runs = []
    for code, gm in transconductor_results.items():
        amplitude, phase = drive(gm["g1"] * source)
        runs.append(QUAD_RUN.format(code=code, ctl=settled[code]["ctl"], draws=environment["draws"], amp1=amplitude, phase1=phase, amp2=amplitude,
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
        time, (load, supply, residual) = read_columns(folder / f"bias_{code}", 3)
        results[code]["iq"] = window_mean(time, load, START, START + WINDOW)
        results[code]["idd"] = window_mean(time, supply, START, START + WINDOW)
        results[code]["residual"] = window_mean(time, residual, START + WINDOW / 2, START + WINDOW)
    return results


def fit_quad(current_low, current_high, tone_low, tone_high, product_low, product_high,
             low_if=LOW_HZ - LO_HZ, high_if=HIGH_HZ - LO_HZ):
    """Conversion k at dc, if pole and third-order term c3 of the quad chain.

    u = i + c3 |i|^2 i, then y = k u / (1 + j f / f_if). The tones' own compression is taken out of
    k by a few passes, and c3 is taken from the worse product.
    """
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


def report(settled, gm, quad, noise_table):
    print("model parameters against code, every deck holding the whole chain of this corner or sample")
    print("  code   ctl mV   loop error mV   I_q uA   gm mS   phase deg   own IM3 dBc   |c3| 1/A^2   c3 deg"
          "   |k| V/A   f_if MHz   G40 dB")
    for code in sorted(gm):
        g1, c3, k = gm[code]["g1"], quad[code]["c3"], quad[code]["k"]
        print(f"  {code:4d}  {settled[code]['ctl'] * 1e3:7.1f}  {-quad[code]['residual'] / settled[code]['gain'] * 1e3:14.2f}"
              f"  {quad[code]['iq'] * 1e6:7.1f}  {abs(g1) * 1e3:6.3f}  {math.degrees(cmath.phase(g1)):10.1f}"
              f"  {gm[code]['own_im3_dbc']:12.2f}  {abs(c3):11.4g}  {math.degrees(cmath.phase(c3)):7.1f}"
              f"  {abs(k):8.1f}  {quad[code]['pole'] / 1e6:9.1f}  {quad[code]['g40_db']:7.2f}")
    print("  ctl is held where the loop settles with the lo running; the loop error is the step in ctl that")
    print("  would null the error amplifier's mean current over the window's second half")
    for code in sorted(noise_table):
        print(f"input-referred noise at code {code}: {noise_table[code]['noise'] * 1e9:.3f} nV/rtHz")
    print("ngspice CPU time: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu_seconds.items())
          + f", {sum(cpu_seconds.values()):.0f} s in all")


DECKS = ("settle", "balance", "held", "quad")


def report_draws(draws, decks):
    largest = max(draws, key=lambda device: abs(draws[device]))
    print(f"drawn threshold shifts of {len(draws)} devices (the first and last of each block) agree in the decks "
          f"{', '.join(decks)}; the largest is {largest} at {draws[largest] * 1e3:.3f} mV")


def extract(folder, codes=CODES, tone_codes=TONE_CODES, noise_codes=NOISE_CODES):
    environment = {"header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                   "netlist": Path(os.environ["SIGNOFF_NETLIST"]).resolve(), "root": ROOT}
    environment["draws"] = draws_text(environment)
    settled = settle(folder, environment, codes)
    gm = transconductor(folder, environment, settled, tone_codes)
    quad = quad_chain(folder, environment, settled, gm)
    noise_table = noise(folder, environment, noise_codes)
    draws = deck_draws(folder, DECKS)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    write_parameters(folder / "model_parameters.txt", corner, seed, gm, quad, noise_table)
    report(settled, gm, quad, noise_table)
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
