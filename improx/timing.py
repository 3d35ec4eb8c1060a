"""The sequencer's timing diagrams, drawn from rtl/sequencer.sv as Icarus runs it.

    python3 -m improx.timing [--work build/timing] [--out docs/img]

Builds rtl/sequencer.sv from source with the small driver below (CLK 1.92 MHz, PD held
high, released between two CLK edges, three CDS cycles, then PD raised again between two
edges in Ph3 of the fourth), runs it in Icarus and reads the change list that the driver prints (one line per
change of an input or output, one per rising CLK edge) from --work. From it:

  timing_cycle.png  one CDS cycle, ticks 1..64, from a rising edge of P1 to the next:
                    P1 P24 S2 P3 S4 R1 R2 AMP S21 S22 VALID (the third cycle, VALID high)
  timing_pd.png     power-down and release: PD, CLK edges, PDA, R1, R2, P1, P3, AMP, S21,
                    VALID over the whole record, with the warm-up and cycle spans and
                    VALID's rise marked from the trace, and two close-ups (release; PD
                    raised)

Every level drawn is one that the RTL took in this run; a run that fails to build, prints
no trace, or leaves an output unknown after reset ends the script non-zero. The images
carry no date.
"""
import argparse
import os
import subprocess
import sys

import numpy as np

F_CLK = 1.92e6
T_TICK_NS = 1e9 / F_CLK
OUTS = ["P1", "P3", "P24", "S2", "S4", "AMP", "R1", "R2", "S21", "S22", "PDA", "VALID"]

def driver(name, stimulus):
    """An Icarus driver of rtl/sequencer.sv: CLK at 1.92 MHz from 0, one line 'E t' per rising
    CLK edge and one 'S t PD RST_N outputs' per change; stimulus, the body of its initial
    block on RST_N and PD (TCLK is the clock period in ns). Everything it prints is the
    RTL's own response to these inputs."""
    return rf"""
`timescale 1ns / 1ps
module {name};
  localparam real TCLK = 1.0e3 / 1.92;
  logic CLK, RST_N, PD;
  logic P1, P3, P24, S2, S4, AMP, R1, R2, S21, S22, PDA, VALID;
  sequencer dut (.*);

  initial CLK = 1'b0;
  always #(TCLK / 2) CLK = ~CLK;
  always @(posedge CLK) $display("E %0.3f", $realtime);
  always @(PD, RST_N, P1, P3, P24, S2, S4, AMP, R1, R2, S21, S22, PDA, VALID)
    $display("S %0.3f %b%b %b%b%b%b%b%b%b%b%b%b%b%b", $realtime, PD, RST_N,
             P1, P3, P24, S2, S4, AMP, R1, R2, S21, S22, PDA, VALID);
  initial begin
{stimulus}
  end
endmodule
"""


DRIVER = driver("timing_drv", """    RST_N = 1'b0;
    PD = 1'b1;
    #(2.0 * TCLK) RST_N = 1'b1;
    #(8.3 * TCLK) PD = 1'b0;                      // release between two edges
    #((2 + 64 + 3 * 64 + 31.5) * TCLK) PD = 1'b1; // PD in Ph3 of cycle 4, between edges
    #(10 * TCLK) $finish;""")


class TimingError(RuntimeError):
    """The RTL run could not be made or read."""


def run_rtl(root, work, text=DRIVER, name="timing_drv"):
    """Build and run a driver (module name, source text) with rtl/sequencer.sv; returns the
    path of its trace."""
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    drv = os.path.join(work, f"{name}.sv")
    with open(drv, "w", encoding="utf-8") as f:
        f.write(text)
    vvp = os.path.join(work, f"{name}.vvp")
    trace = os.path.join(work, f"{name}_trace.txt")
    for path in (vvp, trace):
        if os.path.exists(path):
            os.remove(path)
    cmd = ["iverilog", "-g2012", "-Wall", "-s", name, "-o", vvp,
           os.path.join(root, "rtl", "sequencer.sv"), drv]
    try:
        subprocess.run(cmd, check=True)
        with open(trace, "w", encoding="utf-8") as f:
            subprocess.run(["vvp", "-n", vvp], check=True, stdout=f, cwd=work)
    except (OSError, subprocess.CalledProcessError) as err:
        raise TimingError(f"Icarus run failed: {err}") from err
    return trace


