#!/usr/bin/env python3
"""Sensitivity: the lowest available power that holds 1.0 V into 10 uA, from settled steady runs."""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

TARGET_V = 1.0
DRIFT_MV = 5.0
ILOAD = 10e-6

# A preset that did not hold means the operating point failed and the run started empty.
PRESET_MV = 20.0

# The store starts at the target, so that points near the figure have the least to settle.
PRESET_V = 1.0

# The bias and top nodes start near their settled heights too, which ends a point near 1.0 V at
# 2.5 us instead of the 10 us cap. The search runs at tt only, where they hold within 15 mV
# 1 ns into the run; the start-up and steady rows still build the bias chain from its DC state.
BIAS_PRESET = 1

# Each point is a steady bench run, which goes on until vload has settled (10 us at most).

# The first round is the last figure's bracket at tt, one resolution step wide, so that an
# unchanged design needs no second round. Set it again whenever the figure moves; a figure
# elsewhere costs further rounds (about 1.5 dB a round), never a wrong answer.
FIRST_DBM = (-11.5, -11.25)
STEP_DB = 0.5
RESOLUTION_DB = 0.25
ROUNDS = 5
POINTS_AT_ONCE = 3

NUMBER = r"([^\s]+)"
FIGURES = ("vload_v", "vload_drift_mv", "preset_err_mv")


class SensError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    power: float
    vload: float
    drift_mv: float

    @property
    def holds(self):
        # A point whose vload still moves counts as not holding, even above the target: a rising
        # vload could still be read too early and a falling one may yet drop below. We give it no
        # longer run, so an unsettled circuit moves the figure up, never down.
        return self.vload >= TARGET_V and self.drift_mv <= DRIFT_MV


def verdict(points):
    """(figure, bracket) of a set of points.

    The figure is the lowest power above which every point holds, and the bracket the highest
    power that did not hold. Either is None when no point lies on its side.
    """
    powers = [point.power for point in points]
    if len(set(powers)) != len(powers):
        raise SensError("a power was run twice")
    failed = [point.power for point in points if not point.holds]
    bracket = max(failed) if failed else None
    held = [point.power for point in points
            if point.holds and (bracket is None or point.power > bracket)]
    figure = min(held) if held else None
    return figure, bracket


def next_powers(points):
    """Powers of the next round, or () once the bracket is within RESOLUTION_DB.

    Past either end of the points run so far the round steps out by STEP_DB. Inside the
    bracket it takes as few evenly spaced powers, at most POINTS_AT_ONCE, as bring the
    bracket within RESOLUTION_DB.
    """
    figure, bracket = verdict(points)
    powers = [point.power for point in points]
    if figure is None:
        top = max(powers)
        return tuple(round(top + STEP_DB * k, 4) for k in range(1, POINTS_AT_ONCE + 1))
    if bracket is None:
        bottom = min(powers)
        return tuple(round(bottom - STEP_DB * k, 4) for k in range(POINTS_AT_ONCE, 0, -1))
    width = figure - bracket
    if width <= RESOLUTION_DB + 1e-9:
        return ()
    count = min(POINTS_AT_ONCE, math.ceil(width / RESOLUTION_DB - 1e-9) - 1)
    return tuple(round(bracket + width * k / (count + 1), 4) for k in range(1, count + 1))


def settings(environ):
    """(first round, bias preset) for a run outside CI.

    SENS_FIRST_DBM ("-9.5,-9.25") moves the first round, for another corner, and
    SENS_BIAS_PRESET ("0" or "1") starts the bias nodes from their DC state or preset. CI sets
    neither and gets FIRST_DBM and BIAS_PRESET.
    """
    first, preset = FIRST_DBM, BIAS_PRESET
    text = environ.get("SENS_FIRST_DBM")
    if text is not None:
        try:
            first = tuple(float(part) for part in text.split(","))
        except ValueError:
            raise SensError(f"SENS_FIRST_DBM is '{text}', not powers in dBm separated by commas")
        if not all(math.isfinite(power) for power in first) or len(set(first)) != len(first):
            raise SensError(f"SENS_FIRST_DBM is '{text}': each power must be a number, once")
    text = environ.get("SENS_BIAS_PRESET")
    if text is not None:
        if text.strip() not in ("0", "1"):
            raise SensError(f"SENS_BIAS_PRESET is '{text}', not 0 or 1")
        preset = int(text)
    return first, preset


