import math

import pytest

from tools.lmatch import MatchError, lmatch, pin_share

FREQ = 900e6


def test_product_match():
    # the pin that benches/rf_source.sp was matched to, and the match it holds
    inductance, capacitance = lmatch(2918, 0.4695e-12, FREQ)
    assert inductance == pytest.approx(59.14e-9, rel=0.005)
    assert capacitance == pytest.approx(0.0522e-12, rel=0.005)


@pytest.mark.parametrize("rp, cp", [(2000, 0.3e-12), (8000, 0.1e-12), (400, 1.0e-12)])
def test_lossless_match_delivers_everything(rp, cp):
    inductance, capacitance = lmatch(rp, cp, FREQ, q=1e12)
    assert pin_share(rp, cp, inductance, capacitance, FREQ, q=1e12) == pytest.approx(1.0, abs=1e-9)


def test_match_sees_fifty_ohm():
    rp, cp = 5000, 0.2e-12
    inductance, capacitance = lmatch(rp, cp, FREQ)
    w = 2 * math.pi * FREQ
    pin = 1 / (1 / rp + 1j * w * (cp + capacitance))
    seen = w * inductance / 30 + 1j * w * inductance + pin
    assert seen.real == pytest.approx(50, rel=1e-6)
    assert seen.imag == pytest.approx(0, abs=1e-6)


def test_coil_loss_share():
    # at the match the coil's series loss takes its share of 50 ohm, the pin the rest
    rp, cp = 2117, 0.366e-12
    inductance, capacitance = lmatch(rp, cp, FREQ)
    loss = 2 * math.pi * FREQ * inductance / 30
    assert pin_share(rp, cp, inductance, capacitance, FREQ) == pytest.approx(1 - loss / 50, rel=1e-6)


def test_mismatch_against_reflection():
    # a pin of twice the resistance behind a lossless match: 1 - |gamma|^2
    inductance, capacitance = lmatch(2000, 0.3e-12, FREQ, q=1e12)
    w = 2 * math.pi * FREQ
    pin = 1 / (1 / 4000 + 1j * w * (0.3e-12 + capacitance))
    seen = 1j * w * inductance + pin
    gamma = (seen - 50) / (seen + 50)
    share = pin_share(4000, 0.3e-12, inductance, capacitance, FREQ, q=1e12)
    assert share == pytest.approx(1 - abs(gamma) ** 2, rel=1e-9)
    assert share < 0.95


@pytest.mark.parametrize("rp, cp", [(40, 0.3e-12), (-2000, 0.3e-12), (float("nan"), 0.3e-12),
                                    (2000, float("inf")), (30000, 0.5e-12)])
def test_no_match(rp, cp):
    with pytest.raises(MatchError):
        lmatch(rp, cp, FREQ)


def test_bad_frequency():
    with pytest.raises(MatchError):
        lmatch(2000, 0.3e-12, 0)