def read_trace(path):
    """(edges, states): rising CLK edge times (ns), and the list of (t_ns, {signal: 0/1
    or None for x/z}) after each change."""
    edges, states = [], []
    names = ["PD", "RST_N"] + OUTS
    with open(path, encoding="utf-8") as f:
        for line in f:
            parts = line.split()
            if not parts or parts[0] not in ("E", "S"):
                continue
            if parts[0] == "E" and len(parts) == 2:
                edges.append(float(parts[1]))
            elif parts[0] == "S" and len(parts) == 4:
                bits = parts[2] + parts[3]
                if len(bits) != len(names):
                    raise TimingError(f"trace line not read: {line.strip()!r}")
                states.append((float(parts[1]),
                               {n: (int(b) if b in "01" else None) for n, b in zip(names, bits)}))
            else:
                raise TimingError(f"trace line not read: {line.strip()!r}")
    if len(edges) < 300 or not states:
        raise TimingError(f"trace {path}: {len(edges)} CLK edges and {len(states)} changes")
    return np.array(edges), states


def level(states, name, t):
    """The level of a signal at time t (the last change at or before t)."""
    value = None
    for ts, s in states:
        if ts > t:
            break
        value = s[name]
    return value


def step(states, name, t0, t1):
    """(t, v) of a signal from t0 to t1 as a step record; unknown levels are refused."""
    ts = [t0]
    vs = [level(states, name, t0)]
    for t, s in states:
        if t0 < t < t1 and s[name] != vs[-1]:
            ts.append(t)
            vs.append(s[name])
    ts.append(t1)
    vs.append(vs[-1])
    if any(v is None for v in vs):
        raise TimingError(f"{name} unknown between {t0} and {t1} ns")
    return np.array(ts), np.array(vs, dtype=float)


def changes(states, name, rising=True):
    out, prev = [], None
    for t, s in states:
        v = s[name]
        if prev is not None and v != prev and v == (1 if rising else 0):
            out.append(t)
        prev = v
    return out


def tick_levels(states, edges, name, first_edge):
    """The signal's level at the middle of each of the 64 ticks from first_edge on."""
    i0 = int(np.argmin(np.abs(edges - first_edge)))
    if i0 + 64 > edges.size:
        raise TimingError("trace ends inside the cycle")
    vals = [level(states, name, edges[i0 + k] + T_TICK_NS / 2) for k in range(64)]
    if any(v is None for v in vals):
        raise TimingError(f"{name} unknown inside the cycle")
    return np.array(vals, dtype=float)


