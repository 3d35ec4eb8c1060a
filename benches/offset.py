"""Bench offset: input-referred offset before trim, at the nominal code (n = 64,
C_bal = 20.0 pF) against a 20 pF electrode, for the mismatch sample that signoff draws
(SIGNOFF_SEED). Whole circuit with the sequencer acting: release, the first held sample,
then the second as the +0 pF sample (within 3 uV of the third at tt, design notes, "CI
time"), then a 1 pF step and one more cycle for the gain.

Prints offset_ff (signed) and gain_mv_per_ff.
"""
import sys

from improx.fit import offset_extract
from improx.frontend import N_STEPS, FrontEnd


def main():
    fe = FrontEnd("offset", cx=20e-12)
    try:
        vref = fe.vdd / 2
        fe.start()
        v0 = fe.held()      # the second cycle after release: within 3 uV of the third
        fe.set_step(N_STEPS)
        v1 = fe.held()
    finally:
        fe.close()
    off, gain = offset_extract(v0, v1, N_STEPS * 0.1e-12, vref)
    print(f"gain_mv_per_ff = {gain * 1e-12:.5f}")
    print(f"offset_ff = {off * 1e15:.3f}")


if __name__ == "__main__":
    sys.exit(main())
