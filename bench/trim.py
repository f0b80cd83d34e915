#!/usr/bin/env python3
"""Production trim of one corner or mismatch sample: block benches, model parameters, then the
SystemVerilog trim procedure on the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import model_parameters  # noqa: E402

SOURCES = ("model/akemix.sv", "bench/sv/two_tone_tester.sv", "bench/trim.sv")
FIGURES = ("code", "null_position", "model_im3_dbc", "model_gain_db", "model_idd_ma", "model_noise_nv")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.M)


class TrimError(Exception):
    pass


def run_procedure(folder, parameters):
    """Runs the trim procedure on the model with these parameters; returns its log and figures."""
    program = folder / "trim.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), f"-Ptrim_procedure.PARAMETERS=\"{parameters}\""]
                              + [str(ROOT / source) for source in SOURCES], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise TrimError(f"iverilog failed: {(compiled.stdout + compiled.stderr).strip()}")
    done = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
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