def draw_cycle(states, edges, path):
    import matplotlib.pyplot as plt

    p1_rises = changes(states, "P1")
    if len(p1_rises) < 4:
        raise TimingError(f"{len(p1_rises)} cycles in the trace, 4 needed")
    start = p1_rises[2]                       # the third cycle: VALID already high
    rows = ["P1", "P24", "S2", "P3", "S4", "R1", "R2", "AMP", "S21", "S22", "VALID"]
    fig, ax = plt.subplots(figsize=(7.2, 3.9))
    x = np.arange(1, 66)
    for i, name in enumerate(rows):
        v = tick_levels(states, edges, name, start)
        y0 = (len(rows) - 1 - i) * 1.5
        ax.axhline(y0, color="0.8", lw=0.5, ls=":", zorder=0)        # the low level
        ax.step(x, np.append(v, v[-1]) * 0.9 + y0, where="post", lw=1.3, color="C0")
        ax.text(0.3, y0 + 0.3, name, ha="right", va="center", fontsize=8)
        # tick numbers at each edge of a high stretch
        hi = np.nonzero(v)[0]
        if v.all():
            ax.text(1.15, y0 + 0.45, "high", fontsize=6, va="center", color="C3")
        elif hi.size:
            runs = np.split(hi, np.nonzero(np.diff(hi) > 1)[0] + 1)
            for r in runs:
                ax.text(r[0] + 1 + 0.15, y0 + 0.45, f"{r[0] + 1}-{r[-1] + 1}", fontsize=6,
                        va="center", color="C3")
    for k in (1, 13, 14, 26, 27, 39, 40, 52, 53, 58, 61, 62, 65):
        ax.axvline(k, color="0.85", lw=0.6, zorder=0)
    ax.set_xlim(-2.5, 65.5)
    ax.set_ylim(-0.4, len(rows) * 1.5)
    ax.set_yticks([])
    ax.set_xticks([1, 14, 27, 40, 53, 58, 62])
    ax.tick_params(axis="x", labelsize=7)
    ax.set_xlabel(f"tick of the CDS cycle (1 tick = 1/1.92 MHz = {T_TICK_NS:.0f} ns; "
                  "a level is the one held through the tick)", fontsize=8)
    ax.set_title("One CDS cycle, drawn from rtl/sequencer.sv run in Icarus "
                 "(third cycle after release)", fontsize=9)
    for side in ("left", "right", "top"):
        ax.spines[side].set_visible(False)
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)


