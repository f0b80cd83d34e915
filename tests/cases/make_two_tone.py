#!/usr/bin/env python3
"""Writes the synthetic two-tone waveforms of tests/test_im3.py into tests/cases/im3/."""

import math
from pathlib import Path

import numpy

FOLDER = Path(__file__).resolve().parent / "im3"
STOP = 160e-9
STEP = 0.1e-9


def two_tone(time, tone_v=0.1, low_dbc=-40.0, high_dbc=-40.0, offset_v=0.4):
    """Tones at 20 and 30 MHz of tone_v peak, products at 10 and 40 MHz at the given levels."""
    levels = [(20e6, tone_v, 0.3), (30e6, tone_v, 1.1),
              (10e6, tone_v * 10 ** (low_dbc / 20), 2.0), (40e6, tone_v * 10 ** (high_dbc / 20), -0.7)]
    value = numpy.full_like(time, offset_v)
    for frequency, amplitude, phase in levels:
        value += amplitude * numpy.cos(2 * numpy.pi * frequency * time + phase)
    return value


def uniform_time(stop=STOP):
    return numpy.arange(0, stop + STEP / 2, STEP)


def ragged_time(stop=STOP, seed=7):
    # steps between 0.01 and 0.1 ns as ngspice takes them, with a repeated breakpoint
    random = numpy.random.default_rng(seed)
    steps = random.uniform(0.01e-9, 0.1e-9, int(stop / 0.01e-9))
    time = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    time = time[time < stop]
    time = numpy.append(time, stop)
    return numpy.insert(time, len(time) // 2, time[len(time) // 2])


def lines(time, value):
    return [f" {moment:.10e}  {level:.10e} " for moment, level in zip(time, value)]


def write(name, rows):
    (FOLDER / name).write_text("\n".join(rows) + ("\n" if rows else ""))


def main():
    FOLDER.mkdir(exist_ok=True)
    time = uniform_time()
    write("nominal.txt", lines(time, two_tone(time)))
    write("clean.txt", lines(time, two_tone(time, tone_v=0.05, low_dbc=-72, high_dbc=-75)))
    write("low_worse.txt", lines(time, two_tone(time, low_dbc=-40, high_dbc=-50)))
    write("high_worse.txt", lines(time, two_tone(time, low_dbc=-50, high_dbc=-40)))

    ragged = ragged_time()
    write("ragged.txt", lines(ragged, two_tone(ragged, low_dbc=-60, high_dbc=-55)))

    short = uniform_time(stop=150e-9)
    write("truncated.txt", lines(short, two_tone(short)))
    late = time[time > 70e-9]
    write("late.txt", lines(late, two_tone(late)))

    rows = lines(time, two_tone(time))
    rows[1000] = "  1.0e-07  0.41x3"
    write("garbled.txt", rows)
    value = two_tone(time)
    value[1000] = math.nan
    write("nan.txt", lines(time, value))
    backwards = time.copy()
    backwards[500], backwards[501] = backwards[501], backwards[500]
    write("backwards.txt", lines(backwards, two_tone(backwards)))
    write("column.txt", [" 0.0e+00  0.4", " 1.0e-10"])
    write("empty.txt", [])

    # a mixer run: a 26 mV tone at 20 MHz until 400 ns, then two 0.1 V tones with products at -45 and -50 dBc
    mixer = numpy.arange(0, 560e-9 + STEP / 2, STEP)
    single = 0.4 + 0.026 * numpy.cos(2 * numpy.pi * 20e6 * mixer + 0.5)
    pair = two_tone(mixer - 400e-9, low_dbc=-45, high_dbc=-50)
    write("mixer.txt", lines(mixer, numpy.where(mixer < 400e-9, single, pair)))


if __name__ == "__main__":
    main()
