import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, fit
from model.bench import BenchError, read_levels, worst_error
from model.fit import FitError

CASES = Path(__file__).resolve().parent / "cases" / "model"


# straight lines and Thevenin sources

def test_thevenin_of_a_known_source():
    voc, rout = 1.6, 25e3
    vouts = [1.0, 1.25]
    voc_fit, rout_fit = fit.thevenin(vouts, [(voc - v) / rout for v in vouts])
    assert voc_fit == pytest.approx(voc, rel=1e-9)
    assert rout_fit == pytest.approx(rout, rel=1e-9)


def test_thevenin_keeps_the_order_of_its_points():
    voc_a, rout_a = fit.thevenin([1.0, 1.25], [24e-6, 14e-6])
    voc_b, rout_b = fit.thevenin([1.25, 1.0], [14e-6, 24e-6])
    assert (voc_a, rout_a) == pytest.approx((voc_b, rout_b))
    assert voc_a == pytest.approx(1.6)
    assert rout_a == pytest.approx(25e3)


def test_a_current_that_rises_with_the_output_fails():
    with pytest.raises(FitError, match="does not fall"):
        fit.thevenin([1.0, 1.25], [14e-6, 24e-6])


def test_a_line_needs_two_abscissae():
    with pytest.raises(FitError):
        fit.line([1.0], [2.0])
    with pytest.raises(FitError):
        fit.line([1.0, 1.0], [2.0, 3.0])


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_in_either_direction(rising):
    xs = np.linspace(0, 1, 11)
    ys = 2 * xs if rising else 2 - 2 * xs
    assert fit.crossing(xs, ys, 0.7, rising) == pytest.approx(0.35 if rising else 0.65)


def test_a_crossing_that_never_comes_fails():
    with pytest.raises(FitError, match="does not rise through"):
        fit.crossing([0, 1, 2], [0, 0.2, 0.4], 0.5)
    with pytest.raises(FitError, match="does not fall through"):
        fit.crossing([0, 1, 2], [0, 0.2, 0.4], 0.1, rising=False)


# chain law

CHAIN = {0.66: (1.40, 18e3), 0.72: (1.55, 15e3), 0.78: (1.75, 12.5e3)}


def chain_points(chain=CHAIN):
    points = []
    for amp, (voc, rout) in chain.items():
        for vout in (1.0, 1.25):
            points.append({"set": amp, "amp": amp, "vout": vout, "iout": (voc - vout) / rout,
                           "g": 4e-4, "c": 0.4e-12})
    return points


def test_chain_law_recovers_a_known_chain():
    law = fit.chain_law(chain_points())
    assert law["voc_slope1"] == pytest.approx(2.5)
    assert law["voc_slope2"] == pytest.approx(3.3333333)
    assert [round(voc, 6) for _, voc, _ in law["table"]] == [1.40, 1.55, 1.75]
    assert fit.voc_at(law, 0.66) == pytest.approx(1.40, abs=1e-6)
    assert fit.voc_at(law, 0.78) == pytest.approx(1.75, abs=1e-6)
    # the rounded corner costs (slope2 - slope1) * 5 mV * ln 2 at the middle point
    assert fit.voc_at(law, 0.72) == pytest.approx(1.55 + 0.8333 * 0.005 * math.log(2), abs=1e-4)
    assert fit.voc_at(law, 0.60) == pytest.approx(1.25, abs=1e-6)
    assert law["amp_ref"] == pytest.approx(0.72)
    assert fit.rout_at(law, 0.66) == pytest.approx(18e3, rel=0.02)
    assert fit.rout_at(law, 0.78) == pytest.approx(12.5e3, rel=0.02)


def test_chain_law_does_not_depend_on_the_order_of_points():
    points = chain_points()
    assert fit.chain_law(points[::-1])["voc1"] == pytest.approx(fit.chain_law(points)["voc1"])
    assert fit.chain_law(points[::-1])["voc1"] == pytest.approx(1.40)


def test_a_chain_that_weakens_with_amplitude_fails():
    weak = {0.66: (1.40, 18e3), 0.72: (1.35, 15e3), 0.78: (1.75, 12.5e3)}
    with pytest.raises(FitError, match="does not rise with amplitude"):
        fit.chain_law(chain_points(weak))


