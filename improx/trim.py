"""Trim search of the balancing bank (architecture, "Budgets": trim search).

The bank is C_bal = 13.6 pF + n * 0.1 pF with n = 32 * RANGE + TRIM, n = 0..159. At mid
code the front end can be 5 pF out of balance, far past its +-1 pF linear range, so the
search decides on the sign of VOUT - VDDA/2 alone, which clipping cannot corrupt: a binary
search for the largest n whose held output is still at or above VDDA/2. A clipped output
is not monotonic (at ss_cold, cx = 17 pF, 6.8 pF out of balance read -424 mV and 2.4 pF
out -450 mV), so no reading's size is trusted for its distance from balance. Only once a positive and a negative
reading lie within LINEAR_SPAN codes of each other, so that both ends, and every code
between, are within 1.1 pF of balance even at MIM +10 %, does the next code come from the
straight line between them in place of the midpoint; each reading still only moves one end
of the interval, so the search ends as a binary search does. Of the two codes about the
crossing, n and n + 1, the smaller |offset| wins. Typically 6 readings against the binary
search's 8 and its two or three near the end, or 5 when the first held sample after release
(at the nominal code) serves as the first decision.
"""
import math

N_CODES = 160          # n = 0 .. 159
N_NOMINAL = 64         # 13.6 pF + 6.4 pF = 20.0 pF, the electrode's typical value
LINEAR_SPAN = 10       # codes: 1.0 pF at typical MIM, 1.1 pF at +10 %, the linear range


class TrimError(RuntimeError):
    """The search could not decide (a reading that is missing or not a number)."""


def code_bits(n):
    """RANGE (0..3) and TRIM (0..63) for code n, with n = 32 * RANGE + TRIM."""
    if not isinstance(n, int) or not 0 <= n < N_CODES:
        raise ValueError(f"code {n!r} outside 0..{N_CODES - 1}")
    rng = min(n // 32, 3)
    return rng, n - 32 * rng


def _reading(measure, n, log):
    value = measure(n)
    try:
        value = float(value)
    except (TypeError, ValueError) as err:
        raise TrimError(f"code {n}: reading {value!r} is not a number") from err
    if value != value or value in (float("inf"), float("-inf")):
        raise TrimError(f"code {n}: reading {value!r} is not finite")
    log.append((n, value))
    return value


def search(measure, lo=0, hi=N_CODES - 1, first=None):
    """Find the code whose held offset is smallest.

    measure(n) sets code n, runs the front end one CDS cycle and returns the held
    VOUT - VDDA/2 in V (positive: C_X above C_bal, raise n). first: a reading already
    taken, (code, V), such as the first held sample after release at the nominal code; it
    is the search's first decision and is not read again. Returns (n, offset_v, log) with
    log the list of (code, reading) in the order taken, first included; each code is read
    once.
    """
    log = []
    seen = {}

    def read(n):
        if n not in seen:
            seen[n] = _reading(measure, n, log)
        return seen[n]

    a, b = lo, hi                  # the answer lies in a..b
    pos = neg = None               # nearest readings at or above 0 and below 0: (code, V)
    if first is not None:
        c = first[0]
        if not lo <= c <= hi:
            raise TrimError(f"first reading at code {c!r} outside {lo}..{hi}")
        seen[c] = v = _reading(lambda _: first[1], c, log)    # checked and logged, not run
        if v >= 0:
            a, pos = c, (c, v)
        else:
            b, neg = c - 1, (c, v)
    while a < b:
        mid = (a + b + 1) // 2
        if pos and neg and neg[0] - pos[0] <= LINEAR_SPAN:
            # both ends within the linear range: the crossing from the line between them
            x = pos[0] + (neg[0] - pos[0]) * pos[1] / (pos[1] - neg[1])
            mid = min(max(math.floor(x), a + 1), b)
        v = read(mid)
        if v >= 0:
            a, pos = mid, (mid, v)
        else:
            b, neg = mid - 1, (mid, v)
    best = None
    for n in (a, a + 1):           # on a tie (both clipped) the search's own answer stays
        if lo <= n <= hi:
            v = read(n)
            if best is None or abs(v) < abs(best[1]):
                best = (n, v)
    return best[0], best[1], log
