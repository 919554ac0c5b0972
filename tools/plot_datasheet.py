#!/usr/bin/env python3
"""Plots of doc/datasheet.md, from the records under runs/datasheet/ and the CI record."""
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from tools.datasheet import (SHEET_FIGURES, SheetError, clamp_levels, compare_points, highest_falling,
                             mc_thresholds, part_values, read_values, sweep_points)
from tools.devstress import InputError, read_raw

CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:red"}
LOAD_STYLES = {"10ua": "-", "20ua": "--"}
SIZE = (6.4, 3.6)


def run_label(folder):
    """The command and commit that made a record, from the first line of its run.txt, or of
    each of its pieces' run.txt, one line each."""
    folder = Path(folder)
    paths = [folder / "run.txt"] if (folder / "run.txt").exists() else sorted(folder.glob("*/run.txt"))
    if not paths:
        raise SheetError(f"{folder}: no run.txt")
    lines = []
    for path in paths:
        try:
            line = path.read_text().splitlines()[0].strip()
        except (OSError, IndexError):
            line = ""
        if not line:
            raise SheetError(f"{path}: no run line")
        lines.append(line)
    return "\n".join(lines)


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(fig, label, png):
    lines = label.count("\n") + 1
    fig.text(0.01, 0.01, label, fontsize=6, color="dimgrey")
    fig.tight_layout(rect=(0, 0.02 + 0.02 * lines, 1, 1))
    fig.savefig(png, dpi=100)


def plot_series(ax, points, key, colour, style, label):
    """A curve through the points, settled ones filled and the others hollow. A point whose load
    switch opened is drawn as a cross off the curve, at vout in place of vload."""
    closed = [p for p in points if not p.switch_open]
    power = np.array([p.power for p in closed])
    value = np.array([p.figures[key] for p in closed])
    settled = np.array([p.settled for p in closed], dtype=bool)
    ax.plot(power, value, style, color=colour, label=label, linewidth=1.2)
    ax.plot(power[settled], value[settled], "o", color=colour, markersize=3.5)
    if (~settled).any():
        ax.plot(power[~settled], value[~settled], "o", markerfacecolor="white", color=colour,
                markersize=4.5)
    shown = "vout" if key == "vload" else key
    for p in points:
        if p.switch_open:
            ax.plot(p.power, p.figures[shown], "x", color=colour, markersize=6)


