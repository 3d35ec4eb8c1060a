"""Bench whole: the IMPROX circuit with the sequencer acting, from power-down release,
trim search at cx = 20 pF, then the electrode steps 0 -> 1 pF in the same transient.

Prints (held outputs at this run's corner):
  span_mv        signed held-output change for the 1 pF step (row function, function_typical)
  v0_v, v1_v     held VOUT before and after the step
  code           trim code found (n = 32 RANGE + TRIM)
  ripple_pct_fs  VOUT's peak-to-peak over one whole cycle with constant input while VALID
                 is high, in % of the span (project row vout_hold)
"""
import sys

from improx.fit import ripple, span
from improx.frontend import N_STEPS, FrontEnd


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


if __name__ == "__main__":
    main()