def test_two_amplitudes_are_not_a_law():
    points = [p for p in chain_points() if p["set"] != 0.72]
    with pytest.raises(FitError, match="three amplitudes"):
        fit.chain_law(points)


def test_pin_law_takes_out_the_power_of_the_output_current():
    points = chain_points()
    law = fit.chain_law(points)
    for point in points:
        lifted = 2 * 8.0 * point["iout"] / point["amp"]
        point["g"] = 7e-5 + 3e-4 * (point["amp"] - 0.72) + lifted
        point["c"] = 0.40e-12 + 0.2e-12 * (point["amp"] - 0.72)
    pin = fit.pin_law(points, law)
    assert pin["nload"] == pytest.approx(8.0)
    assert pin["g0_ref"] == pytest.approx(7e-5)
    assert pin["g0_slope"] == pytest.approx(3e-4)
    assert pin["cin_ref"] == pytest.approx(0.40e-12)
    assert pin["cin_slope"] == pytest.approx(0.2e-12)


# clamp, switch and detector

def test_shunt_law_of_a_known_exponential():
    vout = np.arange(1.20, 1.33, 1e-4)
    ishunt = 10e-6 * np.exp((vout - 1.2755) / 0.4e-3)
    level, slope = fit.shunt_law(vout, ishunt)
    assert level == pytest.approx(1.2755, abs=2e-5)
    assert slope == pytest.approx(0.4e-3, rel=0.02)


def test_shunt_law_wants_a_rising_sweep():
    vout = np.arange(1.33, 1.20, -1e-4)
    with pytest.raises(FitError, match="rise"):
        fit.shunt_law(vout, 10e-6 * np.exp((vout - 1.2755) / 0.4e-3))


def test_a_shunt_that_never_conducts_fails():
    vout = np.arange(1.20, 1.33, 1e-4)
    with pytest.raises(FitError):
        fit.shunt_law(vout, np.full_like(vout, 1e-12))


def test_switch_law_of_a_known_switch():
    rload = 100e3
    vout = np.arange(0.95, 1.30, 1e-3)

    # ron = 170 / (vout - 0.6)
    ron = 170 / (vout - 0.6)
    vload = vout * rload / (rload + ron)
    ron_1v, von = fit.switch_law(vout, vload, rload)
    assert von == pytest.approx(0.6, abs=1e-6)
    assert ron_1v == pytest.approx(425, rel=1e-6)


def test_static_laws_from_recorded_sweeps(tmp_path):
    # detector 0.93 V up and 0.85 V down, clamp at 1.275 V, 1.0 uS quiescent, 400 ohm switch
    rload = fit.STATIC_RLOAD
    def write(name, v, pg, ishunt):
        vload = np.where(pg > 0, v * rload / (rload + 400), 0)
        isup = -(ishunt + 1e-6 * v + vload / rload)
        columns = [v, pg, v, vload, v, isup, v, ishunt]
        np.savetxt(tmp_path / name, np.column_stack(columns))
    up = np.arange(0.75, 1.05, 5e-4)
    write("up.txt", up, np.where(up > 0.93, up, 0), np.zeros_like(up) + 1e-12)
    down = np.arange(1.05, 0.75, -5e-4)
    write("down.txt", down, np.where(down > 0.85, down, 0), np.zeros_like(down) + 1e-12)
    v12 = np.arange(0.95, 1.33, 1e-4)
    write("range12.txt", v12, v12, 10e-6 * np.exp((v12 - 1.275) / 0.5e-3))
    v18 = np.arange(1.70, 1.86, 1e-4)
    write("range18.txt", v18, v18, 10e-6 * np.exp((v18 - 1.80) / 0.6e-3))

    laws = fit.read_static(tmp_path, vref=0.6)
    assert laws["rise"] * 0.6 == pytest.approx(0.93, abs=1e-3)
    assert laws["fall"] * 0.6 == pytest.approx(0.85, abs=1e-3)
    assert laws["clamp12"] * 0.6 == pytest.approx(1.275, abs=1e-4)
    assert laws["clamp18"] * 0.6 == pytest.approx(1.80, abs=1e-4)
    assert laws["vslope12"] == pytest.approx(0.5e-3, rel=0.05)
    assert laws["gq"] == pytest.approx(1e-6, rel=0.01)
    assert laws["ron"] == pytest.approx(400, rel=1e-3)


