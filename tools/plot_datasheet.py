#!/usr/bin/env python3
"""Datasheet plots from the records under runs/."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


class RecordError(Exception):
    pass


def sections(path):
    """Text of each run folder's part of a record, by corner."""
    text = path.read_text()
    parts = re.split(r"^(\S+/(tt|ss_cold|ff_hot)(?:/[\w.]+)?:)$", text, flags=re.M)
    found = {}
    for index in range(1, len(parts) - 2, 3):
        found[parts[index + 1]] = parts[index + 2]
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise RecordError(f"{path.name} has no part for {', '.join(missing)}")
    return found


def rows(text, start, width):
    """Numeric rows of the table that follows the line starting with start."""
    if start not in text:
        raise RecordError(f"no table '{start}'")
    table = []
    for line in text[text.index(start):].splitlines()[2:]:
        words = line.split()
        if len(words) < width:
            break
        try:
            table.append([float(word) for word in words[:width]])
        except ValueError:
            break
    if not table:
        raise RecordError(f"the table '{start}' is empty")
    return table


def trimmed_code(text):
    found = re.findall(r"^code = (\d+)$", text, re.M)
    if len(found) != 1:
        raise RecordError("no single trimmed code")
    return int(found[0])


def im3_against_code(model, chain):
    figure, axes = plot.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = rows(model[corner], "model two-tone sweep", 5)
        axes.plot([row[0] for row in table], [row[1] for row in table], color=COLOURS[corner], label=f"{corner}, model")
        code = trimmed_code(model[corner])
        axes.plot([code], [table[code][1]], "o", color=COLOURS[corner])
        points = rows(chain[corner], "whole chain at", 3)
        axes.plot([row[0] for row in points], [row[1] for row in points], "x", color=COLOURS[corner],
                  label=f"{corner}, whole chain (schematic)")
    axes.axhline(-45, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("IM3, two 40 mV tones (dBc)")
    axes.set_xlim(0, 31)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(DOC / "im3_code.png", dpi=110)


def gain_against_frequency(model):
    figure, axes = plot.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        table = rows(model[corner], "model conversion gain against the if frequency", 2)
        axes.semilogx([row[0] for row in table], [row[1] for row in table], "o-", color=COLOURS[corner],
                      label=f"{corner}, code {trimmed_code(model[corner])}")
    axes.axhline(8, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("conversion gain, 10 mV tone (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "gain_if.png", dpi=110)


def noise_shares(noise):
    text = noise["tt"]
    # the two halves of a differential pair give equal shares and take one bar
    bars = []
    for side, device, value in re.findall(r"^(ahead|after)_(\w+) = (\S+)$", text, re.M):
        if device in ("nv", "folded_nv"):
            continue
        if bars and bars[-1][0] == side and bars[-1][2] == value:
            bars[-1][1].append(device)
        else:
            bars.append((side, [device], value))
    if not bars:
        raise RecordError("runs/noise_shares.txt lists no device shares at tt")
    bars = sorted(bars, key=lambda bar: -float(bar[2]) ** 2 * len(bar[1]))[:14]
    figure, axes = plot.subplots(figsize=(6, 3.8))
    axes.barh(range(len(bars)), [float(value) * len(devices) ** 0.5 for _, devices, value in bars],
              color=["tab:blue" if side == "ahead" else "tab:orange" for side, _, _ in bars])
    axes.set_yticks(range(len(bars)))
    axes.set_yticklabels([f"{side}: {', '.join(devices)}" for side, devices, _ in bars], fontsize=6)
    axes.invert_yaxis()
    axes.set_xlabel("input-referred share at tt, before folding (nV/rtHz)")
    axes.grid(True, axis="x", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "noise_shares.png", dpi=110)


def main():
    try:
        model = sections(RUNS / "model_records.txt")
        chain = sections(RUNS / "code_sweep.txt")
        noise = sections(RUNS / "noise_shares.txt")
        im3_against_code(model, chain)
        gain_against_frequency(model)
        noise_shares(noise)
    except (OSError, RecordError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
