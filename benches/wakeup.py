"""Bench wakeup: wake-up from power-down release, two ways, the worse taken.

Short sleep (first session): trim search at cx = 20 pF; held output at +0 pF (v0, the
search's own cycle at the code found) and at +1 pF (v1, which gives the full scale of this
run); then power-down for 20 us, during which the electrode goes back to +0 pF, and
release. The held capacitors still carry the
+1 pF samples, so the output has a whole full scale to travel.

Long sleep (second session): the code found by the first, electrode at +0 pF, and the
transient starts from the circuit's power-down operating point (PD high when the operating
point is solved: VCM, C_SP21, C_SP22 and every held node where leakage, and the bench's
1 Tohm shunts, leave them after a long sleep); PD is released at 5 us.

t_wake_us is the time from release until the held VOUT stays within 1 % of full scale of
its final value (final: the mean of the last part of a record of 5 cycles, 167 us, after
release, which outlasts the 150 us limit), the worse of the two. Prints t_wake_us, t_wake_short_us, t_wake_long_us, fs_mv, and
final_err_mv, final_err_long_mv (each final value less v0: the output came back to the
+0 pF level).

Writes wakeup_vout.csv in $SIGNOFF_DIR for the datasheet's wake-up curve: both records,
VOUT from 1 us before release to the end of the record, on a 50 ns grid (linear
interpolation of the transient's points), time from release; no figure is read from it.
"""
import os
import sys

import numpy as np

from improx.fit import span, wake_time
from improx.frontend import N_STEPS, T_CYCLE, T_RELEASE, FrontEnd

N_RECORD = 5          # cycles recorded after each release


def short_sleep():
    fe = FrontEnd("wakeup", cx=20e-12)
    try:
        # v0: the search's own cycle at code n, within ~0.25 mV of settled (0.1 % of the
        # full scale that it sets; the wake-up tolerance is 1 %)
        n, v0, _ = fe.start_trimmed()
        fe.set_step(N_STEPS)
        v1 = fe.held()
        fe.set_pd(True)
        fe.run_to(fe.t + 2e-6)
        fe.set_step(0)                  # the electrode changes while the IP sleeps
        fe.run_to(fe.t + 18e-6)
        fe.set_pd(False)
        t_rel = fe.t
        fe.run_to(t_rel + N_RECORD * T_CYCLE)
        t, v = fe.waveform("v(vout)", t_rel - 1e-6)
    finally:
        fe.close()
    return n, v0, span(v0, v1), t_rel, t, v


def long_sleep(n):
    fe = FrontEnd("wakeup_long", cx=20e-12)
    try:
        fe.set_code(n)
        fe.set_step(0)
        fe.set_pd(True)                 # PD high from the operating point on
        fe.run_to(T_RELEASE)
        fe.set_pd(False)
        t_rel = fe.t
        fe.run_to(t_rel + N_RECORD * T_CYCLE)
        t, v = fe.waveform("v(vout)", 0.0)
    finally:
        fe.close()
    return t_rel, t, v


def write_records(path, records, step=50e-9):
    """records: (name, t, v, t_rel) each; one CSV of record, t_s (from release), vout_v."""
    with open(path, "w", encoding="utf-8") as f:
        f.write("record,t_s,vout_v\n")
        for name, t, v, t_rel in records:
            grid = np.arange(max(t[0], t_rel - 1e-6), t[-1], step)
            for tg, vg in zip(grid, np.interp(grid, t, v)):
                f.write(f"{name},{tg - t_rel:.9g},{vg:.7f}\n")


def final_value(t, v, t_rel):
    return v[t >= t[-1] - 0.02 * (t[-1] - t_rel)].mean()


def main():
    n, v0, fs, t_rel, t, v = short_sleep()
    if not fs > 0:
        print(f"full scale {fs} V is not positive", file=sys.stderr)
        return 1
    tw_short = wake_time(t, v, t_rel, fs)
    err_short = final_value(t, v, t_rel) - v0
    t_rel2, t2, v2 = long_sleep(n)
    tw_long = wake_time(t2, v2, t_rel2, fs)
    err_long = final_value(t2, v2, t_rel2) - v0
    print(f"code = {n}")
    print(f"fs_mv = {fs * 1e3:.3f}")
    print(f"final_err_mv = {abs(err_short) * 1e3:.3f}")
    print(f"final_err_long_mv = {abs(err_long) * 1e3:.3f}")
    print(f"t_wake_short_us = {tw_short * 1e6:.3f}")
    print(f"t_wake_long_us = {tw_long * 1e6:.3f}")
    print(f"t_wake_us = {max(tw_short, tw_long) * 1e6:.3f}")
    write_records(os.path.join(os.environ["SIGNOFF_DIR"], "wakeup_vout.csv"),
                  [("short", t, v, t_rel), ("long", t2, v2, t_rel2)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
