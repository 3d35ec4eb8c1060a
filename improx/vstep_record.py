"""The VDDA-step record: docs/vstep.md from the run folders of `make vstep`, and its table in
the datasheet between the markers vstep:begin and vstep:end.

    python3 -m improx.vstep_record [--runs build/vstep] [--out docs/vstep.md] [--datasheet docs/datasheet.md]
"""
import argparse
import datetime
import os
import re
import subprocess

CORNERS = ("tt", "ss_cold", "ff_hot")
DRAWN = ("csa1_core", "balbank", "csa2", "dda", "bias")
MACRO = "improx_core"

# figures that bench vstep prints, in the record's order: (name, what, unit)
FIGURES = [
    ("code", "bank code for 20 pF at the corner's MIM scale", ""),
    ("dv_mv", "VDDA step", "mV"),
    ("gain_mv_per_ff", "gain of this run, +1 pF", "mV/fF"),
    ("sens_up_ff_per_mv", "Ph3, +step", "fF/mV"),
    ("sens_dn_ff_per_mv", "Ph3, −step", "fF/mV"),
    ("sens_ff_per_mv", "Ph3, through both steps", "fF/mV"),
    ("sens_ph1_ff_per_mv", "Ph1, +step", "fF/mV"),
    ("v0_v", "held VOUT, VDDA constant", "V"),
    ("vup_v", "held VOUT, Ph3 +step", "V"),
    ("vdn_v", "held VOUT, Ph3 −step", "V"),
    ("vph1_v", "held VOUT, Ph1 +step", "V"),
    ("v1_v", "held VOUT, +1 pF", "V"),
]
BEGIN, END = "<!-- vstep:begin -->", "<!-- vstep:end -->"


class RecordError(ValueError):
    pass


def run_folder(runs, corner):
    return os.path.join(runs, corner, "spec", "vstep", corner)


def parse_log(text, source="log"):
    """The figures of one vstep run from its command.log: {name: value}. Every figure of
    FIGURES must be printed exactly once as "name = number"; a missing, doubled or
    unreadable one is refused."""
    out = {}
    for name, _, _ in FIGURES:
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise RecordError(f"{source}: {name} printed {len(found)} times, once needed")
        try:
            value = float(found[0])
        except ValueError:
            raise RecordError(f"{source}: {name} = {found[0]!r} is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise RecordError(f"{source}: {name} is not finite")
        out[name] = value
    if out["gain_mv_per_ff"] <= 0:
        raise RecordError(f"{source}: gain {out['gain_mv_per_ff']} mV/fF is not positive")
    return out


def view_of(netlist_text):
    """The view that a run simulated, from the netlist signoff gave it: 'extracted macro' when
    the macro improx_core is Magic's flat extraction (it holds every leaf as drawn);
    otherwise 'extracted leaves' when every drawn leaf is Magic's extraction, else the leaves
    that were schematic."""
    extracted = set(re.findall(r"(?m)^\*\s*(\w+), extracted by Magic", netlist_text))
    defined = set(re.findall(r"(?im)^\.subckt\s+(\w+)", netlist_text))
    if MACRO in extracted and MACRO in defined:
        return "extracted macro"
    missing = [c for c in DRAWN if c not in defined]
    if missing:
        raise RecordError(f"netlist: no subcircuit {', '.join(missing)}")
    schematic = [c for c in DRAWN if c not in extracted]
    if not schematic:
        return "extracted leaves"
    return "schematic " + ", ".join(schematic) + (
        "; extracted " + ", ".join(c for c in DRAWN if c in extracted) if len(schematic) < len(DRAWN) else "")


def read_runs(runs):
    """{corner: figures}, the common view and the runs' date (the newest log's)."""
    figs, views, stamps = {}, set(), []
    for corner in CORNERS:
        d = run_folder(runs, corner)
        log, net = os.path.join(d, "command.log"), os.path.join(d, "cells.spice")
        for path in (log, net):
            if not os.path.isfile(path):
                raise RecordError(f"{path} is missing: run make vstep")
        with open(log, encoding="utf-8", errors="replace") as f:
            figs[corner] = parse_log(f.read(), log)
        with open(net, encoding="utf-8", errors="replace") as f:
            views.add(view_of(f.read()))
        stamps.append(os.path.getmtime(log))
    if len(views) != 1:
        raise RecordError(f"the corners ran on different views: {sorted(views)}")
    date = datetime.date.fromtimestamp(max(stamps)).isoformat()
    return figs, views.pop(), date


def commit(root="."):
    """The checkout's commit, and whether it had uncommitted changes."""
    try:
        rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                             text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise RecordError(f"git: {e}") from None
    return rev + (" with uncommitted changes" if dirty else "")


def fmt(name, v):
    if name == "code":
        return f"{v:.0f}"
    if name.endswith("_v"):
        return f"{v:.6f}"
    if name == "gain_mv_per_ff":
        return f"{v:.5f}"
    return f"{v:+.3f}".replace("-", "−") if name.startswith("sens") else f"{v:.3f}"


def table(figs):
    lines = ["| figure | " + " | ".join(CORNERS) + " | unit |", "|---|" + "---|" * len(CORNERS) + "---|"]
    for name, what, unit in FIGURES:
        lines.append(f"| {name} ({what}) | " + " | ".join(fmt(name, figs[c][name]) for c in CORNERS)
                     + f" | {unit} |")
    return lines


def source_line(runs, rev, date, view):
    folders = ", ".join(os.path.join(runs, c) for c in CORNERS)
    return (f"Generated by `python3 -m improx.vstep_record` (make vstep) from {folders}: "
            f"`signoff sim signoff/improx.toml vstep --corner C -j1 --out {runs}/C` at each corner, "
            f"commit {rev}, {date}. View: {view}.")


def render(figs, view, rev, date, runs):
    lines = [source_line(runs, rev, date, view), "",
             "# IMPROX VDDA-step record", "",
             "Bench vstep: the held output's change for a VDDA step around Ph3 (ticks 26–39) or Ph1",
             "(tick 64 of the cycle before to tick 13), referred to the input by the run's own gain",
             "(fF per mV of step, signed). Do not edit: `make vstep` writes this file.", ""]
    lines += table(figs) + [""]
    return "\n".join(lines)


def quote(datasheet_text, figs, view, rev, date, runs):
    """The datasheet with its vstep block replaced by the record's table."""
    if datasheet_text.count(BEGIN) != 1 or datasheet_text.count(END) != 1:
        raise RecordError("datasheet: the vstep markers must appear once each")
    head, rest = datasheet_text.split(BEGIN)
    _, tail = rest.split(END)
    block = [f"From the VDDA-step record ({source_line(runs, rev, date, view)[len('Generated by '):]})", ""]
    return head + BEGIN + "\n" + "\n".join(block + table(figs)) + "\n" + END + tail


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--runs", default="build/vstep")
    ap.add_argument("--out", default="docs/vstep.md")
    ap.add_argument("--datasheet", default="docs/datasheet.md")
    args = ap.parse_args(argv)
    figs, view, date = read_runs(args.runs)
    rev = commit()
    with open(args.datasheet, encoding="utf-8") as f:
        sheet = quote(f.read(), figs, view, rev, date, args.runs)
    with open(args.out, "w", encoding="utf-8") as f:
        f.write(render(figs, view, rev, date, args.runs))
    with open(args.datasheet, "w", encoding="utf-8") as f:
        f.write(sheet)
    print(f"wrote {args.out} and the vstep table of {args.datasheet}")


if __name__ == "__main__":
    main()