def test_a_detector_without_hysteresis_fails(tmp_path):
    rload = fit.STATIC_RLOAD
    for name, v in (("up.txt", np.arange(0.75, 1.05, 5e-4)), ("down.txt", np.arange(1.05, 0.75, -5e-4))):
        pg = np.where(v > 0.90, v, 0)
        zeros = np.zeros_like(v)
        np.savetxt(tmp_path / name, np.column_stack([v, pg, v, zeros, v, zeros, v, zeros + 1e-12]))
    with pytest.raises(FitError, match="not under its rise"):
        fit.read_static(tmp_path, vref=0.6)


# logs and files

@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "nan.txt", "empty.txt"])
def test_a_bad_sweep_file_fails(name):
    with pytest.raises(FitError):
        fit.read_columns(CASES / name, 4)


def test_a_missing_sweep_file_fails():
    with pytest.raises(FitError):
        fit.read_columns(CASES / "absent.txt", 4)


def test_figure_reads_one_number():
    assert fit.figure("iout_ua = 12.5\nsettle_us = 1\n", "iout_ua") == 12.5


@pytest.mark.parametrize("log", ["", "iout_ua = 1\niout_ua = 2\n", "iout_ua = 1.2.3\n", "iout_ua = nan\n"])
def test_figure_fails_on_a_missing_twice_or_garbled_number(log):
    with pytest.raises(FitError):
        fit.figure(log, "iout_ua")


def test_levels_are_read_in_order():
    levels = read_levels((CASES / "levels_good.log").read_text(), 5)
    assert [round(v, 4) for v, *_ in levels] == [1.2712, 1.2718, 1.2721, 1.2724, 1.2727]
    assert levels[0][1:] == pytest.approx((1.21, 1.6, 0.7401))


