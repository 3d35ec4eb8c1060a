"""IMPROX error budget: allocations first, then the first estimate from the design
values, then the figure each simulation measured (with its run), written to
docs/error-budget.md. The measured column holds only simulated figures; a figure that a
bench computes from a formula is labelled computed, and a figure over its allocation is
said to be over it.

    python3 -m improx.budget [--run build/signoff/improx/spec] [--out docs/error-budget.md]

Equations (architecture, "Budgets"; specification, requirement 2):
  gain          A = VDDA / C_AMP1 * C_SP / (2 C_AMP2)
  OTA1 white    sigma_V^2 = kT n_f / (beta C_L) sampled on C_SP, twice (CDS):
                sigma_C = sqrt(2) sigma_V C_AMP1 / VDDA / sqrt(N)
  VCM           sigma_C = sqrt(2) (C_X + C_bal) sqrt(kT / C_VCM) / VDDA / sqrt(N)
  kT/C          bridge: q^2 = 4 kT (C_X + C_bal) a sample; C_SP11/12: kT/C_SP at OUT1 level;
                C_SP21/22: kT/C_SP2 at the output: all input-referred and / sqrt(N)
  CSA2 and DDA  sigma_out / A / sqrt(N)
  flicker       sigma_V^2 = K / beta^2 * integral 4 sin^2(pi f T_d) / f df (1 Hz .. f_u)
"""
import argparse
import math
import os
import re

K_T = 1.380649e-23 * 300.0

DESIGN = dict(vdda=1.2, c_amp1=3e-12, c_sp=2e-12, c_amp2=2e-12, c_sp2=1e-12, c_x=20e-12,
              c_bal=20e-12, c_vcm=10e-12, c_l=5e-12, n_f=4.0 / 3.0, n_avg=30,
              f_s=30e3, t_d=26 / 1.92e6, k_flicker=(100e-9) ** 2 * 1e3, f_u=1e6,
              out_csa2_dda=200e-6)

# allocations in fF rms (500 Hz band) and the figure beside each: (kind, bench.figure) with
# kind "measured" (a simulation), "inside" (not separable: held in another line's figure)
# or "computed" (the bench prints it from a formula, no simulation).
# .noise cannot separate every line: the held difference of the Ph2 and Ph4 samples
# (noise.ota1_ff) holds OTA1's white and flicker noise after CDS, VCM, the bridge's
# Ph2/Ph4 switches and C_SP11/12.
NOISE = [
    ("OTA1 white noise (noise gain ~15, sampled twice)", 0.5, ("measured", "noise.ota1_ff")),
    ("VCM divider (kT/C of 10 pF through C_X + C_bal)", 0.4, ("inside", "noise.ota1_ff")),
    ("kT/C of bridge, C_SP11/12 and C_SP21/22", 0.3, ("computed", "noise.ktc_bridge_ff")),
    ("CSA2 (with RST2 kT/C) and DDA white noise", 0.5, ("measured", "noise.csa2_dda_ff")),
    ("OTA1 flicker after CDS, bias", 0.3, ("inside", "noise.ota1_ff")),
]


def gain(d=DESIGN):
    return d["vdda"] / d["c_amp1"] * d["c_sp"] / (2 * d["c_amp2"])


def noise_estimates(d=DESIGN):
    """First estimates of each noise line in fF rms in the 500 Hz band."""
    root_n = math.sqrt(d["n_avg"])
    beta = d["c_amp1"] / (d["c_x"] + d["c_bal"] + d["c_amp1"])
    a = gain(d)
    ota1 = math.sqrt(K_T * d["n_f"] / (beta * d["c_l"]))
    ota1_c = math.sqrt(2) * ota1 * d["c_amp1"] / d["vdda"] / root_n
    vcm_c = math.sqrt(2) * (d["c_x"] + d["c_bal"]) * math.sqrt(K_T / d["c_vcm"]) / d["vdda"] / root_n
    bridge = math.sqrt(4 * K_T * (d["c_x"] + d["c_bal"])) / d["vdda"]
    sp1 = math.sqrt(2 * K_T / d["c_sp"]) * d["c_amp1"] / d["vdda"]
    sp2 = math.sqrt(2 * K_T / d["c_sp2"]) / a
    ktc = math.sqrt(bridge ** 2 + sp1 ** 2 + sp2 ** 2) / root_n
    csa2 = d["out_csa2_dda"] / a / root_n
    # integral of 4 sin^2(pi f T_d)/f from 1 Hz to f_u, by the trapezoid rule on a log grid
    n = 4000
    lo, hi = 0.0, math.log(d["f_u"])
    acc = 0.0
    for i in range(n + 1):
        f = math.exp(lo + (hi - lo) * i / n)
        w = (0.5 if i in (0, n) else 1.0) * 4 * math.sin(math.pi * f * d["t_d"]) ** 2
        acc += w * (hi - lo) / n          # df / f = d(ln f)
    flick = math.sqrt(d["k_flicker"] * acc) / beta
    flick_c = flick * d["c_amp1"] / d["vdda"] / root_n
    return [x * 1e15 for x in (ota1_c, vcm_c, ktc, csa2, flick_c)]


