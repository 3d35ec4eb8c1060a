"""The figures table of the datasheet and the README, generated from one signoff run.

    python3 -m improx.figures --label "TEXT" [--run build/signoff] [--write]

Reads the run's values (improx/spec/values.csv and LEAF/spec/values.csv of each drawn
leaf), the lines that bench model and bench seq_flow printed
(improx/spec/model/CORNER/command.log, improx/spec/seq_flow/tt/command.log), the checks of
each drawn leaf (LEAF/report.json) and the limits of the configurations, and prints one
markdown table: each row's figure at tt / ss_cold / ff_hot with its limit and its view
(extracted leaves, model, layout, RTL, flow). --write puts the table between the lines '<!-- figures:begin -->' and
'<!-- figures:end -->' of docs/datasheet.md and README.md, with --label naming the run.
A row or figure missing from the run ends the script non-zero: no table with a gap.
"""
import argparse
import csv
import json
import os
import re
import sys
import tomllib

from .fit import RecordError

CORNERS = ("tt", "ss_cold", "ff_hot")
XC = "extracted leaves"          # the drawn analog leaves extracted; drivers and joins schematic
LEAVES = ("csa1_core", "balbank", "testbank", "csa2", "dda", "bias")

# (row, what it is, view, digits); the order of the table
ROWS = [
    ("function_typical", "held-output change for 0 → 1 pF, tt (mV)", XC, 1),
    ("function", "held-output change for 0 → 1 pF (mV)", XC, 1),
    ("gain_typical", "gain at the nominal code (project row, mV/fF)", XC, 4),
    ("inl", "INL over 0 … 1 pF, 11 points (% FS)", XC, 3),
    ("model_inl", "INL of the model's 1 fF sweep, 1001 points (project row, % FS)", "model", 3),
    ("inl_ff_low_supply", "INL at ff, 70 °C, bcs, 1.14 V (project row, % FS)", XC, 3),
    ("noise", "noise in 500 Hz, a .noise estimate (fF rms)", XC, 2),
    ("noise_stretch", "noise, stretch (fF rms)", XC, 2),
    ("model_noise", "noise in 500 Hz, the model's 1 s record (project row, fF rms)", "model", 2),
    ("wakeup", "PD release to within 1 % FS, worse of two starts (µs)", XC, 1),
    ("pd_current", "VDDA pin current in power-down (nA)", XC, 1),
    ("pd_current_stretch", "power-down current, stretch (nA)", XC, 1),
    ("power", "active power, VDDA + VDDD (µW)", XC, 1),
    ("offset_pretrim", "offset at the nominal code, mean ± 3σ of 10 samples (fF)", XC, 1),
    ("offset_trimmed", "offset after the trim search, worst of 17, 20, 23 pF (fF)", XC, 1),
    ("ota1_saturation", "OTA1 pair and tail, least VDS − VDSAT (mV)", XC, 1),
    ("csa1_stability", "OTA1 loop phase margin (deg)", XC, 1),
    ("csa2_stability", "CSA2 loop phase margin (deg)", XC, 1),
    ("dda_stability", "DDA loop phase margin (deg)", XC, 1),
    ("vout_hold", "VOUT peak-to-peak over a cycle, VALID high (project row, % FS)", XC, 2),
    ("test_step", "TEST 0 → 7 step over VDDA against design, at 20 pF after trim (project row, %)", XC, 2),
    ("test_inl", "INL of the eight TEST codes, at 20 pF after trim (project row, % FS)", XC, 3),
    ("test_inl_typical", "INL of the eight TEST codes at the nominal code, tt (project row, % FS)", XC, 3),
    ("model_gain", "model gain against the transistors' (%)", "model / " + XC, 3),
    ("seq_bench", "sequencer benches with the model, reset test (failures)", "RTL, model", 0),
    ("seq_route", "DRC violations after detailed routing (violations)", "flow", 0),
    ("seq_slack_slow", "worst slack, slow corner, 5 % derate (ns)", "flow", 3),
    ("seq_slack_fast", "worst slack, fast corner, 5 % derate (ns)", "flow", 3),
]


