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
    assert len(log) <= 7             # 4 decisions, then the line between the bracket's ends
    assert len({c for c, _ in log}) == len(log)     # no code read twice


def folding_front_end(cx, mim=1.0):
    """As front_end, but a clipped output folds back: past 1.5 pF out of balance the
    reading is only 0.1 V, of the right sign (a real clipped output folds back: at
    ss_cold, cx = 17 pF, 6.8 pF out of balance read -424 mV and 2.4 pF out -450 mV)."""
    calls = []

    def measure(n):
        calls.append(n)
        dc = cx - mim * (13.6e-12 + n * 0.1e-12)
        if abs(dc) > 1.5e-12:
            return 0.1 if dc > 0 else -0.1
        return A * dc
    measure.calls = calls
    return measure


@pytest.mark.parametrize("cx", [17e-12, 20e-12, 23e-12])
@pytest.mark.parametrize("mim", [0.9, 1.0, 1.1])
def test_search_not_misled_by_small_clipped_readings(cx, mim):
    # a line drawn through a folded reading would land codes away; the search must not
    n, v, log = search(folding_front_end(cx, mim))
    assert n == best_code(cx, mim)
    assert abs(v) / A <= 0.5 * mim * 0.1e-12 + 1e-18


def test_search_line_follows_a_compressed_transfer():
    # below VCM the held output compresses (3 % at 15 codes at ss_cold): the line between
    # the ends then misses by a code, and the search still ends on the best code
    def measure(n):
        v = A * (20e-12 - 1.1 * (13.6e-12 + n * 0.1e-12))
        return v if v >= 0 else v * (1 - 0.2 * min(1.0, -v / 0.3))
    n, _, _ = search(measure)
    assert n == best_code(20e-12, 1.1)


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


@pytest.mark.parametrize("cx", [17e-12, 20e-12, 23e-12])
@pytest.mark.parametrize("mim", [0.9, 1.0, 1.1])
def test_search_uses_a_reading_already_taken(cx, mim):
    # the first held sample after release at the nominal code is the first decision
    m = front_end(cx, mim)
    n, v, log = search(m, first=(64, m(64)))
    assert n == best_code(cx, mim)
    assert abs(v) / A <= 0.5 * mim * 0.1e-12 + 1e-18
    assert log[0][0] == 64 and m.calls.count(64) == 1    # not read again
    assert len(log) - 1 <= 6


def test_search_first_reading_refused_when_garbled_or_outside():
    with pytest.raises(TrimError):
        search(front_end(20e-12), first=(64, "nan?"))
    with pytest.raises(TrimError):
        search(front_end(20e-12), first=(200, 0.1))
