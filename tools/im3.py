#!/usr/bin/env python3
"""Two-tone IM3 of a waveform written by ngspice's wrdata.

The tones and the third-order products must each fall on one DFT bin of the
window, so the window holds a whole number of periods of every one of them.
"""

import argparse
import math
import sys

import numpy


class MeasurementError(Exception):
    pass


def read_waveform(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read the waveform {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = float(words[0]), float(words[1])
        except (IndexError, ValueError):
            raise MeasurementError(f"{path}, line {number}: expected time and value, found {line.strip()[:60]!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasurementError(f"{path}, line {number}: time or value is not a finite number")
        rows.append((time, value))

    if len(rows) < 2:
        raise MeasurementError(f"{path} holds no waveform")
    time, value = numpy.array(rows).T

    # ngspice can write a breakpoint twice, and the later point is kept
    step = numpy.diff(time)
    if (step < 0).any():
        line = int(numpy.argmax(step < 0)) + 2
        raise MeasurementError(f"{path}: time runs backwards near data line {line}")
    keep = numpy.append(step > 0, True)
    return time[keep], value[keep]


def check_tones(tones, window):
    for tone in tones:
        cycles = tone * window
        if tone <= 0 or abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
            raise MeasurementError(f"the tone at {tone:g} Hz does not fit a whole number of periods into the {window:g} s window")
    if len(tones) == 2:
        low, high = tones
        if high == low:
            raise MeasurementError("the two tones are at the same frequency")
        if 2 * low - high <= 0:
            raise MeasurementError(f"the lower product 2*{low:g} - {high:g} Hz is not above zero")


def bin_phasors(time, value, start, window, frequencies):
    """Peak phasor of each frequency over [start, start + window), a cosine at phase zero being 1.

    The waveform is resampled onto a uniform grid. The phase counts from time zero, not from the
    window's start.
    """
    stop = start + window
    tolerance = 1e-9 * window
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise MeasurementError(f"the waveform spans {time[0]:g} to {time[-1]:g} s and does not cover the window {start:g} to {stop:g} s")

    inside = numpy.count_nonzero((time >= start) & (time <= stop))
    count = max(4096, 1 << int(math.ceil(math.log2(4 * max(inside, 1)))))
    if max(frequencies) * window >= count / 2:
        raise MeasurementError(f"{max(frequencies):g} Hz lies above the Nyquist frequency of the resampled window")

    grid = start + window * numpy.arange(count) / count
    samples = numpy.interp(grid, time, value)

    phasors = []
    for frequency in frequencies:
        cycles = round(frequency * window)
        turn = numpy.exp(-2j * numpy.pi * cycles * numpy.arange(count) / count)
        phasors.append(2 * numpy.dot(samples, turn) / count * numpy.exp(-2j * numpy.pi * frequency * start))
    return phasors


def bin_amplitudes(time, value, start, window, frequencies):
    """Peak amplitude of each frequency over [start, start + window)."""
    return [abs(phasor) for phasor in bin_phasors(time, value, start, window, frequencies)]


def decibels(ratio):
    return 20 * math.log10(max(ratio, 1e-300))


def measure(path, start, window, tones, reference=None):
    results = measure_tones(path, start, window, tones)
    if reference is not None:
        if not reference > 0:
            raise MeasurementError("the reference amplitude must be above zero")
        results["gain_db"] = decibels(results["tone_low_v"] / reference)
    return results


def measure_tones(path, start, window, tones):
    tones = sorted(tones)
    check_tones(tones, window)
    time, value = read_waveform(path)

    if len(tones) == 1:
        (tone,) = bin_amplitudes(time, value, start, window, tones)
        return {"tone_low_v": tone}

    low, high = tones
    tone_low, tone_high, product_low, product_high = bin_amplitudes(
        time, value, start, window, [low, high, 2 * low - high, 2 * high - low])
    if min(tone_low, tone_high) <= 0:
        raise MeasurementError("a tone has no amplitude in the window")
    im3_low = decibels(product_low / tone_low)
    im3_high = decibels(product_high / tone_high)
    return {
        "im3_dbc": max(im3_low, im3_high),
        "tone_low_v": tone_low,
        "tone_high_v": tone_high,
        "im3_low_dbc": im3_low,
        "im3_high_dbc": im3_high,
    }


class Parser(argparse.ArgumentParser):
    # messages start with "error:" so that the sign-off log scan sees them
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(2, f"error: {message}\n")


def frequency_list(text):
    try:
        tones = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"tones must be one or two frequencies in Hz, comma-separated: {text!r}") from None
    if len(tones) not in (1, 2):
        raise argparse.ArgumentTypeError(f"tones must be one or two frequencies, not {len(tones)}")
    return tones


def main(arguments=None):
    parser = Parser(description="Two-tone IM3 of an ngspice wrdata waveform.")
    parser.add_argument("file", help="wrdata output: time and value columns")
    parser.add_argument("--start", type=float, required=True, help="window start in s")
    parser.add_argument("--window", type=float, default=100e-9, help="window length in s (default 100e-9)")
    parser.add_argument("--tones", type=frequency_list, default=[20e6, 30e6], help="tone frequencies in Hz (default 20e6,30e6)")
    parser.add_argument("--reference", type=float, help="input tone amplitude in V; adds gain_db of the lower tone")
    parser.add_argument("--prefix", default="", help="put before every printed name, for a second window of one run")
    options = parser.parse_args(arguments)

    if not (options.window > 0 and math.isfinite(options.window) and math.isfinite(options.start)):
        parser.error("the window must have a finite start and a positive length")
    try:
        results = measure(options.file, options.start, options.window, options.tones, options.reference)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, number in results.items():
        print(f"{options.prefix}{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