OFFSET = [
    ("DDA offset 8.5 mV (3 sigma, degenerated pairs) / A", 42.5, "offset.offset_ff (whole)"),
    ("H-bridge injection mismatch (symmetric bridge)", 20.0, "offset.offset_ff (whole)"),
    ("CSA2 reset injection", 20.0, "offset.offset_ff (whole)"),
    ("nominal-code quantisation", 50.0, "offset.offset_ff (whole)"),
]

POWER = [("OTA1", 60), ("OTA2", 18), ("DDA", 24), ("bias and VCM", 20),
         ("bridge charging", 2), ("drivers and sequencer", 10)]


def measured(run_dir):
    """Figures that the benches printed in one signoff run folder (BENCH/CORNER/*.log
    lines "name = number"): {bench.figure: [(corner, value), ...]} and the folder's name."""
    if not run_dir:
        return {}, None
    if not os.path.isdir(run_dir):
        raise FileNotFoundError(f"no run folder {run_dir}")
    out = {}
    line = re.compile(r"^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")
    for bench in sorted(os.listdir(run_dir)):
        bdir = os.path.join(run_dir, bench)
        if not os.path.isdir(bdir):
            continue
        for corner in sorted(os.listdir(bdir)):
            for log in ("command.log", "post.log", "run.log"):
                path = os.path.join(bdir, corner, log)
                if not os.path.isfile(path):
                    continue
                with open(path, encoding="utf-8", errors="replace") as f:
                    for text in f:
                        m = line.match(text.strip())
                        if m:
                            out.setdefault(f"{bench}.{m.group(1)}", []).append((corner, float(m.group(2))))
    if not out:
        raise ValueError(f"{run_dir} holds no printed figures")
    return out, os.path.relpath(run_dir)


def over(vals, alloc, magnitude=True):
    """The figures of vals [(corner, value)] over alloc, said plainly ("" if none)."""
    bad = [(c, v) for c, v in vals if (abs(v) if magnitude else v) > alloc]
    if not bad:
        return ""
    return "; **over its allocation of %g** at %s" % (
        alloc, ", ".join(f"{c} ({v:.3g})" for c, v in bad))


def mean_3sigma(vals):
    """Mean - 3 sigma and mean + 3 sigma (sample sigma) of [(sample, value)]; two or more needed."""
    x = [v for _, v in vals]
    if len(x) < 2:
        raise ValueError("mean and sigma need two samples or more")
    m = sum(x) / len(x)
    sd = math.sqrt(sum((v - m) ** 2 for v in x) / (len(x) - 1))
    return m - 3 * sd, m + 3 * sd


