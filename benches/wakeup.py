"""Bench wakeup: time from power-down release until VOUT stays within 1 % FS, worse of two
sleeps, and the first held sample after a long sleep against the later ones.

Prints (at this run's corner):
  t_wake_us          the worse of the two wake-up times (row wakeup)
  first_err_pct_fs   after a long sleep with the electrode at +1 pF, |first held sample -
                     settled held sample| in % of the full scale fs_mv, a magnitude (project
                     row first_sample); the settled sample is the mean of the third and fourth
                     held samples after release, at the same input
  first_err_mv       the same, signed, in mV (negative: the first sample lies low)
"""
import os
import sys

import numpy as np

from improx.fit import RecordError, span, wake_time
from improx.frontend import N_STEPS, T_CYCLE, T_RELEASE, FrontEnd

N_RECORD = 5          # cycles recorded after each release: 167 us, beyond the 150 us limit
N_HELD = 4            # held samples after the long sleep: the first ends 2 cycles after release
N_SETTLED = 2         # the last two of them make the settled value


def first_error(held, full_scale, n_settled=N_SETTLED):
    """First held sample after a release against the settled ones, at one input.

    held: the held samples in order from release (V); the settled value is the mean of the
    last n_settled of them, which must not include the first. Returns (signed error in V,
    magnitude in % of full_scale). Too few samples, a value that is not finite, or a full
    scale that is not positive is refused."""
    try:
        v = np.asarray(held, dtype=float)
    except (TypeError, ValueError) as err:
        raise RecordError(f"first sample: held samples are not numeric: {err}") from err
    if v.ndim != 1 or v.size < n_settled + 1 or n_settled < 1:
        raise RecordError(f"first sample: {v.size} held samples, at least {n_settled + 1} needed")
    if not np.all(np.isfinite(v)):
        raise RecordError("first sample: a held sample is not finite")
    if not (np.isfinite(full_scale) and full_scale > 0):
        raise RecordError("first sample: full scale must be positive")
    err = float(v[0] - v[-n_settled:].mean())
    return err, 100.0 * abs(err) / full_scale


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
    """PD high from the operating point on, with the electrode at +1 pF throughout: VCM,
    C_SP21, C_SP22 and every held node start where leakage and the bench's 1 Tohm shunts
    leave them after a long sleep, so the first samples travel the whole swing from the
    power-down level to the +1 pF level. Returns the release time, the waveform and the
    held samples from release on (N_HELD, the first two cycles after release)."""
    fe = FrontEnd("wakeup_long", cx=20e-12)
    try:
        fe.set_code(n)
        fe.set_step(N_STEPS)
        held = [fe.release()]            # PD until T_RELEASE, then the first held sample
        t_rel = T_RELEASE
        held += [fe.held() for _ in range(N_HELD - 1)]
        if fe.t < t_rel + N_RECORD * T_CYCLE:
            fe.run_to(t_rel + N_RECORD * T_CYCLE)
        t, v = fe.waveform("v(vout)", 0.0)
    finally:
        fe.close()
    return t_rel, t, v, held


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
    t_rel2, t2, v2, held = long_sleep(n)
    tw_long = wake_time(t2, v2, t_rel2, fs)
    # the long sleep ends at +1 pF: its final value against the short sleep's +1 pF sample
    err_long = final_value(t2, v2, t_rel2) - (v0 + fs)
    first_mv, first_pct = first_error(held, fs)
    print(f"code = {n}")
    print(f"fs_mv = {fs * 1e3:.3f}")
    # the short sleep's final value less v0 (back at the +0 pF level); the long sleep's less
    # the short sleep's +1 pF sample
    print(f"final_err_mv = {abs(err_short) * 1e3:.3f}")
    print(f"final_err_long_mv = {abs(err_long) * 1e3:.3f}")
    print("held samples after the long sleep (V): " + " ".join(f"{x:.6f}" for x in held))
    print(f"first_err_mv = {first_mv * 1e3:.4f}")
    print(f"first_err_pct_fs = {first_pct:.4f}")
    print(f"t_wake_short_us = {tw_short * 1e6:.3f}")
    print(f"t_wake_long_us = {tw_long * 1e6:.3f}")
    print(f"t_wake_us = {max(tw_short, tw_long) * 1e6:.3f}")
    # the datasheet's wake-up curve; no figure is read from it
    write_records(os.path.join(os.environ["SIGNOFF_DIR"], "wakeup_vout.csv"),
                  [("short", t, v, t_rel), ("long", t2, v2, t_rel2)])
    return 0


if __name__ == "__main__":
    sys.exit(main())
