from pathlib import Path

import pytest

from tools import sens
from tools.sens import Point, SensError, next_powers, read_point, search, verdict

CASES = Path(__file__).resolve().parent / "cases" / "sens"


def linear_circuit(crossing_dbm, slope=0.08, drift_mv=0.0):
    """A fake simulator whose settled vload rises by slope V per dB through 1.0 V at crossing_dbm."""
    runs = []

    def run(powers):
        runs.append(tuple(powers))
        return [Point(power, 1.0 + slope * (power - crossing_dbm), drift_mv) for power in powers]

    return run, runs


# search on a known signal
# The cases run from the first round as set and from two other brackets, so that they still
# hold once FIRST_DBM moves.

BRACKETS = [sens.FIRST_DBM, (-12.5, -12.25), (-10.25, -10.0)]


@pytest.fixture(params=BRACKETS, ids=lambda b: f"{b[0]:g}..{b[1]:g}")
def first(request, monkeypatch):
    monkeypatch.setattr(sens, "FIRST_DBM", request.param)
    return request.param


def grid(base, *offsets):
    return tuple(round(base + offset, 4) for offset in offsets)


def test_first_round_is_one_resolution_step_on_the_grid():
    low, high = sens.FIRST_DBM
    assert high - low == pytest.approx(sens.RESOLUTION_DB)
    assert (4 * low) == pytest.approx(round(4 * low))


def test_the_first_round_can_settle_it(first):
    low, high = first
    run, runs = linear_circuit(low + 0.1)
    figure, bracket = verdict(search(run))
    assert (figure, bracket) == (high, low)
    assert runs == [first]


def test_steps_down_then_splits_the_bracket(first):
    low, _ = first
    run, runs = linear_circuit(low - 0.35)
    figure, bracket = verdict(search(run))
    assert (figure, bracket) == grid(low, -0.25, -0.5)
    assert runs == [first, grid(low, -1.5, -1.0, -0.5), grid(low, -0.25)]


def test_goes_down_when_every_first_point_holds(first):
    low, _ = first
    run, runs = linear_circuit(low - 3.05)
    figure, bracket = verdict(search(run))
    assert (figure, bracket) == grid(low, -3.0, -3.25)
    assert runs[1:] == [grid(low, -1.5, -1.0, -0.5), grid(low, -3.0, -2.5, -2.0),
                        grid(low, -4.5, -4.0, -3.5), grid(low, -3.25)]


def test_goes_up_when_no_first_point_holds(first):
    _, high = first
    run, runs = linear_circuit(high + 1.4)
    figure, bracket = verdict(search(run))
    assert (figure, bracket) == grid(high, 1.5, 1.25)
    assert runs[1:] == [grid(high, 0.5, 1.0, 1.5), grid(high, 1.25)]


def test_a_steeper_signal_gives_the_same_grid_point(first):
    # twice the slope moves vload at each point but not which side of 1.0 V it lies
    low, _ = first
    run, _ = linear_circuit(low - 0.35, slope=0.16)
    assert verdict(search(run)) == grid(low, -0.25, -0.5)


def test_unsettled_points_never_hold(first):
    run, _ = linear_circuit(first[0] - 0.35, drift_mv=5.01)
    with pytest.raises(SensError, match="no power up to"):
        search(run)


def test_round_limit_fails():
    run, runs = linear_circuit(20.0)
    with pytest.raises(SensError, match="after 5 rounds"):
        search(run)
    assert len(runs) == sens.ROUNDS


# holding

@pytest.mark.parametrize("vload, drift_mv, holds", [
    (1.0, 0.0, True),
    (0.9999, 0.0, False),
    (1.2, 5.0, True),
    (1.2, 5.01, False),
    (0.9, 6.0, False),
])
def test_hold_rule(vload, drift_mv, holds):
    assert Point(-10.0, vload, drift_mv).holds is holds


# figure and bracket

def points_of(table):
    return [Point(power, vload, drift) for power, vload, drift in table]


@pytest.mark.parametrize("order", [1, -1])
def test_figure_is_the_lowest_held_and_bracket_the_highest_failed(order):
    table = [(-12, 0.80, 0), (-11.5, 0.95, 0), (-11, 1.02, 0), (-10, 1.10, 0)]
    assert verdict(points_of(table[::order])) == (-11, -11.5)


@pytest.mark.parametrize("order", [1, -1])
def test_a_dip_above_a_held_point_moves_the_figure_up(order):
    table = [(-12, 1.01, 0), (-11, 0.97, 0), (-10, 1.05, 0), (-9, 1.20, 0)]
    assert verdict(points_of(table[::order])) == (-10, -11)


