"""Bench whole: the IMPROX circuit with the sequencer acting, from power-down release,
trim search at cx = 20 pF, then the electrode steps 0 -> 1 pF in the same transient.

Prints (held outputs at this run's corner):
  span_mv        signed held-output change for the 1 pF step (row function, function_typical)
  v0_v, v1_v     held VOUT before and after the step
  code           trim code found (n = 32 RANGE + TRIM)
  ripple_pct_fs  VOUT's peak-to-peak over one whole cycle with constant input while VALID
                 is high, in % of the span (project row vout_hold)
  memory_pct     the held sample's memory of the previous cycle's change: |v2 - v1| over the
                 span v1 - v0, in %, a magnitude (project row memory); v1 is the first held
                 sample after the step, v2 the next, both at the same input
  memory_signed_pct  the same with its sign (positive: the first sample after a rise lies low)
"""
import sys

import numpy as np

from improx.fit import RecordError, ripple, span
from improx.frontend import N_STEPS, FrontEnd


def memory_pct(v0, v1, v2):
    """Signed memory in %: 100 (v2 - v1) / (v1 - v0). v0 is the settled held sample before
    an input step, v1 the first after it, v2 the next at the same input. A sample that is
    not finite, or a step that does not move the output, is refused."""
    v = np.asarray([v0, v1, v2], dtype=float)
    if v.shape != (3,) or not np.all(np.isfinite(v)):
        raise RecordError("memory: three finite held samples are needed")
    if v[1] == v[0]:
        raise RecordError("memory: the step did not move the held output")
    return float(100.0 * (v[2] - v[1]) / (v[1] - v[0]))


def main():
    fe = FrontEnd("whole", cx=20e-12)
    try:
        n, _, log = fe.start_trimmed()
        v0 = fe.held()                  # a fresh cycle at code n, settled
        fe.set_step(N_STEPS)
        v1 = fe.held()
        t1 = fe.t
        v2 = fe.held()
        t, v = fe.waveform("v(vout)", t1)
        _, valid = fe.waveform("v(valid)", t1)
    finally:
        fe.close()
    s = span(v0, v1)
    print(f"search: {' '.join(f'{c}:{x * 1e3:+.1f}mV' for c, x in log)}")
    if valid.min() < fe.vddd / 2:
        print("VALID was low during the constant-input cycle", file=sys.stderr)
        sys.exit(1)
    print(f"code = {n}")
    print(f"v0_v = {v0:.6f}")
    print(f"v1_v = {v1:.6f}")
    print(f"v2_v = {v2:.6f}")
    print(f"span_mv = {s * 1e3:.4f}")
    print(f"ripple_pct_fs = {ripple(v, abs(s)) if s != 0 else float('inf'):.4f}")
    m = memory_pct(v0, v1, v2)
    print(f"memory_signed_pct = {m:.4f}")
    print(f"memory_pct = {abs(m):.4f}")


if __name__ == "__main__":
    main()
