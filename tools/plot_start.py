#!/usr/bin/env python3
"""Plot vout, vload and pg from the start bench's wrdata file."""
import argparse
import sys

import numpy as np


def load(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as err:
        sys.exit(f"plot_start: cannot read {path}: {err}")
    if data.ndim != 2 or data.shape[1] != 6 or len(data) < 10:
        sys.exit(f"plot_start: {path} is not a wrdata file of vout, vload and pg")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wave")
    parser.add_argument("png")
    args = parser.parse_args()
    time, vout, vload, pg = load(args.wave)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    ax.plot(time * 1e6, vout, label="vout")
    ax.plot(time * 1e6, vload, label="vload")
    ax.plot(time * 1e6, pg, label="pg", linestyle="--")
    ax.axhline(1.0, color="grey", linewidth=0.6)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title("Start-up at -8 dBm, 10 uA, typical (start bench)")
    ax.grid(alpha=0.3)
    ax.legend(loc="lower right")
    fig.tight_layout()
    fig.savefig(args.png)


if __name__ == "__main__":
    main()
