"""The trim search against clipped synthetic front ends (design review, S2)."""
import pytest

from improx.trim import N_CODES, TrimError, code_bits, search

A = 0.2e-3 / 1e-15   # V/F


def front_end(cx, mim=1.0, clip=0.3, lsb_err=None):
    """Held VOUT - VDDA/2 of a front end with electrode cx (F) and MIM scale mim,
    clipped at +-clip V like the real output; optional per-code bank error."""
    calls = []

    def measure(n):
        calls.append(n)
        c_bal = mim * (13.6e-12 + n * 0.1e-12) + (lsb_err(n) if lsb_err else 0.0)
        v = A * (cx - c_bal)
        return max(-clip, min(clip, v))
    measure.calls = calls
    return measure


def best_code(cx, mim):
    return min(range(N_CODES), key=lambda n: abs(cx - mim * (13.6e-12 + n * 0.1e-12)))


@pytest.mark.parametrize("cx", [17e-12, 20e-12, 23e-12])
@pytest.mark.parametrize("mim", [0.9, 1.0, 1.1])
def test_search_converges_clipped(cx, mim):
    m = front_end(cx, mim)
    n, v, log = search(m)
    assert n == best_code(cx, mim)
    assert abs(v) / A <= 0.5 * mim * 0.1e-12 + 1e-18
    assert len(log) <= 11            # 8 decisions and at most three near the end


def test_search_clip_everywhere_at_ends():
    # electrode below the smallest bank: the search ends at code 0
    n, _, _ = search(front_end(10e-12))
    assert n == 0
    n, _, _ = search(front_end(40e-12))
    assert n == N_CODES - 1


@pytest.mark.parametrize("order", [(+1, -1), (-1, +1)])
def test_search_picks_smaller_offset_both_orders(order):
    # make the neighbours unequal one way and the other: the smaller |offset| wins
    cx = 20.04e-12 if order[0] > 0 else 19.96e-12
    n, v, _ = search(front_end(cx))
    assert n == best_code(cx, 1.0)
    assert abs(v) / A < 0.05e-12


def test_search_refuses_garbled_reading():
    with pytest.raises(TrimError):
        search(lambda n: "nan?")
    with pytest.raises(TrimError):
        search(lambda n: float("nan"))


def test_code_bits():
    assert code_bits(0) == (0, 0)
    assert code_bits(64) == (2, 0)
    assert code_bits(159) == (3, 63)
    assert code_bits(95) == (2, 31)
    with pytest.raises(ValueError):
        code_bits(160)
