"""Command bench antenna: the kit's KLayout antenna deck on one drawn leaf.

Usage: python3 benches/antenna.py CELL  (build/layout/CELL.gds, top cell CELL)
Prints the count of each rule that the deck reports and `violations = N`, their sum. Under
signoff it also reads $SIGNOFF_NETLIST, the extracted netlist of the same layout, checks that
it holds CELL, and prints the kit antenna diodes in it (`diodes = N`). Exits
non-zero when the deck does not run to its end, or its result database is missing or holds
an item that cannot be read: that is never a count of 0.
"""
import glob
import os
import re
import sys
import xml.etree.ElementTree as ET

sys.path.insert(0, os.getcwd())
from improx import kitdeck  # noqa: E402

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


def count_diodes(text):
    """Kit antenna diodes (dantenna, dpantenna) in a netlist's text."""
    return len(re.findall(r"^\s*x\S*\s.*\bd(p)?antenna\b", text, re.I | re.M))


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: antenna.py CELL")
    cell = argv[1]
    try:
        code, _, work = kitdeck.run(cell, "antenna", ["--antenna_only"], DONE)
        dbs = glob.glob(os.path.join(work, "*_antenna.lyrdb"))
        if len(dbs) != 1:
            raise kitdeck.DeckError(f"expected one result database in {work}, found {len(dbs)}")
        counts = count_items(dbs[0])
        if code == 1 and not counts:
            raise kitdeck.DeckError("the deck reported violations but its database holds none")
        text = kitdeck.netlist_text(cell)
    except (kitdeck.DeckError, ValueError, OSError) as e:
        sys.exit(f"antenna: {e}")
    for rule in sorted(counts):
        print(f"{cell}: {rule} {counts[rule]}")
    if text is not None:
        print(f"diodes = {count_diodes(text)}")
    print(f"violations = {sum(counts.values())}")


if __name__ == "__main__":
    main(sys.argv)
