#!/usr/bin/env python3
"""L-match from 50 ohm to the rf pin: series coil with Q = 30, shunt capacitor at the pin."""
import argparse
import math
import sys

SOURCE_OHM = 50.0
Q_COIL = 30.0


class MatchError(Exception):
    pass


def lmatch(rp, cp, freq, source=SOURCE_OHM, q=Q_COIL):
    """Return (L in H, C in F) that present the source resistance to a source looking into
    a coil of quality q, then the shunt C in parallel with the pin's rp and cp."""
    for name, value in (("rp", rp), ("freq", freq), ("source", source), ("q", q)):
        if not (math.isfinite(value) and value > 0):
            raise MatchError(f"{name} must be a positive number, got {value}")
    if not math.isfinite(cp):
        raise MatchError(f"cp must be a number, got {cp}")
    if rp <= source:
        raise MatchError(f"rp = {rp:g} ohm is not above {source:g} ohm, so a series L cannot match it")

    # With x = w rp Ct, the pin side looks like rp/(1+x^2) in series with -j rp x/(1+x^2), and
    # the coil must cancel the reactance while its loss adds to the resistance.
    def excess(x):
        return rp / (1 + x * x) * (1 + x / q) - source

    low, high = 0.0, 1.0
    while excess(high) > 0:
        high *= 2
        if high > 1e6:
            raise MatchError("no match found")
    for _ in range(200):
        mid = (low + high) / 2
        if excess(mid) > 0:
            low = mid
        else:
            high = mid
    x = (low + high) / 2
    w = 2 * math.pi * freq
    inductance = rp * x / (1 + x * x) / w
    capacitance = x / (w * rp) - cp
    if capacitance < 0:
        raise MatchError(f"the pin's {cp * 1e12:.3g} pF is more than the match can take "
                         f"({(capacitance + cp) * 1e12:.3g} pF in all)")
    return inductance, capacitance


def pin_share(rp, cp, inductance, capacitance, freq, source=SOURCE_OHM, q=Q_COIL):
    """Share of the available power that reaches a pin of rp and cp through a given match."""
    w = 2 * math.pi * freq
    pin = 1 / (1 / rp + 1j * w * (cp + capacitance))
    total = source + w * inductance / q + 1j * w * inductance + pin
    return 4 * source * pin.real / abs(total) ** 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rp", type=float, required=True, help="parallel resistance in ohm")
    parser.add_argument("--cp", type=float, required=True, help="parallel capacitance in pF")
    parser.add_argument("--freq", type=float, default=900e6, help="frequency in Hz")
    args = parser.parse_args(argv)
    try:
        inductance, capacitance = lmatch(args.rp, args.cp * 1e-12, args.freq)
    except MatchError as err:
        print(f"lmatch: {err}", file=sys.stderr)
        return 1
    print(f"lmatch_nh = {inductance * 1e9:.4g}")
    print(f"cmatch_pf = {capacitance * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
