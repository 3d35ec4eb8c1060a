"""benches/density.py: the density report of the kit's deck read layer by layer."""
import importlib.util
import os

import pytest

spec = importlib.util.spec_from_file_location(
    "density", os.path.join(os.path.dirname(__file__), "..", "benches", "density.py"))
density = importlib.util.module_from_spec(spec)
spec.loader.exec_module(density)

REPORT = "\n".join(f"x : {layer:<10} Density % = {10.0 + i:5.2f}%  [Min = 35.00%]"
                   for i, layer in enumerate(density.LAYERS))


def test_reads_every_layer():
    d = density.read_densities(REPORT)
    assert d["Activ"] == 10.0 and d["TopMetal2"] == 18.0
    assert d["Metal1"] == 12.0          # not Metal1's line taken for another


def test_missing_layer_fails():
    with pytest.raises(ValueError):
        density.read_densities(REPORT.replace("Metal4", "MetalX"))


def test_doubled_layer_fails():
    with pytest.raises(ValueError):
        density.read_densities(REPORT + "\n" + REPORT.splitlines()[0])
