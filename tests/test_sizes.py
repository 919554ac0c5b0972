import re
from pathlib import Path

import pytest

from tools.sizes import PRESET_NODES, SizeError, lower_presets, parse_log, sized_cells, subckt

ROOT = Path(__file__).resolve().parents[1]
RECT = (ROOT / "cells/allur_rect.sp").read_text()
AUX = (ROOT / "cells/allur_aux.sp").read_text()


def size_of(text, name):
    line = next(line for line in text.splitlines() if line.split()[:1] == [name])
    return float(re.search(r"\bw=([0-9.]+)u", line).group(1)), float(re.search(r"\bl=([0-9.]+)u", line).group(1))


def test_nothing_set_leaves_cells():
    rect, aux = sized_cells(RECT, AUX)
    assert rect == RECT
    assert aux == AUX


def test_sizes_set():
    rect, aux = sized_cells(RECT, AUX, 14, 0.9, 3)
    assert size_of(rect, "XD1") == (14, 0.45)
    assert size_of(rect, "XD8") == (14, 0.45)
    assert size_of(rect, "XMR3") == (7, 0.45)
    # capacitance goes with area
    pump = size_of(rect, "XCP5")
    assert pump[0] * pump[1] == pytest.approx(400 * 1.5, rel=0.002)
    store = size_of(rect, "XCS6")
    assert store[0] * store[1] == pytest.approx(28.3**2 * 1.5, rel=0.002)
    assert size_of(aux, "XCP6")[0] ** 2 == pytest.approx(5.5**2 * 3, rel=0.002)
    assert size_of(aux, "XCP2") == (4.5, 4.5)
    low = sized_cells(RECT, AUX, 10, 0.6, 1, 2)[1]
    assert size_of(low, "XCP1")[0] ** 2 == pytest.approx(4.5**2 * 2, rel=0.002)
    assert size_of(low, "XCP3") == (5.5, 5.5)
    gates = sized_cells(RECT, AUX, 20, 0.6, 1, 1, 2)[0]
    assert size_of(gates, "XCC8")[0] ** 2 == pytest.approx(200, rel=0.002)
    assert size_of(gates, "XCG1")[0] ** 2 == pytest.approx(200, rel=0.002)
    assert size_of(rect, "XCG1") == size_of(RECT, "XCG1")


def test_missing_instance_fails():
    with pytest.raises(SizeError, match="XD4"):
        sized_cells(RECT.replace("XD4 ", "XQ4 "), AUX, 14, 0.6, 1)


@pytest.mark.parametrize("width", [0, -10, float("nan")])
def test_bad_width_fails(width):
    with pytest.raises(SizeError):
        sized_cells(RECT, AUX, width, 0.6, 1)


def test_lower_presets_keep_bias_heights():
    presets = {"vout": 1.2, "xrect.n2": 0.2, "xrect.n4": 0.6, "xrect.n6": 0.9,
               "b1": 0.5, "b2": 0.75, "b3": 1.15, "b4": 1.45, "b5": 1.75, "xaux.top": 2.3}
    low = lower_presets(presets, 0.5)
    assert low["vout"] == pytest.approx(0.6)
    assert low["b5"] - low["vout"] == pytest.approx(0.55)
    assert low["b3"] - low["xrect.n4"] == pytest.approx(0.55)
    assert low["b1"] == pytest.approx(0.5)
    assert low["xaux.top"] == pytest.approx(1.7)


def log_text():
    lines = ["settle_us = 3.5", "preset_err_mv = 1.2", "vout_v = 1.234",
             "eff_pct = 12.5", "vout_drift_mv = -2.1"]
    lines += [f"final {node} 0.5" for node in PRESET_NODES]
    return "\n".join(lines)


def test_parse_log():
    figures, finals = parse_log(log_text())
    assert figures["vout_v"] == 1.234
    assert figures["vout_drift_mv"] == -2.1
    assert finals["xaux.top"] == 0.5


def test_parse_log_missing_figure_fails():
    with pytest.raises(SizeError, match="vout_v"):
        parse_log(log_text().replace("vout_v = 1.234", ""))


def test_parse_log_repeated_figure_fails():
    with pytest.raises(SizeError, match="twice"):
        parse_log(log_text() + "\nvout_v = 1.3")


def test_subckt_taken_whole():
    text = "* top\n.subckt allur_aux rf\nX1 a b c\n.ends allur_aux\n" + RECT + ".subckt other a\n.ends\n"
    rect = subckt(text, "allur_rect")
    assert rect.startswith(".subckt allur_rect")
    assert rect.rstrip().endswith(".ends allur_rect")
    assert "XD8" in rect and "allur_aux" not in rect
    with pytest.raises(SizeError):
        subckt(text, "allur_limit")
