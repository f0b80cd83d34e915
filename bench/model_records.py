#!/usr/bin/env python3
"""Model records at each corner from the run folders of the trim bench."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("model/akemix.sv", "bench/sv/two_tone_tester.sv", "bench/model_records.sv")


def record(folder):
    log = (folder / "command.log").read_text()
    codes = re.findall(r"^code = (\d+)$", log, re.M)
    if len(codes) != 1:
        sys.exit(f"error: {folder}/command.log gives {len(codes)} trimmed codes, not one")
    parameters = folder.resolve() / "model_parameters.txt"
    if not parameters.is_file():
        sys.exit(f"error: {parameters} is missing")
    program = folder.resolve() / "records.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), f'-Pmodel_records.PARAMETERS="{parameters}"',
                               f"-Pmodel_records.CODE={codes[0]}"] + [str(ROOT / source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.exit(f"error: iverilog failed: {compiled.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        sys.exit(f"error: the model records failed in {folder}")
    table = log[log.index("model two-tone sweep"):]
    return table + "".join(line for line in done.stdout.splitlines(True) if "$finish" not in line)


def main():
    folders = [Path(argument) for argument in sys.argv[1:]]
    if not folders:
        sys.exit("error: give the trim bench's run folders")
    for folder in folders:
        print(f"{folder}:")
        print(record(folder))


if __name__ == "__main__":
    main()
