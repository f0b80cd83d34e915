#!/usr/bin/env python3
"""Logic testbenches of the trim engine, around the model and through reset."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()

# the benches do not depend on these parameter values
PARAMETERS = "tests/cases/model/logic_parameters.txt"

BENCHES = (
    {
        "name": "trim_search_tb",
        "sources": ["model/akemix.sv", "bench/sv/two_tone_tester.sv", "rtl/trim_search.sv",
                    "bench/logic/trim_search_tb.sv"],
        "figure": "failures",
        "model": True,
    },
    {
        "name": "trim_search_reset",
        "sources": ["rtl/trim_search.sv", "bench/logic/trim_search_reset.sv"],
        "figure": "unknown_outputs",
        "model": False,
    },
)

PROBLEM = re.compile(r"^(FATAL|ERROR):.*$", re.M)
SHOWN = re.compile(r"^(?:FAIL|UNKNOWN)\b.*$", re.M)


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except FileNotFoundError:
        fail(f"{command[0]} is not installed")
    log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    return done


def bench(entry, parameters):
    name = entry["name"]
    program = FOLDER / f"{name}.vvp"
    compile_log = FOLDER / f"{name}.compile.log"
    log = FOLDER / f"{name}.log"
    command = ["iverilog", "-g2012", "-o", str(program), "-s", name]
    if entry["model"]:
        command.append(f'-P{name}.PARAMETERS="{parameters}"')
        command.append(f"-P{name}.NOISE_SEED=0")
    command += [str(ROOT / source) for source in entry["sources"]]
    done = run(command, compile_log, FOLDER)
    if done.returncode != 0 or not program.exists():
        fail(f"iverilog failed on {name} (exit {done.returncode}); see {compile_log}")

    done = run(["vvp", "-n", str(program)], log, FOLDER)
    text = done.stdout + done.stderr
    problem = PROBLEM.search(text)
    if problem:
        fail(f"{name}: {problem.group(0).strip()}; see {log}")
    if done.returncode != 0:
        fail(f"vvp failed on {name} (exit {done.returncode}); see {log}")

    lines = re.findall(rf"^{entry['figure']} = (\d+)\s*$", done.stdout, re.M)
    if len(lines) != 1:
        fail(f"{name} printed {len(lines)} lines '{entry['figure']} = N', not one; see {log}")
    count = int(lines[0])
    if count:
        for line in SHOWN.findall(done.stdout)[:20]:
            print(f"{name}: {line}", file=sys.stderr)
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parameters", default=PARAMETERS,
                        help="model parameter file, relative to the project's root (default: %(default)s)")
    options = parser.parse_args()
    parameters = (ROOT / options.parameters).resolve()
    if not parameters.is_file():
        fail(f"no model parameter file {parameters}")
    if '"' in str(parameters):
        fail(f"the parameter file's path holds a quote: {parameters}")
    FOLDER.mkdir(parents=True, exist_ok=True)

    began = time.monotonic()
    figures = [(entry["figure"], bench(entry, parameters)) for entry in BENCHES]
    for figure, count in figures:
        print(f"{figure} = {count}")
    print(f"logic benches ran in {time.monotonic() - began:.1f} s, logs in {FOLDER}", file=sys.stderr)


if __name__ == "__main__":
    main()
