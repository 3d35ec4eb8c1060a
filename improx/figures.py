"""The figures table of the datasheet and the README, generated from one signoff run.

    python3 -m improx.figures --label "TEXT" [--run build/signoff] [--write]

Reads the run's values (improx/spec/values.csv and LEAF/spec/values.csv of each drawn
leaf), the lines that bench model and bench seq_flow printed
(improx/spec/model/CORNER/command.log, improx/spec/seq_flow/tt/command.log), the checks of
each drawn leaf (LEAF/report.json) and the limits of the configurations, and prints one
markdown table: each row's figure at tt / ss_cold / ff_hot with its limit and its view
(extracted macro, extracted leaf with bench stand-ins, extracted leaves for the model's
block runs, model, layout, RTL, flow), then the macro's own configuration
(improx_core/spec/values.csv, its report.json) and each drawn leaf's. --write puts the table between the lines '<!-- figures:begin -->' and
'<!-- figures:end -->' of docs/datasheet.md and README.md, with --label naming the run,
and the trim search's length, counted from the 'search:' lines of bench trim
(improx/spec/trim/*/command.log), between '<!-- trim-length:begin -->' and
'<!-- trim-length:end -->' of docs/datasheet.md.
A row or figure missing from the run ends the script non-zero: no table with a gap.
Figures print with fixed decimals, a row's own number of them, and never as zero when they
are not: a leaf's bias rows, whose figures can be 10^-6 of their limit, print three
significant digits, and any other figure that fixed decimals would round to zero two.
"""
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

from .fit import RecordError
from .trim import N_CODES, N_NOMINAL

CORNERS = ("tt", "ss_cold", "ff_hot")
XM = "extracted macro"           # the macro improx_core drawn whole, its flat extraction
XC = "extracted leaves"          # the drawn analog leaves extracted alone (the model's block runs)
XL = "extracted leaf, bench stand-ins"   # loop benches on a leaf, its neighbours as stand-ins
LEAVES = ("csa1_core", "balbank", "testbank", "csa2", "dda", "bias")
MACRO = "improx_core"

