#!/usr/bin/env python3
"""Sensitivity: the lowest available power that holds 1.0 V into 10 uA."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

POWERS_DBM = (-14.0, -12.0, -10.0, -8.0)
TARGET_V = 1.0
ILOAD = 10e-6
FIGURE = re.compile(r"^vload_v\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)


class SensError(Exception):
    pass


def crossing(powers, volts, target=TARGET_V):
    """Lowest power at which vload reaches target, interpolated linearly in dBm.

    Returns (power, exact) where exact is False when even the lowest power
    holds the target (the true figure lies below the range that was run).
    Returns None when no power reaches it.
    """
    if len(powers) != len(volts) or len(powers) < 2:
        raise SensError("need a vload figure for every power")
    pairs = sorted(zip(powers, volts))
    if len({p for p, _ in pairs}) != len(pairs):
        raise SensError("powers repeat")
    if pairs[0][1] >= target:
        return pairs[0][0], False

    # the lowest power above which every point holds the target
    for k in range(len(pairs) - 1, 0, -1):
        if pairs[k - 1][1] < target <= pairs[k][1]:
            (p0, v0), (p1, v1) = pairs[k - 1], pairs[k]
            if all(v >= target for _, v in pairs[k:]):
                return p0 + (target - v0) * (p1 - p0) / (v1 - v0), True
    return None


def read_vload(log):
    """The one vload_v figure that a steady run printed, or None."""
    found = FIGURE.findall(log)
    if len(found) != 1:
        return None
    try:
        return float(found[0])
    except ValueError:
        return None


def steady_body(root):
    lines = (root / "benches/steady.sp").read_text().splitlines()
    return "\n".join(line for line in lines[1:] if not line.lower().startswith(".include"))


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    names = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi}/{n}.osdi\n" for n in names)


def run_point(root, workdir, power):
    folder = workdir / f"p{power:+.0f}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = "\n".join([
        f"ALLUR sensitivity point at {power} dBm",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {root / 'cells/allur.sp'}",
        f".include {root / 'benches/rf_source.sp'}",
        f".param pin_dbm={power} iload={ILOAD}",
        steady_body(root),
    ])
    (folder / "point.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "point.log").write_text(result.stdout + result.stderr)
    volt = read_vload(result.stdout)
    if result.returncode != 0 or volt is None:
        raise SensError(f"steady run at {power} dBm failed, see {folder / 'point.log'}")
    return volt


def main():
    root = Path.cwd()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    try:
        with ThreadPoolExecutor(max_workers=len(POWERS_DBM)) as pool:
            volts = list(pool.map(lambda p: run_point(root, workdir, p), POWERS_DBM))
        for power, volt in zip(POWERS_DBM, volts):
            print(f"vload at {power:g} dBm: {volt:.4f} V")
        found = crossing(POWERS_DBM, volts)
    except SensError as err:
        sys.exit(f"sens: {err}")
    if found is None:
        print(f"sensitivity lies above {max(POWERS_DBM):g} dBm, no figure")
        return
    power, exact = found
    if not exact:
        print(f"even {power:g} dBm holds {TARGET_V} V; the figure is the lowest power run")
    print(f"sens_dbm = {power:.3f}")


if __name__ == "__main__":
    main()
