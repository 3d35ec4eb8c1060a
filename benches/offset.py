"""Bench offset: input-referred offset before trim at the nominal code, one mismatch sample."""
import sys

from improx.fit import offset_extract
from improx.frontend import N_STEPS, FrontEnd


def main():
    fe = FrontEnd("offset", cx=20e-12)
    try:
        vref = fe.vdd / 2
        fe.start()          # nominal code n = 64 (C_bal = 20.0 pF), 20 pF electrode
        # the second cycle after release: within 3 uV of the third at tt (design notes, "CI time")
        v0 = fe.held()
        fe.set_step(N_STEPS)
        v1 = fe.held()
    finally:
        fe.close()
    off, gain = offset_extract(v0, v1, N_STEPS * 0.1e-12, vref)
    print(f"gain_mv_per_ff = {gain * 1e-12:.5f}")
    print(f"offset_ff = {off * 1e15:.3f}")     # signed: the row has both limits


if __name__ == "__main__":
    sys.exit(main())