# (row, what it is, view, digits); the order of the table
ROWS = [
    ("function_typical", "held-output change for 0 → 1 pF, tt (mV)", XM, 1),
    ("function", "held-output change for 0 → 1 pF (mV)", XM, 1),
    ("gain_typical", "gain at the nominal code (project row, mV/fF)", XM, 4),
    ("inl", "INL over 0 … 1 pF, 11 points (% FS)", XM, 3),
    ("model_inl", "INL of the model's 1 fF sweep, 1001 points (project row, % FS)", "model", 3),
    ("inl_ff_low_supply", "INL at ff, 70 °C, bcs, 1.14 V (project row, % FS)", XM, 3),
    ("noise", "noise in 500 Hz, a .noise estimate (fF rms)", XM, 2),
    ("noise_stretch", "noise, stretch (fF rms)", XM, 2),
    ("model_noise", "noise in 500 Hz, the model's 1 s record (project row, fF rms)", "model", 2),
    ("wakeup", "PD release to within 1 % FS, worse of two starts (µs)", XM, 1),
    ("pd_current", "VDDA pin current in power-down (nA)", XM, 1),
    ("pd_current_stretch", "power-down current, stretch (nA)", XM, 1),
    ("power", "active power, VDDA + VDDD (µW)", XM, 1),
    ("offset_pretrim", "offset at the nominal code, mean ± 3σ of 10 samples (fF)", XM, 1),
    ("offset_trimmed", "offset after the trim search, worst of 17, 20, 23 pF (fF)", XM, 1),
    ("ota1_saturation", "OTA1 pair and tail, least VDS − VDSAT (mV)", XL, 1),
    ("csa1_stability", "OTA1 loop phase margin (deg)", XL, 1),
    ("csa2_stability", "CSA2 loop phase margin (deg)", XL, 1),
    ("dda_stability", "DDA loop phase margin (deg)", XL, 1),
    ("vout_hold", "VOUT peak-to-peak over a cycle, VALID high (project row, % FS)", XM, 2),
    ("memory", "held sample's memory of the cycle before, at tick 63 (project row, %)", XM, 4),
    ("first_sample", "first held sample after a long sleep at +1 pF (project row, % FS)", XM, 3),
    ("test_step", "TEST 0 → 7 step over VDDA against design, at 20 pF after trim (project row, %)", XM, 2),
    ("test_inl", "INL of the eight TEST codes, at 20 pF after trim (project row, % FS)", XM, 3),
    ("test_inl_typical", "INL of the eight TEST codes at the nominal code, tt (project row, % FS)", XM, 3),
    ("model_gain", "model gain against the transistors' (%)", "model / " + XM, 3),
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


_SUP = str.maketrans("-0123456789", "⁻⁰¹²³⁴⁵⁶⁷⁸⁹")


def _sig(x, n=3):
    """x with n significant digits: positional from 0.001 up to 10^5, else m × 10^e."""
    if not math.isfinite(x):
        raise RecordError(f"not a finite figure: {x!r}")
    if x == 0:
        return "0"
    e = math.floor(math.log10(abs(x)))
    if float(f"{abs(x):.{n - 1}e}") >= 10.0 ** (e + 1):     # rounds up to the next decade
        e += 1
    if -3 <= e < 5:
        s = f"{x:.{max(0, n - 1 - e)}f}"
    else:
        m = f"{x / 10.0 ** e:.{n - 1}f}"
        s = f"{m} × 10{str(e).translate(_SUP)}"
    return s.replace("-", "−")


def _n(x, digits=None):
    """x with a fixed number of decimals (or as %g); a figure that is not zero but would
    print as zero prints two significant digits instead (never 0.000)."""
    if digits is None:
        s = f"{x:g}"
    elif x != 0 and float(f"{x:.{digits}f}") == 0:
        return _sig(x, 2)
    else:
        s = f"{x:.{digits}f}"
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
NO_CORNER = {"seq_bench", "seq_route", "seq_slack_slow", "seq_slack_fast", "antenna"} | {
    f"density_{m}" for m in ("activ", "metal1", "metal2", "metal3", "metal4", "metal5",
                             "topmetal1", "topmetal2")}


def _cell(row, vals, fmt):
    """The row's values at each corner, each printed by fmt (a number to text)."""
    got = vals.get(row)
    if not got:
        raise RecordError(f"row {row}: no value in the run")
    if row in NO_CORNER:
        if len(got) != 1:
            raise RecordError(f"row {row}: {len(got)} values, one wanted")
        return f"{fmt(got[0][1])} (no corner)"
    if row == "offset_pretrim":
        xs = sorted(v for _, v in got)
        return f"{fmt(xs[0])} … {fmt(xs[-1])} (tt)"
    if row == "offset_trimmed":
        parts = []
        for c in CORNERS:
            xs = [v for w, v in got if w.split()[0] == c]
            parts.append(fmt(max(xs, key=abs)) if xs else "—")
        return " / ".join(parts)
    by = {}
    for w, v in got:
        by.setdefault(w.split()[0], v)
    if len(got) == 1 and got[0][0].split()[0] not in CORNERS:
        return fmt(got[0][1])
    cells = [(fmt(by[c]) if c in by else "—") for c in CORNERS]
    return " / ".join(cells)


def table(run):
    spec = os.path.join(run, "improx", "spec")
    vals = _values(os.path.join(spec, "values.csv"))
    lim = _limits(["signoff/improx.limits.toml", "signoff/improx.toml"])
    lines = ["| row | figure | limit | tt / ss_cold / ff_hot | view |", "|---|---|---|---|---|"]
    for row, what, view, digits in ROWS:
        lo, hi, _ = lim[row]
        lines.append(f"| {row} | {what} | {_limit_text(lo, hi)} | "
                     f"{_cell(row, vals, lambda x: _n(x, digits))} | {view} |")
    # printed beside the rows: the model's 11-point residual and its .noise estimate
    m = {c: os.path.join(spec, "model", c, "command.log") for c in CORNERS}
    for name, what, digits in (("inl11_pct_fs", "INL of the model at the 11 points of bench inl (% FS)", 3),
                               ("noise_ff_est", ".noise estimate of bench model's own block run (fF rms)", 2),
                               ("gain_model_mv_per_ff", "gain of the model (mV/fF)", 4),
                               ("gain_tr_mv_per_ff", "gain of the transistors in bench model (mV/fF)", 4)):
        cells = " / ".join(_n(_printed(m[c], name), digits) for c in CORNERS)
        view = XM if "tr_" in name else XC if "est" in name else "model"
        lines.append(f"| (model) | {what} | — | {cells} | {view} |")
    flow = os.path.join(spec, "seq_flow", "tt", "command.log")
    lines.append(f"| (seq_flow) | sequencer power at typical, 0.1 activity (µW) | — | "
                 f"{_n(_printed(flow, 'power_uw'), 2)} | flow |")
    lines.append(f"| (seq_flow) | sequencer cells after routing | — | "
                 f"{_n(_printed(flow, 'cells'), 0)} | flow |")
    lines += _leaf_rows(run, MACRO)
    dens = os.path.join(run, MACRO, "spec", "density", "tt", "command.log")
    lines.append(f"| {MACRO}: (density) | GatPoly density over the unfilled macro, printed beside "
                 f"its rows (%) | — | {_n(_printed(dens, 'gatpoly_pct'), 2)} (no corner) | layout |")
    for leaf in LEAVES:
        lines += _leaf_rows(run, leaf)
    return "\n".join(lines)


def _leaf_format(row):
    """A leaf's bias rows: three significant digits (bias_start reads 10^-6 % at ff_hot,
    which fixed decimals printed as 0.000); bank and test-bank rows three decimals, as
    their benches print them; the others one decimal."""
    if row.startswith("bias_"):
        return lambda x: _sig(x, 3)
    return lambda x: _n(x, 3 if row.startswith(("bank_", "testbank_")) else
                        2 if row.startswith("density_") else 1)


def _leaf_rows(run, leaf):
    """The rows of a drawn leaf's (or the macro's) own configuration, and its DRC and LVS
    checks (and the macro's LEF check)."""
    d = os.path.join(run, leaf)
    vals = _values(os.path.join(d, "spec", "values.csv"))
    lim = _limits([f"signoff/{leaf}.limits.toml", f"signoff/{leaf}.toml"])
    out = []
    for row in sorted(vals):
        lo, hi, unit = lim[row]
        view = "layout" if row == "antenna" or row.startswith("density_") else "layout, extracted"
        alone = "the drawn macro alone" if leaf == MACRO else "the drawn leaf alone"
        out.append(f"| {leaf}: {row} | on {alone} ({unit}) | {_limit_text(lo, hi)} | "
                   f"{_cell(row, vals, _leaf_format(row))} | {view} |")
    rep = os.path.join(d, "report.json")
    if not os.path.isfile(rep):
        raise RecordError(f"{rep} is missing")
    with open(rep, encoding="utf-8") as f:
        checks = json.load(f)["checks"]
    for name in ("drc", "lvs") + (("lef",) if leaf == MACRO else ()):
        if name not in checks:
            raise RecordError(f"{rep}: no check {name}")
        c = checks[name]
        text = "; ".join(i.get("text", "") for i in c.get("items", [])[:2])
        out.append(f"| {leaf}: {name} | {text} | pass | {c['status']} | layout |")
    return out


_WORDS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine",
          "ten", "eleven", "twelve")
