"""improx.kitdeck: what the kit-deck benches (antenna, density) refuse before and after a run."""
import pytest

from improx import kitdeck


def test_netlist_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert kitdeck.netlist_text("improx_core") is None


def test_netlist_of_another_cell_refused(monkeypatch, tmp_path):
    p = tmp_path / "n.spice"
    p.write_text("* csa2, extracted by Magic\n.subckt csa2 A B\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(p))
    assert "csa2" in kitdeck.netlist_text("csa2")
    with pytest.raises(kitdeck.DeckError):
        kitdeck.netlist_text("improx_core")
    with pytest.raises(kitdeck.DeckError):          # a name that only begins the same way
        kitdeck.netlist_text("csa")


def test_missing_layout_refused(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(kitdeck.DeckError):
        kitdeck.run("nocell", "antenna", ["--antenna_only"], "Completed")
