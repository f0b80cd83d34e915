#!/usr/bin/env python3
"""Trim code and two-tone IM3 on transistors at one corner."""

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
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]

BLOCK_CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
MID_CODE = 16
TONE_V = 0.04

TRIM_SOURCES = "\n".join(
    f"vt{bit} trim{bit} 0 {{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}" for bit in range(5))



def tone_sources(second_ghz):
    """Two tones of 40 mV peak differential, 2.45 GHz and the second, through 50 ohm a side."""
    return f"""* tones at 2.45 and {second_ghz} GHz, 40 mV peak differential each, 50 ohm a side
vsp1 sp1 rf_cm sin(0 20m 2.45g 0 0 0)
vsp2 sp2 sp1 sin(0 20m {second_ghz}g 0 0 0)
vsn1 sn1 rf_cm sin(0 -20m 2.45g 0 0 0)
vsn2 sn2 sn1 sin(0 -20m {second_ghz}g 0 0 0)
rsp sp2 rf_p 50
rsn sn2 rf_n 50
"""


BLOCK_DECK = f"""gm_ff two-tone at rf with its real load
.include {HEADER}
.include {NETLIST}
.param code=16
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{TRIM_SOURCES}
xbias vdd 0 en trim0 trim1 trim2 trim3 trim4 ib_gm ib_err ibp_bleed ibp_trim ib_lo ib_if pre bias

{tone_sources(2.50)}xgm vdd 0 rf_p rf_n rf_cm out_p out_n ib_gm ib_err ibp_bleed ibp_trim pre gm_ff

* quad gates held at the CML high and low levels
vmp out_p quad_p 0
vmn out_n quad_n 0
vlqp lo_q_p 0 {{vdd-0.02}}
vlqn lo_q_n 0 {{vdd-0.42}}
xquad ifx_p ifx_n lo_q_p lo_q_n quad_p quad_n 0 quad
xif vdd 0 ifx_p ifx_n if_p if_n ib_if if_buf
rload if_p if_n 10k
cload if_p if_n 1p

.control
save i(vmp) i(vmn)
foreach code {' '.join(map(str, BLOCK_CODES))}
  alterparam code = $code
  reset
  tran 2p 40n 0 2p
  let quad_rf = i(vmp) - i(vmn)
  linearize quad_rf
  wrdata block_$code quad_rf
  destroy all
end
.endc
.end
"""

WHOLE_DECK = """akemix two-tone at code {code}
.include {header}
.include {netlist}
.include {root}/circuit/akemix.sp
.param code={code}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
{trims}

{tones}
* lo at 2.43 GHz, 300 mV peak differential, 25 ohm a side
vlop losp lo_cm sin(0 150m 2.43g 0 0 0)
vlon losn lo_cm sin(0 -150m 2.43g 0 0 0)
rlop losp lo_p 25
rlon losn lo_n 25

xdut vdd 0 rf_p rf_n rf_cm lo_p lo_n lo_cm if_p if_n en trim0 trim1 trim2 trim3 trim4 akemix
rload if_p if_n 10k
cload if_p if_n 1p

.control
save v(if_p) v(if_n)
tran 5p 160n 0 10p
let if_diff = v(if_p) - v(if_n)
wrdata whole_{code} if_diff
.endc
.end
"""

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|interrupted due to error", re.I | re.M)


def simulate(name, deck):
    path = FOLDER / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=FOLDER, capture_output=True, text=True)
    (FOLDER / f"{name}.log").write_text(done.stdout + done.stderr)
    problem = ERROR.search(done.stdout + done.stderr)
    if done.returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit {done.returncode}"
        sys.exit(f"error: simulation {name} failed ({reason}); see {name}.log")


def block_im3(code):
    # tones at 2.45 and 2.50 GHz, products at 2.40 and 2.55 GHz, 20 ns window after 20 ns
    path = FOLDER / f"block_{code}"
    try:
        results = im3.measure(path, 20e-9, 20e-9, [2.45e9, 2.50e9])
    except im3.MeasurementError as error:
        sys.exit(f"error: block run at code {code}: {error}")
    return results["im3_dbc"]


def whole_run(code):
    deck = WHOLE_DECK.format(code=code, header=HEADER, netlist=NETLIST, root=ROOT, trims=TRIM_SOURCES,
                             tones=tone_sources(2.46))
    simulate(f"whole_{code}", deck)
    try:
        results = im3.measure(FOLDER / f"whole_{code}", 60e-9, 100e-9, [20e6, 30e6])
    except im3.MeasurementError as error:
        sys.exit(f"error: whole run at code {code}: {error}")
    gain = im3.decibels(min(results["tone_low_v"], results["tone_high_v"]) / TONE_V)
    return results["im3_dbc"], gain


def main():
    # the code comes from a block run until the model and its trim procedure exist
    simulate("block", BLOCK_DECK)
    sweep = {code: block_im3(code) for code in BLOCK_CODES}
    print("block run, rf IM3 against code (schematic, frozen quad):")
    for code, level in sweep.items():
        print(f"  code {code:2d}  {level:7.2f} dBc")
    code = min(sweep, key=sweep.get)
    print(f"code taken from the block run, not from the model: {code}")

    im3_dbc, gain_db = whole_run(code)
    print(f"code = {code}")
    print(f"im3_dbc = {im3_dbc:.3f}")
    print(f"gain_db = {gain_db:.3f}")

    if CORNER == "tt":
        im3_mid, _ = whole_run(MID_CODE) if code != MID_CODE else (im3_dbc, gain_db)
        print(f"im3_mid_dbc = {im3_mid:.3f}")
        print(f"im3_gain_db = {im3_mid - im3_dbc:.3f}")


if __name__ == "__main__":
    main()
