"""Bench wakeup: trim search at cx = 20 pF, electrode at +1 pF, then power-down for
20 us and release; the time from release until the held VOUT stays within 1 % of full
scale of its final value (final: mean of the last part of a record of 8 cycles).

Prints t_wake_us and fs_mv (the full scale that the same run measured with the 1 pF step).
"""
import sys

from improx.fit import span, wake_time
from improx.frontend import N_STEPS, T_CYCLE, FrontEnd


def main():
    fe = FrontEnd("wakeup", cx=20e-12)
    try:
        fe.start_trimmed()
        v0 = fe.held()
        fe.set_step(N_STEPS)
        v1 = fe.held()
        fs = span(v0, v1)
        fe.set_pd(True)
        fe.run_to(fe.t + 20e-6)
        fe.set_pd(False)
        t_rel = fe.t
        fe.run_to(t_rel + 8 * T_CYCLE)
        t, v = fe.waveform("v(vout)", t_rel - 1e-6)
    finally:
        fe.close()
    if not fs > 0:
        print(f"full scale {fs} V is not positive", file=sys.stderr)
        return 1
    tw = wake_time(t, v, t_rel, fs)
    print(f"fs_mv = {fs * 1e3:.3f}")
    print(f"t_wake_us = {tw * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
