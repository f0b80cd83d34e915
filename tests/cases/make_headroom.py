#!/usr/bin/env python3
"""Writes synthetic stack waveforms for tests/test_headroom.py into tests/cases/headroom/.

The lo drive crosses zero every 25 ns. The tail node dips to 0.12 V at the crossing at 25 ns, the
differential input peaks at 35.7 ns, and ifx_p dips to 0.70 V at 60 ns while lo_q_p is high, where
the on switches (xm1 and xm3) keep min(0.70 - 0.45, 0.75 - 0.50) = 0.25 V. Swapped lo phases
(headroom_27) turn xm2 and xm4 on there, which keep min(0.75 - 0.45, 0.70 - 0.50) = 0.20 V.
"""

from pathlib import Path

import numpy

FOLDER = Path(__file__).resolve().parent / "headroom"
NODES = ("vdd", "rf_p", "rf_n", "lo_q_p", "lo_q_n", "a", "b", "out_p", "out_n", "ifx_p", "ifx_n", "if_p", "if_n")


def waveforms(swap=False):
    time = numpy.arange(0, 100e-9 + 0.25e-9, 0.5e-9)
    drive = 0.4 * numpy.sin(2 * numpy.pi * 20e6 * time)
    rf = 0.08 * numpy.sin(2 * numpy.pi * 7e6 * time)
    ifx_p = 0.75 - 0.05 * numpy.exp(-(((time - 60e-9) / 2e-9) ** 2))
    nodes = {
        "vdd": numpy.full_like(time, 1.2),
        "rf_p": 0.5 + rf / 2,
        "rf_n": 0.5 - rf / 2,
        "lo_q_p": 1.0 + (-drive if swap else drive) / 2,
        "lo_q_n": 1.0 - (-drive if swap else drive) / 2,
        "a": 0.2 - 0.08 * numpy.exp(-(((time - 25e-9) / 1e-9) ** 2)),
        "b": numpy.full_like(time, 0.2),
        "out_p": numpy.full_like(time, 0.45),
        "out_n": numpy.full_like(time, 0.50),
        "ifx_p": ifx_p,
        "ifx_n": numpy.full_like(time, 0.75),
        "if_p": ifx_p - 0.35,
        "if_n": numpy.full_like(time, 0.40),
    }
    return time, nodes


def write(name, time, nodes):
    rows = []
    for index, moment in enumerate(time):
        rows.append(" ".join(f"{moment:.6e} {nodes[node][index]:.6e}" for node in NODES))
    (FOLDER / name).write_text("\n".join(rows) + "\n")


def main():
    FOLDER.mkdir(exist_ok=True)
    time, nodes = waveforms()
    write("headroom_4", time, nodes)
    write("headroom_16", time, nodes)
    time, nodes = waveforms(swap=True)
    write("headroom_27", time, nodes)


if __name__ == "__main__":
    main()
