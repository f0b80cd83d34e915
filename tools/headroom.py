#!/usr/bin/env python3
"""Headroom table of the mixer stack at the lo crossings, the input's peaks and the IF minimum."""

import argparse
import sys
from pathlib import Path

import numpy

NODES = ("vdd", "rf_p", "rf_n", "lo_q_p", "lo_q_n", "a", "b", "out_p", "out_n", "ifx_p", "ifx_n", "if_p", "if_n")
CODES = (4, 16, 27)


class MeasurementError(Exception):
    pass


def read_nodes(path):
    """Columns of an ngspice wrdata file of the NODES, each written as a time and value pair."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            words = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: not a row of numbers") from None
        if len(words) != 2 * len(NODES):
            raise MeasurementError(f"{path}, line {number}: expected {2 * len(NODES)} columns, found {len(words)}")
        rows.append(words)
    if len(rows) < 10:
        raise MeasurementError(f"{path} holds no waveform")
    table = numpy.array(rows)
    if not numpy.isfinite(table).all():
        raise MeasurementError(f"{path} holds a value that is not a finite number")
    columns = {name: table[:, 2 * index + 1] for index, name in enumerate(NODES)}
    columns["time"] = table[:, 0]
    return columns


def margins(nodes, index):
    """Drain-source voltages of the stack at one sample."""
    at = {name: values[index] for name, values in nodes.items()}
    # switches xm1 and xm3 conduct while lo_q_p is high, xm2 and xm4 while lo_q_n is high
    drive = at["lo_q_p"] - at["lo_q_n"]
    first = min(at["ifx_p"] - at["out_p"], at["ifx_n"] - at["out_n"])
    second = min(at["ifx_n"] - at["out_p"], at["ifx_p"] - at["out_n"])
    switch = first if drive > 0.05 else second if drive < -0.05 else min(first, second)
    return {
        "tail": min(at["a"], at["b"]),
        "pair": min(at["out_p"] - at["a"], at["out_n"] - at["b"]),
        "out": min(at["out_p"], at["out_n"]),
        "switch": switch,
        "ifx": min(at["ifx_p"], at["ifx_n"]),
        "sink": min(at["if_p"], at["if_n"]),
    }


def events(nodes):
    """Sample indices of the lo crossings, the input's two peaks and the IF minimum."""
    drive = nodes["lo_q_p"] - nodes["lo_q_n"]
    crossings = numpy.nonzero(numpy.diff(numpy.sign(drive)) != 0)[0]
    if len(crossings) < 2:
        raise MeasurementError("the lo does not cross in the window")
    crossings = [index if abs(drive[index]) <= abs(drive[index + 1]) else index + 1 for index in crossings]
    rf = nodes["rf_p"] - nodes["rf_n"]
    ifx = numpy.minimum(nodes["ifx_p"], nodes["ifx_n"])
    return {
        "lo crossing": crossings,
        "input peak +": [int(numpy.argmax(rf))],
        "input peak -": [int(numpy.argmin(rf))],
        "IF minimum": [int(numpy.argmin(ifx))],
    }


def table(nodes):
    """For each event, the worst of each margin over its samples; then the worst anywhere."""
    rows = {}
    for event, indices in events(nodes).items():
        worst = None
        for index in indices:
            values = margins(nodes, index)
            worst = values if worst is None else {name: min(worst[name], values[name]) for name in values}
        rows[event] = worst
    anywhere = None
    for index in range(len(nodes["time"])):
        values = margins(nodes, index)
        anywhere = values if anywhere is None else {name: min(anywhere[name], values[name]) for name in values}
    rows["anywhere"] = anywhere
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder with headroom_4, headroom_16 and headroom_27")
    options = parser.parse_args(arguments)
    lowest = {}
    try:
        for code in CODES:
            rows = table(read_nodes(Path(options.folder) / f"headroom_{code}"))
            print(f"code {code}: worst V over the written window (tail v_ds, pair v_ds, out node, on switch v_ds, ifx, sink v_ds)")
            print(f"  {'event':14s} {'tail':>7s} {'pair':>7s} {'out':>7s} {'switch':>7s} {'ifx':>7s} {'sink':>7s}")
            for event, values in rows.items():
                print(f"  {event:14s} " + " ".join(f"{values[name]:7.3f}" for name in ("tail", "pair", "out", "switch", "ifx", "sink")))
            for name, value in rows["anywhere"].items():
                lowest[name] = min(lowest.get(name, value), value)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("tail", "pair", "switch", "sink"):
        print(f"{name}_vds_min_v = {lowest[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
