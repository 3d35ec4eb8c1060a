"""Post of bench testbank_caps: the line of the test bank's eight capacitances.

benches/testbank_caps.sp writes testbank_caps.txt, one line per code k = 0..7: `k C_T(k)`,
C_T in F by charge through the bank's own switches and wiring (C_T(0) the off bank's own).
The line C_T = a + s k is fitted by least squares over the eight codes:

  s = sum (k - 3.5) (C_T(k) - mean C_T) / sum (k - 3.5)^2,   a = mean C_T - 3.5 s
  line_err_ff = max over k of |C_T(k) - a - s k|   (fF)

Prints line_err_ff, the code where it sits (worst_k) and its signed value (worst_err_ff),
unit_ff (the slope s, fF a code), ct0_ff (C_T(0)) and ct7_ff (C_T(7) - C_T(0)), all in fF.
Exits non-zero when the file is missing, holds any other line, a value that is not a finite
positive capacitance, codes other than 0..7 in order, or a bank that does not rise.
"""
import math
import os
import sys

N_CODES = 8


class CapsError(ValueError):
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


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "testbank_caps.txt")
    try:
        fig = line(read_caps(path))
    except CapsError as err:
        print(err, file=sys.stderr)
        return 1
    print(f"line_err_ff = {fig['line_err_ff']:.3f}")
    print(f"worst_k = {fig['worst_k']}")
    print(f"worst_err_ff = {fig['worst_err_ff']:+.3f}")
    print(f"unit_ff = {fig['unit_ff']:.3f}")
    print(f"ct0_ff = {fig['ct0_ff']:.3f}")
    print(f"ct7_ff = {fig['ct7_ff']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
