"""Bench inl: trim search at 20 pF, then 11 electrode steps 0 .. 1 pF in one transient; INL."""
import sys

import numpy as np

from improx.fit import gain_fit, inl_fit
from improx.frontend import C_STEP, N_STEPS, FrontEnd


def main():
    fe = FrontEnd("inl", cx=20e-12)
    try:
        n, _, _ = fe.start_trimmed()
        v = []
        for k in range(N_STEPS + 1):    # +0 pF in a fresh cycle at code n, then each step
            fe.set_step(k)
            v.append(fe.held())
    finally:
        fe.close()
    dc = np.arange(N_STEPS + 1) * C_STEP
    gain, _ = gain_fit(dc, v)
    inl, resid = inl_fit(dc, v)     # largest distance from the least-squares line, % of its full scale
    print("held: " + " ".join(f"{x:.6f}" for x in v))
    print(f"code = {n}")
    print(f"gain_mv_per_ff = {gain * 1e-12:.5f}")
    print(f"inl_pct_fs = {inl:.4f}")


if __name__ == "__main__":
    sys.exit(main())
