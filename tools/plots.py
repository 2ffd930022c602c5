"""Datasheet plots from bench logs.

Generates doc/trim_table.png from the trim bench's logs at the three corners and doc/dc_codes.png
from a dc bench log.
Usage: python3 tools/plots.py TRIM_LOG_TT TRIM_LOG_SS TRIM_LOG_FF DC_LOG LABEL
"""
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def trim_levels(path):
    levels = {}
    pattern = re.compile(r"^table coarse (-?\d+) fine (-?\d+) trip (-?[\d.]+) mV", re.M)
    with open(path, errors="replace") as log:
        for match in pattern.finditer(log.read()):
            levels[(int(match[1]), int(match[2]))] = float(match[3])
    if not levels:
        raise SystemExit(f"{path}: no trim table lines")
    return levels


def dc_codes(path):
    codes = {}
    with open(path, errors="replace") as log:
        for match in re.finditer(r"^code_(\d+) = (\d+)", log.read(), re.M):
            codes[int(match[1])] = int(match[2])
    if len(codes) != 8:
        raise SystemExit(f"{path}: expected 8 codes, found {len(codes)}")
    return codes


def main():
    if len(sys.argv) != 6:
        raise SystemExit(__doc__)
    trim_logs = dict(zip(("tt", "ss_1v08_0c", "ff_1v32_70c"), sys.argv[1:4]))
    dc_log, label = sys.argv[4:6]

    # trim levels against coarse code, fine at its two ends, each corner
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for (corner, path), colour in zip(trim_logs.items(), ("tab:blue", "tab:orange", "tab:green")):
        levels = trim_levels(path)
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

    # code error of the eight DC inputs
    codes = dc_codes(dc_log)
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    expected = sorted(codes)
    axes.bar([str(code) for code in expected], [codes[code] - code for code in expected])
    axes.axhline(1, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-1, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("expected code (bin centre input)")
    axes.set_ylabel("code error (LSB)")
    axes.set_ylim(-2.5, 2.5)
    axes.set_title(f"DC inputs after calibration, {label}")
    figure.tight_layout()
    figure.savefig("doc/dc_codes.png")


if __name__ == "__main__":
    main()
