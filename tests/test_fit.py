"""Known-answer tests of the held-output fits."""
import numpy as np
import pytest

from improx.fit import (RecordError, gain_fit, inl_fit, offset_extract, ripple, span,
                        wake_time)

A = 0.2e-3 / 1e-15          # 0.2 mV/fF in V/F
VREF = 0.6


def record(gain=A, bow=0.0):
    dc = np.linspace(0, 1e-12, 11)
    v = VREF + gain * dc + bow * 4 * (dc / 1e-12) * (1 - dc / 1e-12)
    return dc, v


def test_gain_known_answer():
    g, b = gain_fit(*record())
    assert g == pytest.approx(A, rel=1e-9)
    assert b == pytest.approx(VREF, abs=1e-12)


def test_gain_catches_doubled_gain():
    g, _ = gain_fit(*record(gain=2 * A))
    assert g / A == pytest.approx(2.0, rel=1e-9)
    assert abs(g / A - 1) > 0.03          # far outside the model's 3 % agreement


def test_gain_refuses_sign_flipped_record():
    dc, v = record()
    with pytest.raises(RecordError):
        gain_fit(dc, 2 * VREF - v)


@pytest.mark.parametrize("bad", [None, "abc", [1.0], [np.nan, 1.0, 2.0]])
def test_gain_refuses_garbled_input(bad):
    with pytest.raises((RecordError, TypeError)):
        gain_fit(bad, [0.6, 0.7, 0.8][: len(bad) if hasattr(bad, "__len__") else 3])


def test_gain_refuses_missing_points():
    with pytest.raises(RecordError):
        gain_fit([], [])


def test_inl_straight_is_zero():
    inl, _ = inl_fit(*record())
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_inl_catches_bow():
    # a 2 mV bow on a 0.2 V full scale: over 11 points the mean of 4x(1-x) is 0.6, so
    # the best line lies 1.2 mV above both ends: 0.6 % FS
    inl, _ = inl_fit(*record(bow=2e-3))
    assert inl == pytest.approx(0.6, rel=0.01)
    inl_big, _ = inl_fit(*record(bow=8e-3))
    assert inl_big > 1.0


@pytest.mark.parametrize("where", [1, 9])
def test_inl_picks_worst_point_either_side(where):
    dc, v = record()
    v = v.copy()
    v[where] += 3e-3
    v[10 - where] += 1e-3
    inl, resid = inl_fit(dc, v)
    assert np.argmax(np.abs(resid)) == where
    assert inl > 1.0


def test_offset_known_answer():
    off, g = offset_extract(VREF + A * 30e-15, VREF + A * 1030e-15, 1e-12, VREF)
    assert off == pytest.approx(30e-15, rel=1e-6)
    assert g == pytest.approx(A, rel=1e-6)


def test_offset_refuses_swapped_samples():
    with pytest.raises(RecordError):
        offset_extract(VREF + A * 1030e-15, VREF + A * 30e-15, 1e-12, VREF)


def test_offset_refuses_garbled():
    with pytest.raises(RecordError):
        offset_extract(float("nan"), 0.8, 1e-12, VREF)
    with pytest.raises((RecordError, TypeError, ValueError)):
        offset_extract("x", 0.8, 1e-12, VREF)


def test_span_is_signed():
    assert span(0.6, 0.8) == pytest.approx(0.2)
    assert span(0.8, 0.6) == pytest.approx(-0.2)
    with pytest.raises(RecordError):
        span(0.6, float("nan"))


def test_wake_known_answer():
    t = np.linspace(0, 300e-6, 3001)
    v = np.where(t < 10e-6, 0.0, 0.8 - 0.2 * np.exp(-(t - 10e-6) / 10e-6))
    # within 1 % of 0.2 V full scale: 0.2 exp(-x/10us) <= 2 mV -> x = 46.05 us
    tw = wake_time(t, v, 10e-6, 0.2)
    assert tw == pytest.approx(46.05e-6, abs=0.2e-6)


def test_wake_refuses_unsettled_record():
    t = np.linspace(0, 100e-6, 1001)
    v = np.sin(2 * np.pi * t / 20e-6)
    with pytest.raises(RecordError):
        wake_time(t, v, 0.0, 0.2)


def test_ripple_both_orders():
    assert ripple([0.80, 0.80, 0.79], 0.2) == pytest.approx(5.0)
    assert ripple([0.79, 0.80, 0.80], 0.2) == pytest.approx(5.0)
    with pytest.raises(RecordError):
        ripple([0.8], 0.2)


# --- the production test sweep
from improx.fit import C_TEST, TEST_STEP_DESIGN, production_sweep  # noqa: E402


def codes_record(unit=C_TEST, order=range(8), gain=A, vdd=1.2):
    # the chain's gain A is VDDA C_SP / (2 C_AMP1 C_AMP2); a unit of C_TEST on SENSE
    # moves the held output by A C_TEST
    return np.array([VREF + gain * unit * k for k in order])


def test_sweep_known_answer():
    # A x 875 fF / 1.2 V = 0.145833, the design ratio for 875 fF
    step, err, inl = production_sweep(codes_record(), 1.2, A * 1e-12, design=0.875 / 6)
    assert step == pytest.approx(0.2e-3 / 1e-15 * 875e-15 / 1.2, rel=1e-9)
    assert err == pytest.approx(0.0, abs=1e-9)
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_sweep_catches_doubled_unit():
    _, err, _ = production_sweep(codes_record(unit=2 * C_TEST), 1.2, A * 1e-12, design=0.875 / 6)
    assert err == pytest.approx(100.0, rel=1e-9)


def test_sweep_catches_reversed_bits():
    rev = [int(f"{k:03b}"[::-1], 2) for k in range(8)]
    _, err, inl = production_sweep(codes_record(order=rev), 1.2, A * 1e-12, design=0.875 / 6)
    assert err == pytest.approx(0.0, abs=1e-9)        # code 7 is 7 units either way
    assert inl > 10.0                                 # far over the 1 % FS row


def test_sweep_refuses_falling_record():
    with pytest.raises(RecordError):
        production_sweep(codes_record()[::-1], 1.2, A * 1e-12)


@pytest.mark.parametrize("bad", [None, [0.6] * 7, [0.6] * 7 + [np.nan]])
def test_sweep_refuses_garbled_record(bad):
    with pytest.raises((RecordError, TypeError, ValueError)):
        production_sweep(bad, 1.2, A * 1e-12)


def test_sweep_refuses_bad_full_scale():
    with pytest.raises(RecordError):
        production_sweep(codes_record(), 1.2, -A * 1e-12)


def test_sweep_design_value():
    # 875 fF plus drawn wiring over 6 pF: at least the bare ratio 0.1458
    assert TEST_STEP_DESIGN >= 0.875 / 6 - 1e-12


def test_step_design_known_answer():
    from improx.fit import test_step_design
    # 7 x 124.99 fF + 76.87 fF = 951.8 fF over 6 pF at typical MIM
    assert test_step_design("typ") == pytest.approx(951.8 / 6000, rel=1e-9)
    # MIM +10 %: (874.93 x 1.1 + 76.87) / (6000 x 1.1); the wiring does not scale
    assert test_step_design("wcs") == pytest.approx((874.93 * 1.1 + 76.87) / 6600, rel=1e-9)
    assert test_step_design("wcs") < test_step_design("typ") < test_step_design("bcs")
    with pytest.raises(RecordError):
        test_step_design("nokit")