def read_model(path):
    """Model curve: a CSV with pin_dbm, iload_ua, vload_v and eff_pct columns."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as err:
        raise SheetError(f"{path}: {err.strerror}")
    need = {"pin_dbm", "iload_ua", "vload_v", "eff_pct"}
    if not rows or not need <= set(rows[0]):
        raise SheetError(f"{path}: needs the columns {', '.join(sorted(need))}")
    try:
        return [{key: float(row[key]) for key in need} for row in rows]
    except (TypeError, ValueError):
        raise SheetError(f"{path}: a value is not a number")


def sheet_points(runs, falling):
    return sweep_points(part_values(runs / "sheet"), "sheet", SHEET_FIGURES, tuple(LOAD_STYLES), falling)


def curves(runs, png, points, model=None):
    folder = runs / "sheet"
    plt = pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    for corner in CORNER_COLOURS:
        for load, style in LOAD_STYLES.items():
            mine = [p for p in points if p.corner == corner and p.group == load]
            if not mine:
                continue
            label = f"{corner}, {load[:2]} uA"
            plot_series(top, mine, "vload", CORNER_COLOURS[corner], style, label)
            plot_series(bottom, mine, "eff", CORNER_COLOURS[corner], style, label)
    if model:
        for load, style in LOAD_STYLES.items():
            rows = sorted((r for r in model if r["iload_ua"] == float(load[:2])), key=lambda r: r["pin_dbm"])
            if rows:
                power = [r["pin_dbm"] for r in rows]
                top.plot(power, [r["vload_v"] for r in rows], style, color="black", linewidth=0.8,
                         label=f"model, tt, {load[:2]} uA")
                bottom.plot(power, [r["eff_pct"] for r in rows], style, color="black", linewidth=0.8)
    top.axhline(1.0, color="grey", linewidth=0.6)
    top.set_ylabel("vload (V)")
    bottom.set_ylabel("efficiency (%)")
    bottom.set_xlabel("available power (dBm)")
    top.set_title("Output and efficiency (hollow: not settled, cross: switch open, vout)", fontsize=10)
    bottom.set_xlim(-12.5, 10.5)
    top.legend(fontsize=7, loc="lower right")
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    finish(fig, run_label(folder), png)


def impedance(runs, png, points):
    folder = runs / "sheet"
    plt = pyplot()
    fig, left = plt.subplots(figsize=SIZE)
    right = left.twinx()
    for corner in CORNER_COLOURS:
        mine = [p for p in points if p.corner == corner and p.group == "10ua"]
        if not mine:
            continue
        plot_series(left, mine, "rp", CORNER_COLOURS[corner], "-", f"Rp, {corner}")
        plot_series(right, mine, "cp", CORNER_COLOURS[corner], ":", f"Cp, {corner}")
    left.set_xlabel("available power (dBm)")
    left.set_ylabel("Rp (ohm), solid")
    right.set_ylabel("Cp (pF), dotted")
    left.set_title("rf pin as a parallel R and C, 10 uA (cross: switch open)")
    left.set_xlim(-12.5, 10.5)
    left.set_yscale("log")
    left.set_yticks([100, 200, 500, 1000, 2000, 5000, 10000], ["100", "200", "500", "1k", "2k", "5k", "10k"])
    left.minorticks_off()
    left.grid(alpha=0.3)
    finish(fig, run_label(folder), png)


def pg_histogram(ci, png, limits=(0.80, 1.05)):
    samples = mc_thresholds(read_values(ci / "values.csv"))
    rise = [pair[0] for pair in samples.values()]
    fall = [pair[1] for pair in samples.values()]
    plt = pyplot()
    fig, ax = plt.subplots(figsize=SIZE)
    bins = np.arange(min(fall) - 0.0025, max(rise) + 0.0075, 0.005)
    ax.hist(fall, bins=bins, color="tab:orange", label=f"falling, {len(fall)} samples")
    ax.hist(rise, bins=bins, color="tab:blue", label=f"rising, {len(rise)} samples")
    for limit in limits:
        ax.axvline(limit, color="grey", linewidth=0.8, linestyle="--")
    ax.set_xlabel("vout at the pg edge (V)")
    ax.set_ylabel("samples")
    ax.yaxis.get_major_locator().set_params(integer=True)
    ax.set_title("Power-good thresholds, mismatch at -40 and 85 C, typical process")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    finish(fig, f"CI run of signoff/allur.toml, recorded in {ci}", png)


def compare(runs, png):
    folder = runs / "compare"
    points = compare_points(part_values(folder))
    plt = pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True)
    for chain, colour, label in (("comp", "tab:blue", "threshold-compensated"),
                                 ("plain", "tab:grey", "plain diode-connected")):
        mine = [p for p in points if p.group == chain]
        if mine:
            plot_series(top, mine, "vout", colour, "-", label)
            plot_series(bottom, mine, "eff", colour, "-", label)
    top.axhline(1.0, color="grey", linewidth=0.6)
    top.set_ylabel("vout (V)")
    bottom.set_ylabel("efficiency (%)")
    bottom.set_xlabel("available power (dBm)")
    top.set_title("Rectifier alone into 10 uA, each chain behind its own match, typical")
    top.legend(fontsize=7, loc="upper left")
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    finish(fig, run_label(folder), png)


def clamp(runs, png):
    folder = runs / "clamp"
    levels = clamp_levels(part_values(folder))
    plt = pyplot()
    fig, ax = plt.subplots(figsize=SIZE)
    for range18, label, marker in ((0.0, "1.2 V range", "o"), (1.0, "1.8 V range", "s")):
        for corner, powers in levels.items():
            mine = sorted((power, level[range18]) for power, level in powers.items() if range18 in level)
            if mine:
                power, level = zip(*mine)
                ax.plot(power, level, "-" + marker, color=CORNER_COLOURS.get(corner, "black"), markersize=4,
                        label=f"{label}, {corner}")
    ax.set_xlabel("available power (dBm)")
    ax.set_ylabel("vout, no load (V)")
    ax.set_title("Clamp level against available power")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    finish(fig, run_label(folder), png)


SURGE_CASES = {"from_dbm_-99": "empty store", "from_dbm_-8": "from -8 dBm",
               "tedge_1e-08": "10 ns edge", "tedge_1e-06": "1 us ramp"}


def surge_label(name):
    words = [label for key, label in SURGE_CASES.items() if key in name]
    if len(words) != 2:
        raise SheetError(f"surge run '{name}' is not one of the datasheet's cases")
    return ", ".join(words)


def surge(folder, png, label):
    """vout from the surge edge on, each case from its run's raw file."""
    runs = sorted(path for path in Path(folder).glob("*/surge.raw"))
    if not runs:
        raise SheetError(f"{folder}: no surge.raw")
    plt = pyplot()
    fig, ax = plt.subplots(figsize=SIZE)
    for raw in runs:
        try:
            columns, data = read_raw(raw)
        except InputError as err:
            raise SheetError(str(err))
        if "vout" not in columns:
            raise SheetError(f"{raw}: no vout")
        time = np.asarray(data[:, 0])
        ax.plot((time - time[0]) * 1e6, np.asarray(data[:, columns["vout"]]), linewidth=1.0,
                label=surge_label(raw.parent.name))
    ax.set_xlabel("time from the start of the surge (us)")
    ax.set_ylabel("vout (V)")
    ax.set_title("Surge to +10 dBm, 1.2 V range, no load, typical")
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    finish(fig, label, png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=Path("runs/datasheet"))
    parser.add_argument("--ci", type=Path, required=True, help="folder of a CI run's values.csv")
    parser.add_argument("--img", type=Path, default=Path("doc/img"))
    parser.add_argument("--model", type=Path, help="model curve at tt: CSV of pin_dbm, iload_ua, vload_v, eff_pct")
    parser.add_argument("--surge", type=Path, help="folder of the surge runs, each with its surge.raw")
    args = parser.parse_args(argv)
    try:
        model = read_model(args.model) if args.model else None
        points = sheet_points(args.runs, highest_falling(read_values(args.ci / "values.csv")))
        curves(args.runs, args.img / "sheet_output.png", points, model)
        impedance(args.runs, args.img / "sheet_impedance.png", points)
        pg_histogram(args.ci, args.img / "sheet_pg_mc.png")
        if (args.runs / "compare").is_dir():
            compare(args.runs, args.img / "sheet_compare.png")
        if (args.runs / "clamp").is_dir():
            clamp(args.runs, args.img / "sheet_clamp.png")
        if args.surge and args.surge.is_dir():
            surge(args.surge, args.img / "sheet_surge.png", run_label(args.runs / "surge"))
    except SheetError as err:
        print(f"plot_datasheet: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
