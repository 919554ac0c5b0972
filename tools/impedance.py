#!/usr/bin/env python3
"""Large-signal input impedance of the rf pin as a parallel R and C."""

import argparse
import math
import sys

import numpy as np

COLUMNS = 4          # time, v(rf), time, i(rf)
MIN_PERIODS = 2      # shortest record that is measured
PERIOD_SLACK = 1e-6  # rounding in the time column must not cost a period
TIME_RTOL = 1e-9     # the two time columns must agree to this share of the span


class InputError(Exception):
    """Bad input: the message is the one-line reason shown to the user."""


def fundamental(t, x, freq):
    """Complex fundamental X1 of x(t) over [t[0], t[-1]], so that
    x(t) ~ Re(X1 * exp(j w t)).

    x is taken as straight between samples (as the trapezoid rule does) and
    each segment is integrated against exp(-j w t) exactly, so non-uniform
    steps need no resampling. At 100 or more samples a period the error in
    rp and cp is well under 0.1%.
    """
    w = 2 * math.pi * freq
    e = np.exp(-1j * w * t)
    slope = np.diff(x) / np.diff(t)
    # integral of x(t) exp(-j w t) dt, by parts, segment by segment
    integral = (1j / w) * (x[-1] * e[-1] - x[0] * e[0]) + np.sum(slope * np.diff(e)) / w**2
    return 2 * integral / (t[-1] - t[0])


def parallel_rc(t, v, i, freq):
    """Return (rp in ohm, cp in F) of the load that takes current i at voltage v.

    t must increase. Only the last whole number of periods is used.
    """
    if not (math.isfinite(freq) and freq > 0):
        raise InputError(f"frequency must be a positive number, got {freq}")
    t, v, i = (np.asarray(a, dtype=float) for a in (t, v, i))
    span = (t[-1] - t[0]) * freq               # in periods
    periods = math.floor(span + PERIOD_SLACK)  # 11.9999999 counts as 12
    if periods < MIN_PERIODS:
        raise InputError(f"record spans {span:.3g} periods, "
                         f"at least {MIN_PERIODS} are needed")
    start = max(t[-1] - periods / freq, t[0])
    keep = t > start
    tw = np.concatenate(([start], t[keep]))
    vw = np.concatenate(([np.interp(start, t, v)], v[keep]))
    iw = np.concatenate(([np.interp(start, t, i)], i[keep]))

    v1 = fundamental(tw, vw, freq)
    i1 = fundamental(tw, iw, freq)
    if v1 == 0:
        raise InputError("v(rf) has no fundamental at this frequency")
    y = i1 / v1
    if not y.real > 0:
        raise InputError(f"conductance G = {y.real:.3g} S is not positive: not a "
                         "passive load as a parallel R (is the current sign right?)")
    return 1 / y.real, y.imag / (2 * math.pi * freq)


def load(path):
    """Read a wrdata file and return the arrays t, v, i."""
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except UnicodeDecodeError:
        raise InputError(f"{path}: not a text file")
    except OSError as err:
        raise InputError(f"{path}: {err.strerror}")

    rows = [(n, line.split()) for n, line in enumerate(lines, 1) if line.strip()]
    if rows and not any(_is_number(word) for word in rows[0][1]):
        n, names = rows.pop(0)          # the line of vector names
        if len(names) != COLUMNS:
            raise InputError(f"{path} line {n}: {len(names)} fields, expected {COLUMNS}")
    if not rows:
        raise InputError(f"{path}: no data")

    data = []
    for n, words in rows:
        if len(words) != COLUMNS:
            raise InputError(f"{path} line {n}: {len(words)} fields, expected {COLUMNS}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise InputError(f"{path} line {n}: not a number in {' '.join(words)!r}")
        if not all(math.isfinite(x) for x in values):
            raise InputError(f"{path} line {n}: NaN or infinite value")
        data.append(values)
    data = np.array(data)

    t, v, t2, i = data.T
    if len(t) < 2:
        raise InputError(f"{path}: only {len(t)} sample")
    span = t[-1] - t[0]
    bad = np.flatnonzero(np.abs(t2 - t) > TIME_RTOL * abs(span))
    if bad.size:
        raise InputError(f"{path}: the two time columns disagree, first at "
                         f"data row {bad[0] + 1}")
    bad = np.flatnonzero(np.diff(t) <= 0)
    if bad.size:
        raise InputError(f"{path}: time does not increase at data row {bad[0] + 2}")
    return t, v, i


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file", help="ngspice wrdata file: time v(rf) time i(rf)")
    parser.add_argument("--freq", type=float, required=True, help="RF frequency in Hz")
    args = parser.parse_args(argv)
    try:
        rp, cp = parallel_rc(*load(args.file), args.freq)
    except InputError as err:
        print(f"impedance: {err}", file=sys.stderr)
        return 1
    print(f"rp_ohm = {rp:.6g}")
    print(f"cp_pf = {cp * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
