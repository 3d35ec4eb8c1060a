"""Bench trim: offset after the bench's search of the trim code, at the electrode value
that the row sets (cx = 17, 20, 23 pF), whole circuit with the sequencer acting.

Prints offset_ff: held VOUT - VDDA/2 at the code found, divided by the gain that the
same run measures with a 1 pF step (signed, fF), and code.
"""
import os
import sys

from improx.fit import offset_extract
from improx.frontend import N_STEPS, FrontEnd, si


def main():
    cx = si(os.environ.get("SIGNOFF_CX", "20p"))
    fe = FrontEnd("trim", cx=cx)
    try:
        vref = fe.vdd / 2
        n, _, log = fe.start_trimmed()
        v0 = fe.held()                  # a fresh cycle at code n, settled
        fe.set_step(N_STEPS)
        v1 = fe.held()
    finally:
        fe.close()
    print(f"search: {' '.join(f'{c}:{x * 1e3:+.1f}mV' for c, x in log)}")
    off, gain = offset_extract(v0, v1, N_STEPS * 0.1e-12, vref)
    print(f"code = {n}")
    print(f"gain_mv_per_ff = {gain * 1e-12:.5f}")
    print(f"offset_ff = {off * 1e15:.3f}")


if __name__ == "__main__":
    sys.exit(main())