def _values(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    out = {}
    with open(path, encoding="utf-8") as f:
        for r in csv.DictReader(f):
            out.setdefault(r["row"], []).append((r["where"], float(r["value"])))
    return out


def _limits(paths):
    lim = {}
    for p in paths:
        with open(p, "rb") as f:
            data = tomllib.load(f)
        for s in data.get("spec", []):
            lim[s["name"]] = (s.get("min"), s.get("max"), s.get("unit", ""))
    return lim


def _limit_text(lo, hi):
    if lo is not None and hi is not None:
        return f"{_n(lo)} … {_n(hi)}"
    if lo is not None:
        return f"≥ {_n(lo)}"
    return f"≤ {_n(hi)}"


def _n(x, digits=None):
    s = f"{x:.{digits}f}" if digits is not None else f"{x:g}"
    return s.replace("-", "−")


def _printed(path, name):
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing")
    with open(path, encoding="utf-8") as f:
        m = re.findall(rf"(?m)^{re.escape(name)} = ([-+0-9.eE]+)\s*$", f.read())
    if not m:
        raise RecordError(f"{path}: no line '{name} = '")
    return float(m[-1])


# rows of no transistor corner (the logic's bench and flow): one value
NO_CORNER = {"seq_bench", "seq_route", "seq_slack_slow", "seq_slack_fast", "antenna"}


def _cell(row, vals, digits):
    got = vals.get(row)
    if not got:
        raise RecordError(f"row {row}: no value in the run")
    if row in NO_CORNER:
        if len(got) != 1:
            raise RecordError(f"row {row}: {len(got)} values, one wanted")
        return f"{_n(got[0][1], digits)} (no corner)"
    if row == "offset_pretrim":
        xs = sorted(v for _, v in got)
        return f"{_n(xs[0], digits)} … {_n(xs[-1], digits)} (tt)"
    if row == "offset_trimmed":
        parts = []
        for c in CORNERS:
            xs = [v for w, v in got if w.split()[0] == c]
            parts.append(_n(max(xs, key=abs), digits) if xs else "—")
        return " / ".join(parts)
    by = {}
    for w, v in got:
        by.setdefault(w.split()[0], v)
    if len(got) == 1 and got[0][0].split()[0] not in CORNERS:
        return _n(got[0][1], digits)
    cells = [(_n(by[c], digits) if c in by else "—") for c in CORNERS]
    return " / ".join(cells)


def table(run):
    spec = os.path.join(run, "improx", "spec")
    vals = _values(os.path.join(spec, "values.csv"))
    lim = _limits(["signoff/improx.limits.toml", "signoff/improx.toml"])
    lines = ["| row | figure | limit | tt / ss_cold / ff_hot | view |", "|---|---|---|---|---|"]
    for row, what, view, digits in ROWS:
        lo, hi, _ = lim[row]
        lines.append(f"| {row} | {what} | {_limit_text(lo, hi)} | "
                     f"{_cell(row, vals, digits)} | {view} |")
    # printed beside the rows: the model's 11-point residual and its .noise estimate
    m = {c: os.path.join(spec, "model", c, "command.log") for c in CORNERS}
    for name, what, digits in (("inl11_pct_fs", "INL of the model at the 11 points of bench inl (% FS)", 3),
                               ("noise_ff_est", ".noise estimate of bench model's own block run (fF rms)", 2),
                               ("gain_model_mv_per_ff", "gain of the model (mV/fF)", 4),
                               ("gain_tr_mv_per_ff", "gain of the transistors in bench model (mV/fF)", 4)):
        cells = " / ".join(_n(_printed(m[c], name), digits) for c in CORNERS)
        lines.append(f"| (model) | {what} | — | {cells} | "
                     f"{XC if 'tr_' in name or 'est' in name else 'model'} |")
    flow = os.path.join(spec, "seq_flow", "tt", "command.log")
    lines.append(f"| (seq_flow) | sequencer power at typical, 0.1 activity (µW) | — | "
                 f"{_n(_printed(flow, 'power_uw'), 2)} | flow |")
    lines.append(f"| (seq_flow) | sequencer cells after routing | — | "
                 f"{_n(_printed(flow, 'cells'), 0)} | flow |")
    for leaf in LEAVES:
        lines += _leaf_rows(run, leaf)
    return "\n".join(lines)


def _leaf_rows(run, leaf):
    """The rows of a drawn leaf's own configuration, and its DRC and LVS checks."""
    d = os.path.join(run, leaf)
    vals = _values(os.path.join(d, "spec", "values.csv"))
    lim = _limits([f"signoff/{leaf}.limits.toml", f"signoff/{leaf}.toml"])
    out = []
    for row in sorted(vals):
        lo, hi, unit = lim[row]
        view = "layout" if row == "antenna" else "layout, extracted"
        out.append(f"| {leaf}: {row} | on the drawn leaf alone ({unit}) | {_limit_text(lo, hi)} | "
                   f"{_cell(row, vals, 3 if row.startswith(('bank_', 'bias_', 'testbank_')) else 1)} | {view} |")
    rep = os.path.join(d, "report.json")
    if not os.path.isfile(rep):
        raise RecordError(f"{rep} is missing")
    with open(rep, encoding="utf-8") as f:
        checks = json.load(f)["checks"]
    for name in ("drc", "lvs"):
        if name not in checks:
            raise RecordError(f"{rep}: no check {name}")
        c = checks[name]
        text = "; ".join(i.get("text", "") for i in c.get("items", [])[:2])
        out.append(f"| {leaf}: {name} | {text} | pass | {c['status']} | layout |")
    return out


def write(path, block):
    with open(path, encoding="utf-8") as f:
        text = f.read()
    pat = re.compile(r"(<!-- figures:begin -->\n).*?(<!-- figures:end -->)", re.S)
    if not pat.search(text):
        raise RecordError(f"{path}: no figures markers")
    with open(path, "w", encoding="utf-8") as f:
        f.write(pat.sub(lambda m: m.group(1) + block + "\n" + m.group(2), text))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default="build/signoff")
    ap.add_argument("--label", required=True, help="the run that made the figures")
    ap.add_argument("--write", action="store_true")
    args = ap.parse_args(argv)
    block = "\n".join([
        f"Generated by `python3 -m improx.figures` from {args.label}. Values at tt / ss_cold /",
        "ff_hot (a row that the specification names at fewer corners shows —).",
        "",
        table(args.run)])
    if args.write:
        for p in ("docs/datasheet.md", "README.md"):
            write(p, block)
    print(block)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, KeyError) as err:
        print(f"figures: {err}", file=sys.stderr)
        sys.exit(1)
