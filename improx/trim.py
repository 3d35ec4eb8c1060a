"""Trim search of the balancing bank (architecture, "Budgets": trim search).

The bank is C_bal = 13.6 pF + n * 0.1 pF with n = 32 * RANGE + TRIM, n = 0..159. At mid
code the front end can be 5 pF out of balance, far past its +-1 pF linear range, so the
search uses only the sign of VOUT - VDDA/2, which clipping cannot corrupt: a binary
search for the largest n whose held output is still at or above VDDA/2 (8 decisions over
160 codes), then n - 1, n, n + 1 compared by the smallest |offset| on the linear reading.
"""

N_CODES = 160          # n = 0 .. 159
N_NOMINAL = 64         # 13.6 pF + 6.4 pF = 20.0 pF, the electrode's typical value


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


def search(measure, lo=0, hi=N_CODES - 1):
    """Find the code whose held offset is smallest.

    measure(n) sets code n, runs the front end one CDS cycle and returns the held
    VOUT - VDDA/2 in V (positive: C_X above C_bal, raise n). Returns (n, offset_v, log)
    with log the list of (code, reading) in the order taken.
    """
    log = []
    a, b = lo, hi
    while a < b:                   # the answer lies in a..b; 8 decisions for 160 codes
        mid = (a + b + 1) // 2
        if _reading(measure, mid, log) >= 0:
            a = mid
        else:
            b = mid - 1
    seen = dict(log)
    best = None
    for n in (a, a - 1, a + 1):    # on a tie (both clipped) the search's own answer stays
        if lo <= n <= hi:
            v = seen[n] if n in seen else _reading(measure, n, log)
            seen[n] = v
            if best is None or abs(v) < abs(best[1]):
                best = (n, v)
    return best[0], best[1], log
