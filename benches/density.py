"""Command bench density: each layer's density over the drawn macro from the kit's density
deck (run_drc.py --density_only), printed as figures for the datasheet.

Usage: python3 benches/density.py CELL  (build/layout/CELL.gds, top cell CELL)
The macro is delivered unfilled, with the kit's fill-exclusion layers over what matches or
is sensitive, and the chip's fill runs around it: these are figures, not a check of the
kit's global minima, which only a filled tile can meet. Prints `LAYER_pct = N` for Activ,
GatPoly, Metal1-5, TopMetal1 and TopMetal2. Exits non-zero when the deck does not run to its
end or a layer's line is missing or unread: a figure is never left out. Under signoff it
also reads $SIGNOFF_NETLIST, the extracted netlist of the same layout, and checks that it
holds CELL.
"""
import glob
import os
import re
import subprocess
import sys

DECK = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
DONE = "Completed running Density checks"
LAYERS = ["Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1",
          "TopMetal2"]


def read_densities(log):
    """{layer: density in %} from the deck's density report; ValueError when a layer of
    LAYERS has no line or two."""
    out = {}
    for layer in LAYERS:
        found = re.findall(rf"\b{layer}\s+Density % =\s*([0-9.]+)%", log)
        if len(found) != 1:
            raise ValueError(f"{len(found)} density lines for {layer}")
        out[layer] = float(found[0])
    return out


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: density.py CELL")
    cell = argv[1]
    root = os.getcwd()
    gds = os.path.join(root, "build", "layout", f"{cell}.gds")
    if not os.path.isfile(gds):
        sys.exit(f"density: no layout {gds} (make layout)")
    deck = os.path.join(os.environ.get("PDK_ROOT", ""), DECK)
    if not os.path.isfile(deck):
        sys.exit(f"density: no kit deck {deck}")
    work = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(root, "build", "density"),
                        f"density_{cell}")
    os.makedirs(work, exist_ok=True)
    for old in glob.glob(os.path.join(work, "*")):
        if os.path.isfile(old):
            os.remove(old)
    cmd = [sys.executable, deck, f"--path={gds}", f"--topcell={cell}", "--density_only",
           "--density_thr=1", "--mp=1", f"--run_dir={work}"]
    run = subprocess.run(cmd, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(work, "deck.log"), "w", encoding="utf-8") as f:
        f.write(log)
    # the deck exits 1 when the unfilled macro misses the global minima; that is expected
    if run.returncode not in (0, 1) or DONE not in log:
        sys.exit(f"density: the kit's deck did not finish on {cell} (exit {run.returncode});"
                 f" its log: {work}/deck.log")
    try:
        dens = read_densities(log)
    except ValueError as e:
        sys.exit(f"density: {e} in {work}/deck.log")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:                 # under signoff: the extracted netlist is of the same cell
        with open(netlist, encoding="utf-8", errors="replace") as f:
            if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b", f.read(), re.I | re.M):
                sys.exit(f"density: {netlist} holds no subcircuit {cell}")
    for layer in LAYERS:
        print(f"{layer.lower()}_pct = {dens[layer]:.2f}")


if __name__ == "__main__":
    main(sys.argv)
