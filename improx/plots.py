"""The datasheet curves, drawn from the files that one signoff run left in its folders.

    python3 -m improx.plots [--run build/signoff/improx/spec] [--out docs/img]

Writes transfer_tt.png (held output against electrode change, bench inl at tt, with the
residual from the least-squares line), trim_search.png (the readings of the trim search of
bench whole at each corner) and noise_tt.png (the output noise densities of bench noise at
tt). Every figure names its view (--view: extracted core by default, csa1_core drawn and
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


def main(argv=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default="build/signoff/improx/spec")
    ap.add_argument("--out", default="docs/img")
    ap.add_argument("--view", default="extracted core")
    args = ap.parse_args(argv)
    view = args.view
    os.makedirs(args.out, exist_ok=True)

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

    # noise densities at tt
    fig, ax = plt.subplots(figsize=(5, 3.2))
    for name, label in (("ph2", "OUT1, Ph2 sampling"), ("ph4", "OUT1 - X, Ph4 sampling"),
                        ("amp", "OUT2, AMP"), ("rst", "OUT2, reset"), ("hold", "VOUT, hold")):
        data = np.loadtxt(os.path.join(args.run, "noise", "tt", f"psd_{name}.dat"), ndmin=2)
        ax.loglog(data[:, 0], data[:, 1], label=label)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (V/sqrt(Hz))")
    ax.set_title(f"bench noise, tt, {view} (.noise of held phases)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(args.out, "noise_tt.png"), dpi=90)
    plt.close(fig)
    print(f"wrote {args.out}/transfer_tt.png, trim_search.png, noise_tt.png")


if __name__ == "__main__":
    main()
