"""The macro's top-level wiring capacitance of each join, read from the extractions.

    python3 -m improx.wiring --macro build/extracted/improx_core.spice --leaves build/extracted

For a join, the capacitance of its net in the macro's flat extraction (every coupling
capacitor Magic writes on it, to any other net, summed) less that of the leaves' own nets
that the join connects (each leaf's extraction alone, less the coupling between two of them
inside one leaf, which the join turns into no capacitance at all). Devices (MOS, MIM) are in
neither sum. The rest is what the top level adds: the joins' own wires, their coupling to
whatever they pass, and the coupling that placing the leaves side by side creates on that net.
Prints one line per join and its budget (architecture, "The macro": X <= 15 fF, OUT2 <= 30 fF,
VCM <= 150 fF; VOUT, SENSE and BAL without one). A net missing from a netlist, or a capacitor
line that cannot be read, ends the run.
"""
import argparse
import os
import re
import sys

# join -> (net in the macro, [(leaf, net in the leaf)], budget in F or None)
JOINS = {
    "X": ("X", [("csa1_core", "X"), ("csa2", "X"), ("csa2", "INN2")], 15e-15),
    "OUT2": ("OUT2", [("csa2", "OUT2"), ("dda", "OUT2")], 30e-15),
    "VCM": ("VCM", [("bias", "VCM"), ("csa1_core", "VCM"), ("csa2", "VCM"), ("dda", "VCM")], 150e-15),
    "VOUT": ("VOUT", [("dda", "VOUT"), ("dda", "FB")], None),
    "SENSE": ("SENSE", [("testbank", "SENSE"), ("csa1_core", "SENSE")], None),
    "BAL": ("BAL", [("balbank", "BAL"), ("csa1_core", "BAL")], None),
}

_C = re.compile(r"^\s*(c\S*)\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([a-zA-Z]*)\s*$", re.I)
_SI = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiringError(RuntimeError):
    """A netlist could not be read or lacks a net."""


def read_caps(path):
    """[(net a, net b, C in F)] of the capacitor lines of an extracted netlist (names in
    upper case), and the set of the nets named anywhere in it."""
    caps, nets = [], set()
    with open(path, encoding="utf-8") as f:
        for line in f:
            if line.lstrip().startswith(("*", ".")) or not line.strip():
                if line.lower().startswith(".subckt"):
                    nets.update(n.upper() for n in line.split()[2:])
                continue
            words = line.split()
            if words[0][0] in "cC":
                m = _C.match(line)
                if not m or m.group(5).lower() not in _SI:
                    raise WiringError(f"{path}: capacitor line not read: {line.strip()!r}")
                a, b = m.group(2).upper(), m.group(3).upper()
                caps.append((a, b, float(m.group(4)) * _SI[m.group(5).lower()]))
                nets.update((a, b))
            else:
                nets.update(w.upper() for w in words[1:] if "=" not in w)
    return caps, nets


def net_total(caps, names):
    """Capacitance of the net made of the names joined: every capacitor with one end on it
    and the other elsewhere (a capacitor between two of the names is inside the net)."""
    names = {n.upper() for n in names}
    return sum(c for a, b, c in caps if (a in names) != (b in names))


def wiring(macro, leaves):
    """{join: (top-level C, macro C, leaves' C, budget)}; macro and leaves are netlist paths
    (leaves: {leaf: path})."""
    mcaps, mnets = read_caps(macro)
    lcache = {}
    out = {}
    for join, (mnet, parts, budget) in JOINS.items():
        if mnet.upper() not in mnets:
            raise WiringError(f"{macro}: no net {mnet}")
        c_macro = net_total(mcaps, [mnet])
        c_leaves = 0.0
        by_leaf = {}
        for leaf, net in parts:
            by_leaf.setdefault(leaf, []).append(net)
        for leaf, names in by_leaf.items():
            if leaf not in lcache:
                if leaf not in leaves:
                    raise WiringError(f"no extracted netlist of {leaf}")
                lcache[leaf] = read_caps(leaves[leaf])
            caps, nets = lcache[leaf]
            for n in names:
                if n.upper() not in nets:
                    raise WiringError(f"{leaves[leaf]}: no net {n}")
            c_leaves += net_total(caps, names)
        out[join] = (c_macro - c_leaves, c_macro, c_leaves, budget)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--macro", default="build/extracted/improx_core.spice")
    ap.add_argument("--leaves", default="build/extracted")
    a = ap.parse_args(argv)
    leaves = {leaf: os.path.join(a.leaves, f"{leaf}.spice")
              for leaf in {p[0] for _, parts, _ in JOINS.values() for p in parts}}
    try:
        res = wiring(a.macro, leaves)
    except (OSError, WiringError) as e:
        print(f"wiring: {e}", file=sys.stderr)
        return 1
    print("| join | top level (fF) | macro (fF) | leaves (fF) | budget (fF) |")
    print("|---|---|---|---|---|")
    for join, (top, cm, cl, budget) in res.items():
        b = f"{budget * 1e15:.0f}" if budget else "-"
        print(f"| {join} | {top * 1e15:.2f} | {cm * 1e15:.2f} | {cl * 1e15:.2f} | {b} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
