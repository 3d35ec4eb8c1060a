"""One run of the kit's KLayout deck (run_drc.py) on a drawn cell's GDS, for the command
benches antenna and density: the layout and the deck must be there, the run gets a clean
folder of its own, its output is kept as deck.log there, and a run that exits with any code
but 0 or 1 (1: the deck found violations) or never prints its end line is an error.
"""
import glob
import os
import re
import subprocess
import sys

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


class DeckError(RuntimeError):
    """The deck could not run to its end, or what it needs is missing."""


def run(cell, bench, flags, done):
    """Run the deck with flags on build/layout/CELL.gds; returns (exit code, output, folder).
    bench names the folder (under $SIGNOFF_DIR, or build/BENCH outside signoff)."""
    root = os.getcwd()
    gds = os.path.join(root, "build", "layout", f"{cell}.gds")
    if not os.path.isfile(gds):
        raise DeckError(f"no layout {gds} (make layout)")
    deck = os.path.join(os.environ.get("PDK_ROOT", ""), DECK)
    if not os.path.isfile(deck):
        raise DeckError(f"no kit deck {deck}")
    work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", bench),
                        f"{bench}_{cell}")
    os.makedirs(work, exist_ok=True)
    for old in glob.glob(os.path.join(work, "*")):
        if os.path.isfile(old):
            os.remove(old)
    cmd = [sys.executable, deck, f"--path={gds}", f"--topcell={cell}", *flags, "--mp=1",
           f"--run_dir={work}"]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(work, "deck.log"), "w", encoding="utf-8") as f:
        f.write(log)
    if proc.returncode not in (0, 1) or done not in log:
        raise DeckError(f"the kit's deck did not finish on {cell} (exit {proc.returncode}); "
                        f"its log: {work}/deck.log")
    return proc.returncode, log, work


def netlist_text(cell):
    """Under signoff, the text of $SIGNOFF_NETLIST, checked to hold CELL (the layout that
    the deck read is the cell signed off); None outside signoff."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        return None
    with open(path, encoding="utf-8", errors="replace") as f:
        text = f.read()
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b", text, re.I | re.M):
        raise DeckError(f"{path} holds no subcircuit {cell}")
    return text
