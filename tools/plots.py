"""Datasheet plots from a sign-off run.

Reads the figures (spec/values.csv) and bench logs that `signoff run` leaves in its folder and
writes the datasheet's PNG plots into doc/.
Usage: python3 tools/plots.py SIGNOFF_FOLDER LABEL [LINEARITY_FILE]
The linearity file is the one that `make linearity` writes (build/linearity/tt/linearity.txt).
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

CORNERS = ("tt", "ss_1v08_0c", "ff_1v32_70c")
COLOURS = ("tab:blue", "tab:orange", "tab:green")


def read_log(path):
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    return path.read_text(errors="replace")


def figures(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            values[(row["row"], row["where"])] = float(row["value"])
    return values


def printed(text, name, path):
    match = re.search(rf"^{name} = (-?[\d.eE+-]+)", text, re.M)
    if not match:
        raise SystemExit(f"{path}: no {name}")
    return float(match[1])


def trim_table(folder, label):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    pattern = re.compile(r"^table coarse (-?\d+) fine (-?\d+) trip (-?[\d.]+) mV", re.M)
    for corner, colour in zip(CORNERS, COLOURS):
        path = folder / "spec" / "trim" / corner / "command.log"
        levels = {(int(m[1]), int(m[2])): float(m[3]) for m in pattern.finditer(read_log(path))}
        if not levels:
            raise SystemExit(f"{path}: no trim table lines")
        for fine, style in ((-7, ":"), (7, "--")):
            points = sorted((c, t) for (c, f), t in levels.items() if f == fine)
            axes.plot(*zip(*points), style, color=colour, marker=".", label=f"{corner}, fine {fine:+d}")
    axes.set_xlabel("coarse code")
    axes.set_ylabel("trip point (mV)")
    axes.set_title(f"Trim levels at 0 V common mode, {label}")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig("doc/trim_table.png")


def residual(folder, label):
    cases = [(corner, corner) for corner in CORNERS]
    cases += [(f"sample {n}", f"tt_sample_{n}") for n in range(1, 9)]
    names, raw, trimmed = [], [], []
    for name, run in cases:
        path = folder / "spec" / "cal" / run / "run.log"
        text = read_log(path)
        names.append(name)
        raw.append(printed(text, "raw_offset_mv", path))
        trimmed.append(printed(text, "residual_offset_mv", path))
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.plot(names, raw, "o", color="tab:grey", label="before trim")
    axes.plot(names, trimmed, "s", color="tab:blue", label="after calibration")
    for limit in (-1.5, 1.5):
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_ylabel("comparator offset (mV)")
    axes.set_title(f"Offset at 0 V common mode, corners and tt mismatch, {label}", fontsize=9)
    axes.tick_params(axis="x", labelsize=7, rotation=45)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig("doc/residual_offset.png")


def dc_codes(folder, label):
    path = folder / "spec" / "dc" / "tt" / "run.log"
    codes = {int(m[1]): int(m[2]) for m in re.finditer(r"^code_(\d+) = (\d+)", read_log(path), re.M)}
    if len(codes) != 8:
        raise SystemExit(f"{path}: expected 8 codes, found {len(codes)}")
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    expected = sorted(codes)
    axes.bar([str(code) for code in expected], [codes[code] - code for code in expected])
    for limit in (-1, 1):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("expected code (bin centre input)")
    axes.set_ylabel("code error (LSB)")
    axes.set_ylim(-2.5, 2.5)
    axes.set_title(f"DC inputs after calibration, tt, {label}")
    figure.tight_layout()
    figure.savefig("doc/dc_codes.png")


def power(folder, label):
    path = folder / "spec" / "power" / "tt" / "run.log"
    text = read_log(path)
    parts = {"vdd (comparator, switches, drivers, clock cells)": printed(text, "vdd_uw", path),
             "vref (DAC reference charge)": printed(text, "vref_uw", path)}
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    left = 0.0
    for (name, value), colour in zip(parts.items(), COLOURS):
        axes.barh([0], [value], left=left, color=colour, label=f"{name}: {value:.2f} µW")
        left += value
    axes.axvline(2.0, color="tab:red", linestyle="--", linewidth=0.8, label="limit 2 µW")
    axes.set_yticks([])
    axes.set_xlabel("analog power at 100 kS/s (µW)")
    axes.set_title(f"Analog power, tt, {label}", fontsize=9)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(0, -0.6))
    figure.tight_layout()
    figure.savefig("doc/power.png")


def spectrum(folder, values, label):
    run = folder / "spec" / "model" / "tt"
    match = re.search(r"^converting a tone of (\d+) cycles in (\d+) samples", read_log(run / "command.log"), re.M)
    if not match:
        raise SystemExit(f"{run / 'command.log'}: no tone line")
    bin_, count = int(match[1]), int(match[2])
    codes = numpy.loadtxt(run / "tone_codes.txt")
    if len(codes) != count:
        raise SystemExit(f"{run / 'tone_codes.txt'}: {len(codes)} codes, expected {count}")
    power_db = 20 * numpy.log10(numpy.abs(numpy.fft.rfft(codes - codes.mean())) + 1e-12)
    power_db -= power_db[bin_]
    frequency_khz = numpy.arange(len(power_db)) * 100.0 / count
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.plot(frequency_khz[1:], power_db[1:], linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-140, 5)
    if ("sndr", "tt") not in values:
        raise SystemExit("values.csv: no sndr at tt")
    sndr = values[("sndr", "tt")]
    axes.set_title(f"Model spectrum at tt, {count} samples, SNDR {sndr:.2f} dB, {label}", fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig("doc/model_spectrum.png")


def linearity(path):
    rows = [line.split() for line in read_log(Path(path)).splitlines()
            if line and line[0].isdigit()]
    if len(rows) < 1000:
        raise SystemExit(f"{path}: {len(rows)} codes")
    codes = [int(row[0]) for row in rows]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    upper.plot(codes, [float(row[1]) for row in rows], linewidth=0.5)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, [float(row[2]) for row in rows], linewidth=0.5)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title("Model DNL and INL at tt, sine histogram (make linearity)", fontsize=9)
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig("doc/model_linearity.png")


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    folder, label = Path(sys.argv[1]), sys.argv[2]
    values = figures(folder)
    trim_table(folder, label)
    residual(folder, label)
    dc_codes(folder, label)
    power(folder, label)
    spectrum(folder, values, label)
    if len(sys.argv) == 4:
        linearity(sys.argv[3])


if __name__ == "__main__":
    main()