def search(run, first=None):
    """Every point of the search; run(powers) simulates one round and returns its points."""
    points = list(run(FIRST_DBM if first is None else first))
    for _ in range(ROUNDS - 1):
        powers = next_powers(points)
        if not powers:
            return points
        points += run(powers)
    if not next_powers(points):
        return points
    figure, bracket = verdict(points)
    if figure is None:
        raise SensError(f"no power up to {max(p.power for p in points):g} dBm holds after {ROUNDS} rounds")
    if bracket is None:
        raise SensError(f"every power down to {min(p.power for p in points):g} dBm holds after {ROUNDS} rounds")
    raise SensError(f"the bracket is still {figure - bracket:g} dB wide after {ROUNDS} rounds")


def read_point(power, log):
    """The point that one steady run printed; every figure must be there once, as a number."""
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*{NUMBER}", log, re.M)
        if len(found) != 1:
            raise SensError(f"{power:g} dBm: {len(found)} lines of {name}, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise SensError(f"{power:g} dBm: {name} is '{found[0]}', not a number")
        if not math.isfinite(value):
            raise SensError(f"{power:g} dBm: {name} is {found[0]}")
        values[name] = value
    if values["preset_err_mv"] > PRESET_MV:
        raise SensError(f"{power:g} dBm: presets off by {values['preset_err_mv']:.1f} mV, "
                        f"so the operating point failed")
    return Point(power, values["vload_v"], values["vload_drift_mv"])


def steady_body(root):
    """The steady bench without its title, includes and .end, which the point deck supplies."""
    lines = (root / "benches/steady.sp").read_text().splitlines()[1:]
    body = [line for line in lines if not line.lower().startswith(".include")]
    while body and not body[-1].strip():
        body.pop()
    if not body or body[-1].strip().lower() != ".end":
        raise SensError("benches/steady.sp does not end in .end")
    return "\n".join(body[:-1])


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    names = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi}/{n}.osdi\n" for n in names)


def run_point(root, workdir, power, preset=BIAS_PRESET):
    folder = workdir / f"p{power:+.2f}"
    folder.mkdir(parents=True, exist_ok=False)
    (folder / ".spiceinit").write_text(spiceinit())

    # the point's own parameters come last, where they win over the bench's
    deck = "\n".join([
        f"ALLUR sensitivity point at {power:g} dBm",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {root / 'cells/allur.sp'}",
        f".include {root / 'benches/rf_source.sp'}",
        f".param pin_dbm={power} iload={ILOAD}",
        steady_body(root),
        f".param pin_dbm={power} iload={ILOAD} vset={PRESET_V} bias_preset={preset}",
        ".end",
    ])
    (folder / "point.sp").write_text(deck + "\n")
    result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "point.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SensError(f"ngspice failed at {power:g} dBm, see {folder / 'point.log'}")
    return read_point(power, result.stdout)


def main():
    root = Path.cwd()
    workdir = Path(os.environ["SIGNOFF_DIR"])

    try:
        first, preset = settings(os.environ)
    except SensError as err:
        sys.exit(f"sens: {err}")
    if (first, preset) != (FIRST_DBM, BIAS_PRESET):
        print(f"first round {first}, bias preset {preset} (from the environment)")

    def run(powers):
        with ThreadPoolExecutor(max_workers=POINTS_AT_ONCE) as pool:
            points = list(pool.map(lambda power: run_point(root, workdir, power, preset), powers))
        for point in points:
            state = "holds" if point.holds else "does not hold"
            print(f"{point.power:+.2f} dBm: vload {point.vload:.4f} V, drift {point.drift_mv:.2f} mV, {state}")
        return points

    try:
        points = search(run, first)
        figure, bracket = verdict(points)
    except SensError as err:
        sys.exit(f"sens: {err}")
    print(f"sens_dbm = {figure:.3f}")
    print(f"sens_bracket_dbm = {bracket:.3f}")


if __name__ == "__main__":
    main()
