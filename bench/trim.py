#!/usr/bin/env python3
"""Production trim of one corner or mismatch sample: model parameters from decks of the whole
chain, then the SystemVerilog trim procedure on the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import model_parameters  # noqa: E402

SOURCES = ("model/akemix.sv", "bench/sv/two_tone_tester.sv", "bench/trim.sv")
FIGURES = ("code", "null_position", "model_im3_dbc", "model_g40_db", "model_gain_db", "model_idd_ma", "model_noise_nv")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Where the quad starves or its switches lose V_DS the tones collapse and IM3 in dBc falls again,
# so codes whose two-tone gain lies this far below the sweep's best are passed over, by the trim
# procedure on the model and by the whole chain's search in bench/twotone.py alike.
COLLAPSE_DB = 3.0


def usable(gains):
    """Codes whose two-tone gain in dB lies within COLLAPSE_DB of the best."""
    if not gains:
        raise TrimError("no codes to screen")
    best = max(gains.values())
    return [code for code in sorted(gains) if gains[code] >= best - COLLAPSE_DB]


def lowest(im3, gains):
    """Code of the lowest IM3 among the usable codes; ties keep the lower code."""
    return min(usable(gains), key=lambda code: (im3[code], code))


class TrimError(Exception):
    pass


def run_procedure(folder, parameters):
    """Runs the trim procedure on the model with these parameters; returns its log and figures."""
    program = (folder / "trim.vvp").resolve()
    parameters = Path(parameters).resolve()
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), f"-Ptrim_procedure.PARAMETERS=\"{parameters}\"",
                                   f"-Ptrim_procedure.COLLAPSE_DB={COLLAPSE_DB}"]
                                  + [str(ROOT / source) for source in SOURCES], capture_output=True, text=True)
        done = None if compiled.returncode else subprocess.run(["vvp", "-n", str(program)], cwd=folder,
                                                                 capture_output=True, text=True)
    except FileNotFoundError as error:
        raise TrimError(f"{error.filename} is not installed") from None
    if compiled.returncode != 0:
        raise TrimError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()}")
    log = done.stdout + done.stderr
    (folder / "trim.log").write_text(log)
    if done.returncode != 0 or re.search(r"^(FATAL|ERROR)", log, re.M):
        raise TrimError("the trim procedure failed; see trim.log")
    figures = {}
    for name, value in FIGURE_LINE.findall(done.stdout):
        if name in figures:
            raise TrimError(f"trim.log gives {name} twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise TrimError(f"trim.log: {name} = {value} is not a number") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TrimError(f"trim.log gives no {', '.join(missing)}")
    return done.stdout, figures


def trim(folder):
    parameters = model_parameters.extract(folder)
    log, figures = run_procedure(folder, parameters)
    return log, figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log, _ = trim(folder)
    except (model_parameters.BenchError, TrimError) as error:
        sys.exit(f"error: {error}")
    print(log, end="")


if __name__ == "__main__":
    main()
