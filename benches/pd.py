"""Bench pd: current into the VDDA pin in power-down, from a transient."""
import sys

from improx.frontend import FrontEnd
from improx.trim import N_NOMINAL


def main():
    fe = FrontEnd("pd", cx=20e-12)
    try:
        fe.set_code(N_NOMINAL)
        fe.set_step(0)
        fe.set_pd(True)                 # PD high from t = 0, CLK running
        # a transient, not an operating point: a failed one silently becomes a transient
        # one and leaves latches undecided
        fe.run_to(60e-6)
        s = fe.s
        s.cmd("meas tran ia avg i(vdda) from=40u to=60u")
        s.cmd("meas tran id avg i(vddd) from=40u to=60u")
        ia, idd = s.value("ia"), s.value("id")
    finally:
        fe.close()
    print(f"i_vddd_pd_na = {abs(idd) * 1e9:.3f}")
    print(f"i_pd_na = {abs(ia) * 1e9:.3f}")      # magnitude: the row has only a max
    return 0


if __name__ == "__main__":
    sys.exit(main())
