"""The datasheet curves, drawn from the files that one signoff run left in its folders.

    python3 -m improx.plots [--run build/signoff/improx/spec] [--out docs/img]

Writes transfer_tt.png (held output against electrode change, bench inl at tt, with the
residual from the least-squares line), trim_search.png (the readings of the trim search of
bench whole at each corner), noise_tt.png (the output noise densities of bench noise at
tt, and beside them the spectrum of the model's one-second record of bench model at tt,
input-referred, against the .noise estimate) and wakeup_tt.png (VOUT after power-down release, bench wakeup at tt, both of its
records, with the 1 % of full scale band about each final value); --only draws one of
them. Every figure names its view (--view: extracted core by default, csa1_core drawn and
extracted with the other leaves schematic; or schematic) and its run folder in its title.
"""
import argparse
import os
import re

import numpy as np

from .fit import RecordError, inl_fit


def _log(path):
    with open(path, encoding="utf-8") as f:
        return f.read()


def _figure(text, name):
    m = re.search(rf"^{name} = ([-+0-9.eE]+)$", text, re.M)
    if not m:
        raise RecordError(f"no '{name} = ' line")
    return float(m.group(1))


def wakeup_plot(run, out, view, plt):
    """wakeup_tt.png: both release records of bench wakeup at tt, from its wakeup_vout.csv,
    with the 1 % of full scale band about each record's final value (the mean of its last
    2 %, as improx.fit.wake_time takes it) and the printed wake-up times."""
    folder = os.path.join(run, "wakeup", "tt")
    text = _log(os.path.join(folder, "command.log"))
    fs = _figure(text, "fs_mv") * 1e-3
    t_wake = {"short": _figure(text, "t_wake_short_us"), "long": _figure(text, "t_wake_long_us")}
    rec = np.genfromtxt(os.path.join(folder, "wakeup_vout.csv"), delimiter=",", names=True,
                        dtype=None, encoding="utf-8")
    labels = {"short": "after a 20 us sleep (electrode 1 pF -> 0 during it)",
              "long": "from the power-down operating point, electrode at +1 pF"}
    fig, ax = plt.subplots(figsize=(5.6, 3.4))
    for k, name in enumerate(("short", "long")):
        sel = rec["record"] == name
        if sel.sum() < 10:
            raise RecordError(f"wakeup_vout.csv: no {name} record")
        t, v = rec["t_s"][sel], rec["vout_v"][sel]
        final = v[t >= t[-1] - 0.02 * t[-1]].mean()
        color = f"C{k}"
        ax.plot(t * 1e6, v, color=color, lw=1.0,
                label=f"{labels[name]}: {t_wake[name]:.1f} us")
        ax.axhspan(final - 0.01 * fs, final + 0.01 * fs, color=color, alpha=0.15, lw=0)
        ax.axvline(t_wake[name], color=color, lw=0.7, ls="--")
    ax.axvline(150, color="C3", lw=0.8, ls=":", label="limit 150 us")
    ax.set_xlabel("time from PD release (us)")
    ax.set_ylabel("VOUT (V)")
    ax.set_title(f"bench wakeup, tt, {view}: VOUT after PD release\n"
                 f"(bands: final value +-1 % of the {fs * 1e3:.1f} mV full scale)", fontsize=9)
    ax.legend(fontsize=7, loc="best")
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "wakeup_tt.png"), dpi=90)
    plt.close(fig)


def _welch(x, fs, nseg):
    """One-sided power density of x (unit^2/Hz) by Welch's method: Hann windows of nseg
    samples, half overlapping."""
    from scipy.signal import welch
    return welch(x, fs=fs, nperseg=nseg)