@pytest.mark.parametrize("order", [1, -1])
def test_a_moving_point_is_a_failure_even_above_the_target(order):
    table = [(-12, 0.90, 0), (-11, 1.03, 8.0), (-10, 1.10, 1.0)]
    assert verdict(points_of(table[::order])) == (-10, -11)


def test_no_failure_gives_no_bracket():
    assert verdict(points_of([(-12, 1.1, 0), (-11, 1.2, 0)])) == (-12, None)


def test_no_hold_gives_no_figure():
    assert verdict(points_of([(-12, 0.8, 0), (-11, 0.9, 0)])) == (None, -11)


def test_a_power_run_twice_fails():
    with pytest.raises(SensError):
        verdict(points_of([(-12, 0.8, 0), (-12, 1.1, 0)]))


# next round

@pytest.mark.parametrize("order", [1, -1])
def test_next_round_quarters_a_bracket_of_1_db(order):
    table = [(-12, 0.90, 0), (-11, 0.98, 0), (-10, 1.05, 0)]
    assert next_powers(points_of(table[::order])) == (-10.75, -10.5, -10.25)


@pytest.mark.parametrize("order", [1, -1])
def test_next_round_takes_two_powers_in_a_bracket_of_0_75_db(order):
    table = [(-11.5, 0.98, 0), (-10.75, 1.01, 0)]
    assert next_powers(points_of(table[::order])) == (-11.25, -11.0)


def test_next_round_takes_one_power_in_a_bracket_of_0_5_db():
    assert next_powers(points_of([(-11, 0.98, 0), (-10.5, 1.01, 0)])) == (-10.75,)


def test_a_wide_bracket_takes_three_powers():
    assert next_powers(points_of([(-14, 0.5, 0), (-10, 1.2, 0)])) == (-13.0, -12.0, -11.0)


def test_bracket_at_resolution_ends_the_search():
    table = [(-10.75, 0.99, 0), (-10.5, 1.01, 0)]
    assert next_powers(points_of(table)) == ()


# reading a point's log

def test_reads_a_point():
    point = read_point(-10.5, (CASES / "good.log").read_text())
    assert point == Point(-10.5, pytest.approx(1.012345), pytest.approx(3.334))


@pytest.mark.parametrize("case, reason", [
    ("empty.log", "0 lines of vload_v"),
    ("no_drift.log", "0 lines of vload_drift_mv"),
    ("renamed_vload.log", "0 lines of vload_v"),
    ("twice_drift.log", "2 lines of vload_drift_mv"),
    ("garbled_vload.log", "not a number"),
    ("nan_drift.log", "vload_drift_mv is nan"),
    ("preset_lost.log", "operating point failed"),
])
def test_missing_or_garbled_point_fails(case, reason):
    with pytest.raises(SensError, match=reason):
        read_point(-10.5, (CASES / case).read_text())


def test_point_deck_body_is_the_steady_bench_without_includes_or_end():
    body = sens.steady_body(Path(__file__).resolve().parents[1])
    lines = [line.strip().lower() for line in body.splitlines()]
    assert ".end" not in lines
    assert not any(line.startswith(".include") for line in lines)
    assert any(line.startswith(".ic ") for line in lines)


def test_settings_default_to_the_ci_search():
    assert sens.settings({}) == (sens.FIRST_DBM, sens.BIAS_PRESET)


def test_settings_read_the_first_round_and_preset():
    first, preset = sens.settings({"SENS_FIRST_DBM": "-9.5,-9.25", "SENS_BIAS_PRESET": "0"})
    assert first == (-9.5, -9.25)
    assert preset == 0


@pytest.mark.parametrize("environ", [
    {"SENS_FIRST_DBM": "-9.5;-9.25"},
    {"SENS_FIRST_DBM": ""},
    {"SENS_FIRST_DBM": "-9.5,-9.5"},
    {"SENS_FIRST_DBM": "nan,-9"},
    {"SENS_BIAS_PRESET": "2"},
    {"SENS_BIAS_PRESET": "yes"},
])
def test_garbled_settings_fail(environ):
    with pytest.raises(SensError):
        sens.settings(environ)


def test_search_starts_at_the_given_first_round():
    seen = []

    def run(powers):
        seen.append(tuple(powers))
        return [Point(p, 1.2 if p >= -9.25 else 0.9, 0.1) for p in powers]

    search(run, (-9.5, -9.25))
    assert seen == [(-9.5, -9.25)]
