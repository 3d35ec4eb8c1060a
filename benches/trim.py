"""Bench trim: offset after the bench's search of the trim code at the electrode value that
the row sets (cx = 17, 20, 23 pF); at 20 pF also the production test sweep."""
import os
import sys

from improx.fit import offset_extract, production_sweep, test_step_design
from improx.frontend import N_STEPS, N_TEST, FrontEnd, si

CX_TEST = 20e-12          # the test rows' electrode: the middle of the load-board range


def main():
    cx = si(os.environ.get("SIGNOFF_CX", "20p"))
    sweep = abs(cx - CX_TEST) < 1e-15
    fe = FrontEnd("trim", cx=cx)
    try:
        vref = fe.vdd / 2
        n, _, log = fe.start_trimmed()
        v0 = fe.held()                  # a fresh cycle at code n, settled; TEST = 0
        vt = [v0]
        if sweep:
            # TEST 1 .. 7 upward, one cycle a code: each sample carries the same small
            # memory of a 125 fF change, and none of the 1 pF step, which comes after
            for k in range(1, N_TEST):
                fe.set_test(k)
                vt.append(fe.held())
            fe.set_test(0)
        fe.set_step(N_STEPS)
        v1 = fe.held()
    finally:
        fe.close()
    print(f"search: {' '.join(f'{c}:{x * 1e3:+.1f}mV' for c, x in log)}")
    off, gain = offset_extract(v0, v1, N_STEPS * 0.1e-12, vref)
    print(f"code = {n}")
    print(f"gain_mv_per_ff = {gain * 1e-12:.5f}")
    print(f"offset_ff = {off * 1e15:.3f}")
    if sweep:
        step, err, inl = production_sweep(vt, fe.vdd, v1 - v0, test_step_design(fe.env.get("cap") or "typ"))
        print(f"test_v: {' '.join(f'{v:.6f}' for v in vt)}")
        print(f"test_step = {step:.5f}")
        print(f"test_step_err_pct = {err:.3f}")
        print(f"test_inl_pct_fs = {inl:.4f}")


if __name__ == "__main__":
    sys.exit(main())