def main(argv=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default="build/signoff/improx/spec")
    ap.add_argument("--out", default="docs/img")
    ap.add_argument("--view", default="extracted core")
    ap.add_argument("--only", choices=["wakeup"], help="draw this figure alone")
    args = ap.parse_args(argv)
    view = args.view
    os.makedirs(args.out, exist_ok=True)
    if args.only == "wakeup":
        wakeup_plot(args.run, args.out, view, plt)
        print(f"wrote {args.out}/wakeup_tt.png")
        return

    # transfer and INL at tt
    text = _log(os.path.join(args.run, "inl", "tt", "command.log"))
    m = re.search(r"^held: (.*)$", text, re.M)
    if not m:
        raise RecordError("inl at tt: no 'held:' line")
    v = np.array([float(x) for x in m.group(1).split()])
    dc = np.arange(v.size) * 0.1
    inl, resid = inl_fit(dc * 1e-12, v)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    a1.plot(dc, (v - v[0]) * 1e3, "o-")
    a1.set_ylabel("held VOUT - VOUT(0) (mV)")
    a1.set_title(f"bench inl, tt, {view}: INL {inl:.3f} % FS (printed held values)", fontsize=9)
    a1.grid(True, alpha=0.3)
    a2.plot(dc, resid * 1e3, "s-")
    a2.set_ylabel("residual (mV)")
    a2.set_xlabel("electrode change (pF)")
    a2.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(args.out, "transfer_tt.png"), dpi=90)
    plt.close(fig)

    # trim search of bench whole
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for corner in ("tt", "ss_cold", "ff_hot"):
        path = os.path.join(args.run, "whole", corner, "command.log")
        if not os.path.exists(path):
            continue
        m = re.search(r"^search: (.*)$", _log(path), re.M)
        if not m:
            continue
        pts = [re.fullmatch(r"(\d+):([-+0-9.]+)mV", x).groups() for x in m.group(1).split()]
        ax.plot(range(1, len(pts) + 1), [int(c) for c, _ in pts], "o-", label=corner)
    ax.set_xlabel("CDS cycle of the search")
    ax.set_ylabel("trim code n")
    ax.set_title(f"bench whole, trim search at cx = 20 pF, {view}", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(args.out, "trim_search.png"), dpi=90)
    plt.close(fig)

    # noise at tt: the .noise densities of bench noise, and beside them the spectrum of the
    # model's one-second record (bench model), input-referred, against the .noise estimate
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(9, 3.4))
    for name, label in (("ph2", "OUT1, Ph2 sampling"), ("ph4", "OUT1 - X, Ph4 sampling"),
                        ("amp", "OUT2, AMP"), ("rst", "OUT2, reset"), ("hold", "VOUT, hold")):
        data = np.loadtxt(os.path.join(args.run, "noise", "tt", f"psd_{name}.dat"), ndmin=2)
        ax.loglog(data[:, 0], data[:, 1], label=label)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (V/sqrt(Hz))")
    ax.set_title(f"bench noise, tt, {view}:\n.noise of the held phases", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(True, which="both", alpha=0.3)
    mdir = os.path.join(args.run, "model", "tt")
    mtext = _log(os.path.join(mdir, "command.log"))
    gain = _figure(mtext, "gain_model_mv_per_ff") * 1e12          # V/F
    est = _figure(mtext, "noise_ff_est")
    n1s = _figure(mtext, "noise_ff_1s")
    rec = np.loadtxt(os.path.join(mdir, "model_noise.txt"), ndmin=1)
    if rec.size < 3000:
        raise RecordError("model_noise.txt: record too short")
    f, psd = _welch((rec - rec.mean()) / gain * 1e15, 30e3, 1024)
    bx.loglog(f[1:], np.sqrt(psd[1:]), lw=0.8, label="model, 1 s record (30,000 held samples)")
    bx.axhline(est / np.sqrt(500.0), color="C3", ls="--", lw=1,
               label=f".noise estimate {est:.2f} fF rms in 500 Hz, as white")
    bx.axvline(500, color="k", ls=":", lw=0.8)
    bx.set_xlabel("frequency (Hz)")
    bx.set_ylabel("held output, input-referred (fF/sqrt(Hz))")
    bx.set_title(f"bench model, tt, model: {n1s:.2f} fF rms in 500 Hz\n"
                 f"(means of 30 held samples)", fontsize=9)
    bx.legend(fontsize=7, loc="lower left")
    bx.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(args.out, "noise_tt.png"), dpi=90)
    plt.close(fig)
    wakeup_plot(args.run, args.out, view, plt)
    print(f"wrote {args.out}/transfer_tt.png, trim_search.png, noise_tt.png, wakeup_tt.png")


if __name__ == "__main__":
    main()