def render(run_dir=None, label=None, view="extracted leaves"):
    figs, run = measured(run_dir)
    run = label or run
    est = noise_estimates()
    a = gain() * 1e-15 * 1e3
    lines = ["# IMPROX error budget", "",
             "Generated by `python3 -m improx.budget` (improx/budget.py); do not edit by hand.",
             "Allocations come first; the estimate is the design-value arithmetic of the",
             "generator; the measured column names the run that made each figure"
             + (f" ({run}, {view})." if run else " (none yet: no run was given)."), "",
             f"Gain A = VDDA/C_AMP1 * C_SP/(2 C_AMP2) = {a:.3f} mV/fF at the typical corner.", "",
             "## Noise, input-referred, 500 Hz band (average of 30 held samples)", "",
             "| contributor | allocation (fF rms) | estimate (fF rms) | measured (.noise estimate) or as labelled |",
             "|---|---|---|---|"]

    def meas(key, alloc=None):
        vals = figs.get(key)
        if not vals:
            return "not measured yet"
        text = ", ".join(f"{v:.3g} ({c})" if c else f"{v:.3g}" for c, v in vals)
        return text + (over(vals, alloc) if alloc is not None else "")

    def cell(kind, key, alloc):
        if kind == "inside":
            return f"not measured alone: inside {key} (not separable by .noise)"
        if kind == "computed":
            vals = figs.get(key)
            if not vals:
                return "computed, no run yet"
            return ("computed, not simulated: " + ", ".join(f"{v:.3g} ({c})" for c, v in vals)
                    + f" ({key}, from 4 kT (C_X + C_bal); C_SP11/12 inside noise.ota1_ff, "
                    + "C_SP21/22 inside noise.csa2_dda_ff)" + over(vals, alloc))
        return meas(key, alloc)
    for (name, alloc, (kind, key)), e in zip(NOISE, est):
        lines.append(f"| {name} | {alloc} | {e:.3f} | {cell(kind, key, alloc)} |")
    rss_a = math.sqrt(sum(x[1] ** 2 for x in NOISE))
    rss_e = math.sqrt(sum(x ** 2 for x in est))
    lines += [f"| total (RSS) | {rss_a:.2f} (stretch 1, limit 2) | {rss_e:.3f} | "
              f"{meas('noise.noise_ff_est', rss_a)} (with the bridge's kT/C computed) |", "",
              "noise.ota1_ff is the held difference of the Ph2 and Ph4 samples: OTA1's white and",
              "flicker noise after CDS, VCM, the bridge's Ph2/Ph4 switches and C_SP11/12 together.",
              "noise.ktc_bridge_ff is the kT/C that the rail switches leave on C_X and C_bal, which",
              "a static .noise cannot see: the bench prints it from its formula, so it is computed,",
              "not measured. C_SP21/22 are inside noise.csa2_dda_ff.", "",
              "## Offset against the offset rows", "",
              "| contributor | allocation (fF) | measured |", "|---|---|---|"]
    for name, alloc, key in OFFSET:
        lines.append(f"| {name} | {alloc} | in {key}, not separated |")
    off_alloc = sum(x[1] for x in OFFSET)
    pre = figs.get("offset.offset_ff")
    if pre and len(pre) >= 2:
        lo, hi = mean_3sigma(pre)
        pre_text = (f"mean ± 3 sigma {lo:.1f} … {hi:.1f} of {len(pre)} samples"
                    + over([("mean ± 3 sigma", lo), ("mean ± 3 sigma", hi)], off_alloc)
                    + "; samples: " + meas("offset.offset_ff"))
    else:
        pre_text = meas("offset.offset_ff")
    lines += [f"| sum (limit 150 fF at 3 sigma before trim) | {off_alloc:.1f} | {pre_text} |",
              f"| after trim: LSB/2 = 55 fF at cap wcs (limit 80 fF) | 55 | {meas('trim.offset_ff', 55)} |", "",
              "## Power at the typical corner", "",
              "| block | allocation (uW) |", "|---|---|"]
    for name, p in POWER:
        lines.append(f"| {name} | {p} |")
    p_alloc = sum(p for _, p in POWER)
    lines += [f"| total (limit 250 uW) | {p_alloc} ; measured {meas('power.p_active_uw', p_alloc)} |", "",
              "Power-down at ff_hot, VDDA pin: 620 nA allocated (OTA1 200, OTA2 100, DDA 100, bias 100,",
              f"switches and bank 100, IBIAS pin 20); measured {meas('pd.i_pd_na', 620)} nA.", "",
              "## Settling and wake-up", "",
              "| item | budget | measured |", "|---|---|---|",
              "| CSA1 in Ph2: tau = C_L,eff / (beta gm1) = 5 pF / (0.065 * 300 uS) | 0.26 us (<= 0.6 us) | see ota1 and stab_csa1 |",
              "| H-bridge Ph1: R_on <= 25 kohm against 20 pF | 0.5 us, 12 tau in 6.25 us | in whole |",
              f"| wake-up: bias and VCM 30 us, first held sample ~65 us, VALID ~98 us | <= 150 us | {meas('wakeup.t_wake_us', 150)} |",
              ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", help="a signoff run's spec folder (build/signoff/improx/spec) whose printed figures fill the measured column")
    ap.add_argument("--label", help="how the docs name that run (default: its folder)")
    ap.add_argument("--view", default="extracted leaves",
                    help="what that run simulated: extracted leaves (csa1_core, balbank, csa2, dda and "
                         "bias drawn and extracted), extracted core, or schematic")
    ap.add_argument("--out", default="docs/error-budget.md")
    args = ap.parse_args(argv)
    text = render(args.run, args.label, args.view)
    with open(args.out, "w", encoding="utf-8") as f:
        f.write(text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
