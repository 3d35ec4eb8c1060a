"""Bench gain: the held-output gain at the nominal code (n = 64, C_bal = 20.0 pF) against
a 20 pF electrode, whole circuit with the sequencer acting, without a trim search: release,
one held sample at +0 pF after the first, then one at +1 pF. At tt the nominal code leaves
the front end well inside its linear range (pre-trim offset within +-150 fF).

Prints gain_mv_per_ff (signed: a falling output is a negative gain) and v0_v, v1_v. The
design value is A = VDDA/C_AMP1 * C_SP/(2 C_AMP2) = 0.20 mV/fF at tt.
"""
import sys

from improx.fit import span
from improx.frontend import C_STEP, N_STEPS, FrontEnd


def main():
    fe = FrontEnd("gain", cx=20e-12)
    try:
        fe.start()
        v0 = fe.held()
        fe.set_step(N_STEPS)
        v1 = fe.held()
    finally:
        fe.close()
    gain = span(v0, v1) / (N_STEPS * C_STEP)   # signed: a sign slip shows, not refused
    print(f"v0_v = {v0:.6f}")
    print(f"v1_v = {v1:.6f}")
    print(f"gain_mv_per_ff = {gain * 1e-12:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
