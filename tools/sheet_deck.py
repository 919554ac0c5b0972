#!/usr/bin/env python3
"""The steady bench with the rf pin's last periods written out, for the datasheet sweep."""
import argparse
import sys
from pathlib import Path

TITLE = "ALLUR steady state for the datasheet, with the rf pin's last 20 periods written"

# The window is cut out of the whole run by index, so that the file holds 20 periods and not
# the 10 us run. setscale comes last because every measure above reads the full run.
WINDOW = """\
* rf pin over the last 20 periods, for tools/impedance.py
let tw0 = tend - 20/900e6
let nt = length(time)
let first = floor(nt - mean(time ge tw0)*nt + 0.5)
let last = nt - 1
let tw = time[first, last]
let vw = v(rf)[first, last]
let iw = i(vsense)[first, last]
setscale tw
settype time tw
wrdata rf_window.txt vw iw
"""


class DeckError(Exception):
    pass


def sheet_deck(steady):
    lines = steady.splitlines()
    if not lines or not lines[0].startswith("ALLUR steady"):
        raise DeckError("the steady bench's title line has changed")
    anchors = [n for n, line in enumerate(lines) if line.strip() == "rusage time"]
    if len(anchors) != 1:
        raise DeckError(f"{len(anchors)} lines of 'rusage time' in the steady bench, expected one")
    for name in ("v(rf)", "i(vsense)", "let tend"):
        if name not in steady:
            raise DeckError(f"the steady bench no longer has {name}")
    at = anchors[0]
    return "\n".join([TITLE] + lines[1:at] + WINDOW.splitlines() + lines[at:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("steady", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        deck = sheet_deck(args.steady.read_text())
    except (OSError, DeckError) as err:
        print(f"sheet_deck: {err}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(deck)
    return 0


if __name__ == "__main__":
    sys.exit(main())
