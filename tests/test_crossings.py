"""The crossings' list and whole's offset after the search (benches/crossings.py)."""
import importlib.util
from pathlib import Path

import pytest

from improx.fit import RecordError

_SPEC = importlib.util.spec_from_file_location(
    "crossings", Path(__file__).resolve().parents[1] / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(crossings)


def test_offset_known_answer():
    # 0.2 mV/fF (200 mV for the 1 pF step), held 2 mV above VDDA/2: 10 fF above balance
    vdda = 1.26
    figs = {"v0_v": f"{vdda / 2 + 2e-3:.6f}", "v1_v": f"{vdda / 2 + 202e-3:.6f}"}
    assert float(crossings.whole_offset(figs, vdda)) == pytest.approx(10.0, abs=0.01)
    figs = {"v0_v": f"{vdda / 2 - 2e-3:.6f}", "v1_v": f"{vdda / 2 + 198e-3:.6f}"}
    assert float(crossings.whole_offset(figs, vdda)) == pytest.approx(-10.0, abs=0.01)
    # referred to this crossing's VDDA/2, not another supply's
    figs = {"v0_v": "0.570000", "v1_v": "0.770000"}
    assert float(crossings.whole_offset(figs, 1.14)) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("figs", [
    {"v0_v": "0.63"},                          # v1_v missing
    {"v0_v": "0.63x", "v1_v": "0.83"},         # garbled
    {"v0_v": "0.83", "v1_v": "0.63"},          # swapped samples: negative gain
    {"v0_v": "nan", "v1_v": "0.83"},
])
def test_offset_refuses(figs):
    with pytest.raises(RecordError):
        crossings.whole_offset(figs, 1.26)


def test_split_supplies_listed():
    cs = {c[0]: c for c in crossings.corners()}
    a, d = cs["ff_hot_a126_d114"], cs["ff_hot_a114_d126"]
    assert (a[1], a[2], a[3], a[4], a[5]) == ("ff", 1.26, 1.14, 70, "bcs")
    assert (d[1], d[2], d[3], d[4], d[5]) == ("ff", 1.14, 1.26, 70, "bcs")
    assert set(a[6]) == set(d[6]) == {"whole", "pd"}
    for n, _, vdd, vddd, *_ in crossings.corners():
        assert 1.14 <= vdd <= 1.26 and 1.14 <= vddd <= 1.26, n
    split = {c[0] for c in crossings.SPLIT}
    assert all(c[2] == c[3] for c in crossings.corners() if c[0] not in split)   # vddd = vdd