def draw_pd(states, edges, path):
    import matplotlib.pyplot as plt

    pd_falls = changes(states, "PD", rising=False)
    pd_rises = changes(states, "PD", rising=True)
    pda_falls = changes(states, "PDA", rising=False)
    valid_rises = changes(states, "VALID")
    p1_rises = changes(states, "P1")
    if not (pd_falls and pd_rises and pda_falls and valid_rises and len(p1_rises) >= 3):
        raise TimingError("the trace lacks a release, a warm-up, cycles or VALID")
    t_rel = pd_falls[0]
    t_pda, t_valid = pda_falls[0], valid_rises[0]
    t_cyc = p1_rises[:4]
    rows = ["PD", "CLK", "PDA", "R1", "R2", "P1", "P3", "AMP", "S21", "VALID"]
    pd_rises = [t for t in pd_rises if t > t_rel]
    if not pd_rises:
        raise TimingError("PD is not raised again after the release")
    t_pd = pd_rises[0]
    us = 1e-3
    z = t_rel                          # times drawn from the release

    def lanes(ax, t0, t1, full):
        for i, name in enumerate(rows):
            y0 = (len(rows) - 1 - i) * 1.5
            ax.axhline(y0, color="0.8", lw=0.5, ls=":", zorder=0)
            if name == "CLK":
                e = edges[(edges >= t0) & (edges <= t1)]
                if full:                       # rising edges only: 300 of them
                    ax.vlines((e - z) * us, y0, y0 + 0.9, lw=0.3, color="C0")
                else:                          # the driver's clock: high for the first half
                    near = edges[(edges > t0 - T_TICK_NS) & (edges <= t1)]
                    tt = np.clip([x for r in near for x in (r, r + T_TICK_NS / 2)], t0, t1)
                    vv = np.tile([1, 0], near.size)
                    tt = np.concatenate([[t0], tt, [t1]])
                    vv = np.concatenate([[0], vv, [vv[-1] if vv.size else 0]])
                    ax.step((tt - z) * us, vv * 0.9 + y0, where="post", lw=0.8, color="C0")
            else:
                t, v = step(states, name, t0, t1)
                ax.step((t - z) * us, v * 0.9 + y0, where="post", lw=1.1, color="C0")
            ax.text((t0 - z) * us - 0.01 * (t1 - t0) * us, y0 + 0.35, name, ha="right",
                    va="center", fontsize=7)
        ax.set_yticks([])
        ax.set_ylim(-0.4, len(rows) * 1.5 + 0.8)
        ax.set_xlim((t0 - z) * us, (t1 - z) * us)
        ax.tick_params(axis="x", labelsize=7)
        for side in ("left", "right", "top"):
            ax.spines[side].set_visible(False)

    fig = plt.figure(figsize=(7.6, 6.2))
    top = fig.add_axes([0.09, 0.50, 0.89, 0.43])
    t0, t1 = t_rel - 4 * T_TICK_NS, t_pd + 6 * T_TICK_NS
    lanes(top, t0, t1, full=True)
    ytop = len(rows) * 1.5 + 0.3
    spans = [(t_rel, t_pda, ""), (t_pda, t_cyc[0], "warm-up, 64 ticks")]
    spans += [(t_cyc[k], t_cyc[k + 1], f"cycle {k + 1}") for k in range(3)]
    for k, (a, b, label) in enumerate(spans):
        top.annotate("", xy=((a - z) * us, ytop), xytext=((b - z) * us, ytop),
                     arrowprops=dict(arrowstyle="<->", lw=0.7))
        top.text(((a + b) / 2 - z) * us, ytop + 0.25, label, ha="center", fontsize=7)
    top.axvline((t_valid - z) * us, color="C3", lw=0.6, ls="--")
    top.text((t_valid - z) * us, -0.35, f" VALID at {(t_valid - t_rel) * us:.1f} us after release",
             color="C3", fontsize=7, va="bottom")
    top.set_xlabel("time from release (us)", fontsize=8)
    top.set_title("Power-down and release, drawn from rtl/sequencer.sv run in Icarus",
                  fontsize=9)

    a = fig.add_axes([0.09, 0.07, 0.40, 0.32])
    lanes(a, t_rel - 1.5 * T_TICK_NS, t_rel + 4.5 * T_TICK_NS, full=False)
    a.axvline(0, color="C3", lw=0.6, ls="--")
    a.set_title("release: PD falls, PDA at the 2nd CLK edge", fontsize=8)
    a.set_xlabel("time from release (us)", fontsize=8)
    b = fig.add_axes([0.58, 0.07, 0.40, 0.32])
    lanes(b, t_pd - 2.5 * T_TICK_NS, t_pd + 3.5 * T_TICK_NS, full=False)
    b.axvline((t_pd - z) * us, color="C3", lw=0.6, ls="--")
    during = [n for n in ("P1", "P24", "P3", "AMP") if level(states, n, t_pd - 1.0)]
    phase = {"P1": "Ph1", "P24": "Ph2 or Ph4", "P3": "Ph3", "AMP": "AMP"}
    b.set_title(f"PD raised {'in ' + phase[during[0]] if during else 'between phases'}:"
                " all clear at once, no CLK edge", fontsize=8)
    b.set_xlabel("time from release (us)", fontsize=8)
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)
    return t_pda - t_rel, t_cyc[0] - t_rel, t_valid - t_rel


def main(argv=None):
    import matplotlib
    matplotlib.use("Agg")

    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default="build/timing")
    ap.add_argument("--out", default="docs/img")
    args = ap.parse_args(argv)
    root = os.getcwd()
    if not os.path.isfile(os.path.join(root, "rtl", "sequencer.sv")):
        raise TimingError("run from the project's root: rtl/sequencer.sv not found")
    edges, states = read_trace(run_rtl(root, args.work))
    t_after = edges[0] + 1.0
    for t, s in states:
        if t >= t_after and any(s[n] is None for n in OUTS):
            raise TimingError(f"an output is unknown at {t} ns")
    os.makedirs(args.out, exist_ok=True)
    draw_cycle(states, edges, os.path.join(args.out, "timing_cycle.png"))
    d_pda, d_cyc, d_valid = draw_pd(states, edges, os.path.join(args.out, "timing_pd.png"))
    print(f"release to PDA low: {d_pda / 1e3:.3f} us; to the first P1: {d_cyc / 1e3:.3f} us; "
          f"to VALID: {d_valid / 1e3:.3f} us")
    print(f"wrote {args.out}/timing_cycle.png, timing_pd.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TimingError as err:
        print(f"timing: {err}", file=sys.stderr)
        sys.exit(1)
