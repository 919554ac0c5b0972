import pytest

from tools.sens import SensError, crossing, read_vload


def test_interpolates_between_bracketing_points():
    power, exact = crossing([-14, -12, -10, -8], [0.70, 0.90, 1.10, 1.30])
    assert exact
    assert power == pytest.approx(-11.0, abs=1e-9)


def test_order_of_points_does_not_matter():
    power, _ = crossing([-8, -12, -10, -14], [1.30, 0.90, 1.10, 0.70])
    assert power == pytest.approx(-11.0, abs=1e-9)


def test_uneven_points_pick_the_right_pair():
    # a factor of 2 in the slope or the wrong pair would land elsewhere
    power, _ = crossing([-14, -12, -10, -8], [0.50, 0.80, 1.00 + 0.4, 1.60])
    assert power == pytest.approx(-12 + 2 * 0.2 / 0.6, abs=1e-9)


def test_non_monotonic_dip_above_the_crossing_is_not_hidden():
    # 1.0 V is reached at -12 dBm but lost again at -10 dBm: the held point is higher
    power, _ = crossing([-14, -12, -10, -8], [0.80, 1.05, 0.95, 1.20])
    assert power == pytest.approx(-10 + 2 * 0.05 / 0.25, abs=1e-9)


def test_all_points_hold():
    assert crossing([-14, -12, -10, -8], [1.2, 1.3, 1.4, 1.5]) == (-14, False)


def test_no_point_holds():
    assert crossing([-14, -12, -10, -8], [0.2, 0.3, 0.4, 0.9]) is None


@pytest.mark.parametrize("powers, volts", [
    ([-14, -12], [0.9]),
    ([-14], [0.9]),
    ([-12, -12, -8], [0.9, 0.95, 1.1]),
])
def test_bad_input_fails(powers, volts):
    with pytest.raises(SensError):
        crossing(powers, volts)


def test_reads_the_measure_line():
    log = "vout_v = 1.2\nvload_v             =  1.194509e+00 from=  2.500000e-06 to=  3.000000e-06\n"
    assert read_vload(log) == pytest.approx(1.194509)


@pytest.mark.parametrize("log", ["", "vout_v = 1.2\n", "vload_v = abc\n", "vload_v = 1.0\nvload_v = 1.1\n",
                                 "vload_v_extra = 1.0\n"])
def test_missing_or_garbled_vload(log):
    assert read_vload(log) is None
