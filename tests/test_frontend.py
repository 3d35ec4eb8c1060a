"""The bench netlist and the ngspice session of the command benches."""
import pytest

from improx.frontend import bench_netlist, si
from improx.spice import Session, SpiceError


def test_si_values():
    assert si("17p") == pytest.approx(17e-12)
    assert si("23pF") == pytest.approx(23e-12)
    assert si("1.5e-12") == pytest.approx(1.5e-12)
    with pytest.raises(ValueError):
        si("seventeen")


def test_bench_has_real_sources():
    text = bench_netlist(1.2, 1.2, 20e-12).lower()
    assert "rse sense se 1k" in text                 # sensor behind 1 kohm
    assert "sg13_lv_pmos" in text                     # IBIAS from a kit PMOS mirror
    assert "vclk clk 0 pulse(0 1.2 0 5n 5n" in text   # the clock, 5 ns edges, at VDDD
    assert "rpd pds pd 1k" in text                    # the other inputs through 1 kohm
    assert "cl vout 0 5p" in text and "rl vout 0 1meg" in text


RC = """* rc
V1 a 0 dc 0
R1 a b 1k
C1 b 0 1n
.end
"""


def test_session_stop_alter_resume(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC)
    s = Session(str(deck), str(tmp_path), str(tmp_path / "log"))
    try:
        s.cmd("stop when time = 10u")
        s.cmd("tran 10n 1m")
        assert s.last("v(b)") == pytest.approx(0.0, abs=1e-9)
        s.cmd("alter V1 dc = 1")
        s.cmd("stop when time = 20u")
        s.cmd("resume")
        assert s.last("v(b)") == pytest.approx(1.0, abs=1e-3)
        with pytest.raises(SpiceError):
            s.value("v(nosuchnode)")
    finally:
        s.close()


def test_session_reports_a_broken_deck(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nX1 a b nosuchsubckt\n.end\n")
    with pytest.raises(SpiceError):
        s = Session(str(deck), str(tmp_path), str(tmp_path / "log"))
        try:
            s.cmd("tran 1n 10n")
        finally:
            s.close()
