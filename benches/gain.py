"""Bench gain: the held-output gain at the nominal code (n = 64, C_bal = 20.0 pF) against a
20 pF electrode, without a trim search, and the production test sweep there; a short bench
for the rows gain_typical and test_inl_typical at tt, where the nominal code leaves the
front end inside its linear range (pre-trim offset within +-150 fF, plus 875 fF of test)."""
import sys

from improx.fit import production_sweep, span, test_step_design
from improx.frontend import C_STEP, N_STEPS, N_TEST, FrontEnd


def main():
    fe = FrontEnd("gain", cx=20e-12)
    try:
        fe.start()
        v0 = fe.held()                  # +0 pF after the first held sample; TEST = 0
        vt = [v0]
        for k in range(1, N_TEST):      # TEST 1 .. 7, one cycle a code
            fe.set_test(k)
            vt.append(fe.held())
        fe.set_test(0)
        fe.set_step(N_STEPS)
        v1 = fe.held()
    finally:
        fe.close()
    gain = span(v0, v1) / (N_STEPS * C_STEP)   # signed: a sign slip shows, not refused
    print(f"v0_v = {v0:.6f}")
    print(f"v1_v = {v1:.6f}")
    print(f"gain_mv_per_ff = {gain * 1e-12:.5f}")
    print(f"test_v: {' '.join(f'{v:.6f}' for v in vt)}")
    if gain > 0:
        step, err, inl = production_sweep(vt, fe.vdd, v1 - v0, test_step_design(fe.env.get("cap") or "typ"))
        print(f"test_step = {step:.5f}")
        print(f"test_step_err_pct = {err:.3f}")
        print(f"test_inl_pct_fs = {inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
