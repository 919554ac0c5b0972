from pathlib import Path

import pytest

from tools.sheet_deck import DeckError, sheet_deck

ROOT = Path(__file__).resolve().parents[1]


def test_window_goes_after_every_measure():
    steady = (ROOT / "benches/steady.sp").read_text()
    deck = sheet_deck(steady).splitlines()
    assert deck[0].startswith("ALLUR steady state for the datasheet")
    assert deck.index("wrdata rf_window.txt vw iw") < deck.index("rusage time")
    last_measure = max(n for n, line in enumerate(deck) if line.startswith("meas "))
    assert last_measure < deck.index("setscale tw")
    # the bench itself is kept whole and in order
    body = steady.splitlines()[1:]
    start = deck.index("* rf pin over the last 20 periods, for tools/impedance.py")
    end = deck.index("rusage time")
    assert deck[1:start] + deck[end:] == body


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text.replace("rusage time", "rusage all"), "0 lines"),
    (lambda text: text.replace("rusage time", "rusage time\nrusage time"), "2 lines"),
    (lambda text: text.replace("ALLUR steady", "ALLUR still"), "title"),
    (lambda text: text.replace("i(vsense)", "i(vin)"), r"i\(vsense\)"),
    (lambda text: "", "title"),
])
def test_changed_bench_fails(edit, reason):
    steady = (ROOT / "benches/steady.sp").read_text()
    with pytest.raises(DeckError, match=reason):
        sheet_deck(edit(steady))
