"""Bench wakeup: time from power-down release until VOUT stays within 1 % FS, worse of two sleeps."""
import os
import sys

import numpy as np

from improx.fit import span, wake_time
from improx.frontend import N_STEPS, T_CYCLE, T_RELEASE, FrontEnd

N_RECORD = 5          # cycles recorded after each release: 167 us, beyond the 150 us limit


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
        # the electrode changes while the IP sleeps: the held capacitors still carry the
        # +1 pF samples, so the output has a whole full scale to travel
        fe.set_step(0)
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
        # PD high from the operating point on: VCM, C_SP21, C_SP22 and every held node where
        # leakage and the bench's 1 Tohm shunts leave them after a long sleep
        fe.set_pd(True)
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
    # the mean of the record's last 2 %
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
    # each final value less v0: the output came back to the +0 pF level
    print(f"final_err_mv = {abs(err_short) * 1e3:.3f}")
    print(f"final_err_long_mv = {abs(err_long) * 1e3:.3f}")
    print(f"t_wake_short_us = {tw_short * 1e6:.3f}")
    print(f"t_wake_long_us = {tw_long * 1e6:.3f}")
    print(f"t_wake_us = {max(tw_short, tw_long) * 1e6:.3f}")
    # the datasheet's wake-up curve; no figure is read from it
    write_records(os.path.join(os.environ["SIGNOFF_DIR"], "wakeup_vout.csv"),
                  [("short", t, v, t_rel), ("long", t2, v2, t_rel2)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