_SEARCH = re.compile(r"(?m)^search:(.*)$")
_READING = re.compile(r"(\d+):([-+][0-9.]+)mV")


def trim_readings(run):
    """{run folder name: readings after the first held sample} of every run of bench trim.

    Each run's command.log holds one line 'search: CODE:+X.XmV ...', the first reading
    being the first held sample at the nominal code; there must be one log for each value
    of row offset_trimmed in the run's values.csv."""
    spec = os.path.join(run, "improx", "spec")
    base = os.path.join(spec, "trim")
    if not os.path.isdir(base):
        raise RecordError(f"{base} is missing")
    out = {}
    for name in sorted(os.listdir(base)):
        log = os.path.join(base, name, "command.log")
        if not os.path.isfile(log):
            raise RecordError(f"{log} is missing")
        with open(log, encoding="utf-8") as f:
            lines = _SEARCH.findall(f.read())
        if len(lines) != 1:
            raise RecordError(f"{log}: {len(lines)} 'search:' lines, one wanted")
        words = lines[0].split()
        got = [_READING.fullmatch(w) for w in words]
        if not words or not all(got):
            raise RecordError(f"{log}: search line not read: {lines[0].strip()!r}")
        codes = [int(m.group(1)) for m in got]
        if codes[0] != N_NOMINAL or any(not 0 <= c < N_CODES for c in codes) \
                or len(set(codes)) != len(codes):
            raise RecordError(f"{log}: codes {codes}: not a search from code {N_NOMINAL}")
        out[name] = len(codes) - 1
    n_rows = len(_values(os.path.join(spec, "values.csv")).get("offset_trimmed", []))
    if len(out) != n_rows:
        raise RecordError(f"{base}: {len(out)} runs of bench trim, but {n_rows} values of "
                          "row offset_trimmed")
    return out


def trim_sentence(run):
    """The datasheet's sentence on the search's length, from the run's trim logs."""
    n = trim_readings(run)
    lo, hi = min(n.values()), max(n.values())
    runs = _WORDS[len(n)] if len(n) < len(_WORDS) else str(len(n))
    took = f"{lo} to {hi} readings" if lo != hi else f"{lo} reading{'s' if lo != 1 else ''}"
    return (f"In the {runs} run{'s' if len(n) != 1 else ''} of bench `trim` in the run of "
            f"\"Figures\", the search took {took} after the first sample.")


def write(path, block, key="figures"):
    with open(path, encoding="utf-8") as f:
        text = f.read()
    pat = re.compile(rf"(<!-- {key}:begin -->\n).*?(<!-- {key}:end -->)", re.S)
    if not pat.search(text):
        raise RecordError(f"{path}: no {key} markers")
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
    sentence = trim_sentence(args.run)
    if args.write:
        for p in ("docs/datasheet.md", "README.md"):
            write(p, block)
        write("docs/datasheet.md", sentence, "trim-length")
    print(block)
    print()
    print(sentence)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, KeyError) as err:
        print(f"figures: {err}", file=sys.stderr)
        sys.exit(1)
