"""The test bank's eight capacitances by charge: reading bench testbank_caps's record and the
least-squares line through it (the bank's own row, testbank_line, and the model's ct_k).

benches/testbank_caps.sp writes testbank_caps.txt, one line per code k = 0..7: `k C_T(k)`,
C_T in F by charge through the bank's own switches and wiring (C_T(0) the off bank's own).
The line C_T = a + s k is fitted by least squares over the eight codes:

  s = sum (k - 3.5) (C_T(k) - mean C_T) / sum (k - 3.5)^2,   a = mean C_T - 3.5 s
  line_err_ff = max over k of |C_T(k) - a - s k|   (fF)

A missing file, any other line, a value that is not a finite positive capacitance, codes
other than 0..7 in order, or a bank that does not rise is refused.
"""
import math

from .fit import RecordError

N_CODES = 8


class CapsError(RecordError):
    """The capacitance record is missing, incomplete or not a test bank's."""


def read_caps(path):
    """C_T(k) in F for k = 0..7, from the deck's file."""
    try:
        text = open(path).read()
    except OSError as err:
        raise CapsError(f"testbank_caps: cannot read {path}: {err}") from err
    codes, caps = [], []
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2:
            raise CapsError(f"testbank_caps: not a line `k C_T`: {line!r}")
        try:
            k, c = int(parts[0]), float(parts[1])
        except ValueError as err:
            raise CapsError(f"testbank_caps: garbled line {line!r}") from err
        if not math.isfinite(c) or not c > 0:
            raise CapsError(f"testbank_caps: code {k}: C_T = {c} F is not a capacitance")
        codes.append(k)
        caps.append(c)
    if codes != list(range(N_CODES)):
        raise CapsError(f"testbank_caps: {path} holds codes {codes}, not 0..{N_CODES - 1}")
    return caps


def line(caps):
    """Figures of the least-squares line through C_T(k), k = 0..len-1 (F in, fF out)."""
    n = len(caps)
    if n < 3:
        raise CapsError("testbank_caps: fewer than three codes")
    km = (n - 1) / 2
    cm = sum(caps) / n
    s = sum((k - km) * (c - cm) for k, c in enumerate(caps)) / sum((k - km) ** 2 for k in range(n))
    if not s > 0:
        raise CapsError(f"testbank_caps: C_T does not rise with the code ({s} F a code)")
    a = cm - km * s
    res = [c - (a + s * k) for k, c in enumerate(caps)]
    worst = max(range(n), key=lambda k: abs(res[k]))
    return {"line_err_ff": abs(res[worst]) * 1e15, "worst_k": worst,
            "worst_err_ff": res[worst] * 1e15, "unit_ff": s * 1e15,
            "ct0_ff": caps[0] * 1e15, "ct7_ff": (caps[-1] - caps[0]) * 1e15}
