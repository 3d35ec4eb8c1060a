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
import os
import re
import sys

sys.path.insert(0, os.getcwd())
from improx import kitdeck  # noqa: E402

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
    try:
        # the deck exits 1 when the unfilled macro misses the global minima; that is expected
        _, log, work = kitdeck.run(cell, "density", ["--density_only", "--density_thr=1"], DONE)
        dens = read_densities(log)
        kitdeck.netlist_text(cell)
    except ValueError as e:
        sys.exit(f"density: {e} in the deck's log")
    except (kitdeck.DeckError, OSError) as e:
        sys.exit(f"density: {e}")
    for layer in LAYERS:
        print(f"{layer.lower()}_pct = {dens[layer]:.2f}")


if __name__ == "__main__":
    main(sys.argv)
