"""Command bench antenna: the kit's KLayout antenna deck on one drawn leaf.

Usage: python3 benches/antenna.py CELL  (build/layout/CELL.gds, top cell CELL)
Prints the count of each rule that the deck reports and `violations = N`, their sum. Under
signoff it also reads $SIGNOFF_NETLIST, the extracted netlist of the same layout, checks that
it holds CELL, and prints the kit antenna diodes in it (`diodes = N`). Exits
non-zero when the deck does not run to its end, or its result database is missing or holds
an item that cannot be read: that is never a count of 0.
"""
import glob
import re
import os
import subprocess
import sys
import xml.etree.ElementTree as ET

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
DONE = "Completed running Antenna checks"


def count_items(path):
    """{rule: count} of the items in a KLayout result database (lyrdb). Raises ValueError on
    a file that is not a result database or an item with no rule."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise ValueError(f"{path}: not XML ({e})") from None
    if root.tag != "report-database" or root.find("categories") is None \
            or root.find("items") is None:
        raise ValueError(f"{path}: not a KLayout result database")
    known = {c.findtext("name", "").strip("'") for c in root.find("categories")}
    counts = {}
    for item in root.find("items"):
        rule = (item.findtext("category") or "").strip("'")
        if not rule or rule not in known:
            raise ValueError(f"{path}: an item with no known rule ({rule!r})")
        mult = int(item.findtext("multiplicity") or "1")
        counts[rule] = counts.get(rule, 0) + mult
    return counts


def count_diodes(netlist, cell):
    """Kit antenna diodes (dantenna, dpantenna) in the netlist; ValueError when the netlist
    holds no subcircuit CELL."""
    text = open(netlist).read()
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b", text, re.I | re.M):
        raise ValueError(f"{netlist} holds no subcircuit {cell}")
    return len(re.findall(r"^\s*x\S*\s.*\bd(p)?antenna\b", text, re.I | re.M))


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: antenna.py CELL")
    cell = argv[1]
    root = os.getcwd()
    gds = os.path.join(root, "build", "layout", f"{cell}.gds")
    if not os.path.isfile(gds):
        sys.exit(f"antenna: no layout {gds} (make layout)")
    pdk = os.environ.get("PDK_ROOT", "")
    deck = os.path.join(pdk, DECK)
    if not os.path.isfile(deck):
        sys.exit(f"antenna: no kit deck {deck}")
    work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "antenna"),
                        f"antenna_{cell}")
    os.makedirs(work, exist_ok=True)
    for old in glob.glob(os.path.join(work, "*")):
        if os.path.isfile(old):
            os.remove(old)
    cmd = [sys.executable, deck, f"--path={gds}", f"--topcell={cell}", "--antenna_only",
           "--mp=1", f"--run_dir={work}"]
    run = subprocess.run(cmd, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(work, "deck.log"), "w") as f:
        f.write(log)
    # the deck exits 1 when it finds violations; any other code, or no end line, is a failure
    if run.returncode not in (0, 1) or DONE not in log:
        sys.exit(f"antenna: the kit's deck did not finish on {cell} (exit {run.returncode});"
                 f" its log: {work}/deck.log")
    dbs = glob.glob(os.path.join(work, "*_antenna.lyrdb"))
    if len(dbs) != 1:
        sys.exit(f"antenna: expected one result database in {work}, found {len(dbs)}")
    try:
        counts = count_items(dbs[0])
    except ValueError as e:
        sys.exit(f"antenna: {e}")
    if run.returncode == 1 and not counts:
        sys.exit("antenna: the deck reported violations but its database holds none")
    for rule in sorted(counts):
        print(f"{cell}: {rule} {counts[rule]}")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        try:
            print(f"diodes = {count_diodes(netlist, cell)}")
        except (OSError, ValueError) as e:
            sys.exit(f"antenna: {e}")
    print(f"violations = {sum(counts.values())}")


if __name__ == "__main__":
    main(sys.argv)
