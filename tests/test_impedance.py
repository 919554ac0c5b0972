"""Tests for tools/impedance.py, each against a known answer.

Known loads are written as ngspice wrdata files in tests/cases/generated/
(v(rf) a sine with a second harmonic and a DC level, as at a rectifier
input, i = v/R + C dv/dt, non-uniform time steps) and measured through the
command line; a few tests also call parallel_rc() directly. The small bad
files in tests/cases/ are committed; each holds one defect.
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "impedance.py"
CASES = ROOT / "tests" / "cases"
GENERATED = CASES / "generated"
FREQ = 900e6

sys.path.insert(0, str(TOOL.parent))
import impedance  # noqa: E402
from tests.helpers import assert_fails


def waveform(rp, cp, periods, freq=FREQ, points_per_period=150, seed=1):
    """t, v, i of a parallel rp, cp driven by a rectifier-like voltage, with
    steps drawn between 0.3 and 1.7 times the mean step."""
    rng = np.random.default_rng(seed)
    mean_step = 1 / freq / points_per_period
    end = periods / freq
    steps = mean_step * rng.uniform(0.3, 1.7, int(1.5 * periods * points_per_period))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.append(t[t < end], end)
    w = 2 * math.pi * freq
    v = 0.2 + 0.5 * np.sin(w * t + 0.7) + 0.15 * np.sin(2 * w * t + 1.1)
    dv = 0.5 * w * np.cos(w * t + 0.7) + 0.15 * 2 * w * np.cos(2 * w * t + 1.1)
    return t, v, v / rp + cp * dv


def write_wrdata(name, t, v, i, names=False):
    """Write t, v, i as ngspice wrdata does: time repeated before each vector."""
    GENERATED.mkdir(parents=True, exist_ok=True)
    path = GENERATED / name
    lines = [" time v(rf) time i(rf)"] if names else []
    lines += [f" {a:.15e}  {b: .15e}  {a:.15e}  {c: .15e}" for a, b, c in zip(t, v, i)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, freq=FREQ):
    return subprocess.run([sys.executable, str(TOOL), str(path), "--freq", str(freq)],
                          capture_output=True, text=True)


def figures(result):
    """rp in ohm and cp in F from the tool's two printed lines."""
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["rp_ohm", "cp_pf"]
    return float(lines[0].split(" = ")[1]), float(lines[1].split(" = ")[1]) * 1e-12


@pytest.mark.parametrize("rp, cp", [(5e3, 0.4e-12), (2e3, 1.2e-12)])
def test_known_parallel_rc(rp, cp):
    path = write_wrdata(f"rc_{rp:g}_{cp:g}.txt", *waveform(rp, cp, periods=12))
    got_rp, got_cp = figures(run(path))
    assert got_rp == pytest.approx(rp, rel=0.01)
    assert got_cp == pytest.approx(cp, rel=0.01)


def test_line_of_vector_names_accepted():
    path = write_wrdata("names.txt", *waveform(5e3, 0.4e-12, periods=12), names=True)
    got_rp, got_cp = figures(run(path))
    assert got_rp == pytest.approx(5e3, rel=0.01)
    assert got_cp == pytest.approx(0.4e-12, rel=0.01)


def test_window_not_whole_periods():
    # 10.37 periods: only the last 10 count, and the result is not biased
    path = write_wrdata("partial.txt", *waveform(2e3, 1.2e-12, periods=10.37))
    got_rp, got_cp = figures(run(path))
    assert got_rp == pytest.approx(2e3, rel=0.01)
    assert got_cp == pytest.approx(1.2e-12, rel=0.01)


def test_leading_transient_outside_window_ignored():
    # a first part that belongs to another load must not leak into the answer
    t, v, i = waveform(5e3, 0.4e-12, periods=10.37)
    i[t < 0.37 / FREQ] *= 3
    rp, cp = impedance.parallel_rc(t, v, i, FREQ)
    assert rp == pytest.approx(5e3, rel=0.01)
    assert cp == pytest.approx(0.4e-12, rel=0.01)


def test_swapped_current_sign_rejected():
    t, v, i = waveform(5e3, 0.4e-12, periods=12)
    assert_fails(run(write_wrdata("swapped.txt", t, v, -i)), "not positive")


def test_current_doubled_seen():
    t, v, i = waveform(5e3, 0.4e-12, periods=12)
    got_rp, got_cp = figures(run(write_wrdata("doubled.txt", t, v, 2 * i)))
    assert got_rp == pytest.approx(2.5e3, rel=0.01)
    assert got_cp == pytest.approx(0.8e-12, rel=0.01)


def test_function_matches_command_line():
    t, v, i = waveform(2e3, 1.2e-12, periods=12)
    rp, cp = impedance.parallel_rc(t, v, i, FREQ)
    got_rp, got_cp = figures(run(write_wrdata("function.txt", t, v, i)))
    assert got_rp == pytest.approx(rp, rel=1e-5)
    assert got_cp == pytest.approx(cp, rel=1e-5)


@pytest.mark.parametrize("freq", [0, -FREQ])
def test_bad_frequency(freq):
    path = write_wrdata("freq.txt", *waveform(5e3, 0.4e-12, periods=12))
    assert_fails(run(path, freq), "frequency")


def test_missing_file():
    assert_fails(run(CASES / "no_such_file.txt"), "no such file")


@pytest.mark.parametrize("name, reason", [
    ("empty.txt", "no data"),
    ("header_only.txt", "no data"),
    ("garbled.txt", "fields, expected 4"),
    ("nonnumeric.txt", "not a number"),
    ("nan.txt", "nan or infinite"),
    ("inf.txt", "nan or infinite"),
    ("columns_two.txt", "2 fields, expected 4"),
    ("columns_ragged.txt", "line 2: 3 fields, expected 4"),
    ("short.txt", "1.5 periods"),
    ("timecols.txt", "time columns disagree"),
    ("time_backwards.txt", "does not increase"),
])
def test_bad_input(name, reason):
    assert_fails(run(CASES / name), reason)


def test_binary_file():
    path = GENERATED / "binary.txt"
    GENERATED.mkdir(parents=True, exist_ok=True)
    path.write_bytes(bytes(range(128, 256)))
    assert_fails(run(path), "not a text file")