@pytest.mark.parametrize("name", ["levels_missing.log", "levels_garbled.log", "levels_swapped.log"])
def test_bad_levels_fail(name):
    with pytest.raises(BenchError):
        read_levels((CASES / name).read_text(), 5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_the_largest_in_either_order(order):
    transistors = [1.270, 1.272, 1.275, 1.276, 1.277][::order]
    model = [1.250, 1.280, 1.276, 1.276, 1.300][::order]
    assert worst_error(transistors, model) == pytest.approx(23.0)


def test_worst_error_counts_a_model_below_as_much_as_above():
    assert worst_error([1.2, 1.2], [1.16, 1.2]) == pytest.approx(40.0)
    assert worst_error([1.2, 1.2], [1.24, 1.2]) == pytest.approx(40.0)


def test_worst_error_of_unequal_lists_fails():
    with pytest.raises(BenchError):
        worst_error([1.2, 1.2], [1.2])


def test_source_amplitude_follows_rf_source():
    assert bench.amplitude(-8) == pytest.approx(math.sqrt(0.4 * 10 ** -0.8))
    assert bench.amplitude(0) == pytest.approx(math.sqrt(0.4))


def test_stepped_source_takes_its_amplitude_from_actl():
    text = bench.stepped_source()
    assert ".subckt stepped_source rf gnd actl" in text
    assert text.count("bsrc open gnd") == 1
    assert "v(actl)" in text
    assert "lm a b {lmatch}" in text


def test_stepped_deck_runs_each_power_once_in_order(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = bench.stepped_deck("title", "xdut rf 0 gnds vout vload pg 0 vref ibias allur", (-8, -4, 0),
                              [("vout", 1.27)], 1.2, 0.6, 4.0, 2.0, 3.0, gate=True)
    control = deck[deck.index(".control"):]
    assert control.count("\ntran ") == 1
    alters = [line for line in control.splitlines() if line.startswith("alter vamp")]
    assert alters == [f"alter vamp dc = {bench.amplitude(-4):.6g}", f"alter vamp dc = {bench.amplitude(0):.6g}"]
    assert [control.index(f"level {k}:") for k in range(3)] == sorted(control.index(f"level {k}:") for k in range(3))
    # the first level starts with tran, every later one resumes after its alter
    first = control[:control.index("alter vamp")]
    assert first.index("tran ") < first.index("while busy")
    assert control.count("\nresume\nlet busy") == 2
    assert f"vamp actl 0 dc {bench.amplitude(-8):.6g}" in deck


# presets of the transistor runs

PRESETS = [("vout", 1.10), ("xdut.b1", 0.40), ("xdut.xaux.top", 2.0)]


def starts_log(values):
    return "".join(f"start_{k} = {value}\n" for k, value in enumerate(values))


@pytest.mark.parametrize("values, worst", [
    ((1.10, 0.40, 2.0), 0.0),
    ((1.09, 0.40, 2.0), 10.0),
    ((1.10, 0.43, 1.99), 30.0),
    ((1.10, 0.39, 2.03), 30.0),
])
def test_preset_error_is_the_largest_distance_of_any_node(values, worst):
    assert bench.preset_error(starts_log(values), PRESETS) == pytest.approx(worst)


@pytest.mark.parametrize("log", [starts_log((1.10, 0.40)), starts_log((1.10, 0.40, 2.0)) + "start_2 = 2.0\n",
                                 "start_0 = 1.1\nstart_1 = 0.4x\nstart_2 = 2.0\n",
                                 "start_0 = 1.1\nstart_1 = \nstart_2 = 2.0\n", ""])
def test_a_missing_twice_or_garbled_start_fails(log):
    with pytest.raises(BenchError):
        bench.preset_error(log, PRESETS)


def test_transistor_presets_scale_with_the_store():
    low = dict(bench.transistor_presets(1.0))
    high = dict(bench.transistor_presets(1.2))
    assert low["vout"] == 1.0 and high["vout"] == 1.2
    assert low["xdut.xrect.n4"] == pytest.approx(0.5)
    assert high["xdut.b5"] - low["xdut.b5"] == pytest.approx(0.2)
    assert high["xdut.b1"] == low["xdut.b1"]


def test_every_preset_node_is_checked_and_the_load_is_set(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    presets = bench.transistor_presets(1.1)
    deck = bench.stepped_deck("title", "xdut rf 0 gnds vout vload pg 0 vref ibias allur", (-9.5,),
                              presets, 1.2, 0.6, 4.0, 4.0, 3.0, gate=True, iload=20e-6)
    saved = [line for line in deck.splitlines() if line.startswith("save ")]
    assert len(saved) == 1
    for k, (node, _) in enumerate(presets):
        assert f"v({node})" in saved[0].split()
        assert f"meas tran v0_{k} find v({node}) at=1n" in deck
        assert f'echo "start_{k} = $&v0_{k}"' in deck
    assert "xload vload 0 rload iload=2e-05" in deck


def test_low_points_lie_on_two_loads():
    assert [iload for _, iload in bench.LOW_POINTS] == [10e-6, 20e-6]
    assert bench.LOW_POINTS[0][0] == bench.LOW_10UA_DBM
    assert bench.LOW_POINTS[1][0] == bench.LOW_20UA_DBM


@pytest.mark.parametrize("nodes, worst", [(range(1), 10.0), (range(1, 3), 30.0), ([2], 5.0)])
def test_preset_error_over_chosen_nodes(nodes, worst):
    log = starts_log((1.09, 0.43, 2.005))
    assert bench.preset_error(log, PRESETS, nodes) == pytest.approx(worst)


def test_preset_error_over_no_nodes_fails():
    with pytest.raises(BenchError):
        bench.preset_error(starts_log((1.1, 0.4, 2.0)), PRESETS, range(0))


def test_the_chain_presets_come_first():
    nodes = [node for node, _ in bench.transistor_presets()[:bench.CHAIN_PRESETS]]
    assert nodes == ["vout", "xdut.xrect.n2", "xdut.xrect.n4", "xdut.xrect.n6"]
