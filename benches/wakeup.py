"""Bench wakeup: trim search at cx = 20 pF; held output at +0 pF (v0) and at +1 pF (v1,
which gives the full scale of this run); then power-down for 20 us, during which the
electrode goes back to +0 pF, and release. The held capacitors still carry the +1 pF
samples, so the output has a whole full scale to travel: t_wake_us is the time from the
release until the held VOUT stays within 1 % of full scale of its final value (final:
the mean of the last part of a record of 8 cycles after release).

Prints t_wake_us, fs_mv, and final_err_mv (final value less v0: the output came back to
the +0 pF level).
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
        fe.run_to(fe.t + 2e-6)
        fe.set_step(0)                  # the electrode changes while the IP sleeps
        fe.run_to(fe.t + 18e-6)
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
    final = v[t >= t[-1] - 0.02 * (t[-1] - t_rel)].mean()
    print(f"fs_mv = {fs * 1e3:.3f}")
    print(f"final_err_mv = {abs(final - v0) * 1e3:.3f}")
    print(f"t_wake_us = {tw * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
