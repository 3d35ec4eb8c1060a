"""The sequencer in ngspice's d_cosim, loaded from a project folder named with capitals.

ngspice lowercases a .model line, so cells/seq_logic.spice names its d_cosim file relative
to the run folder and the bench copies it there (improx/spice.py, place_cosim). Here the
cell and a sequencer compiled from rtl/ sit in a copy of the project's layout under a
folder named IMPROX; a few ticks of CLK check that PDA follows PD. A run without the
copied file must fail before ngspice starts (Icarus inside ngspice can deadlock on a file
that does not open), and a session that prints the failure must end at that command.
"""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from improx.frontend import check_sequencer
from improx.spice import Session, SpiceError, check_cosim, place_cosim

PROJECT = Path(__file__).resolve().parents[1]
VDDD = 1.2
TICK = 1 / 1.92e6

DECK = f"""* seq_logic alone, a few ticks
.param vddd={VDDD}
.include cells/seq_logic.spice
VDDD vddd 0 {VDDD}
VCLK clk 0 pulse(0 {VDDD} 0 5n 5n {TICK / 2 - 5e-9:.6g} {TICK:.6g})
VRST rst_n 0 {VDDD}
VPD pd 0 {VDDD}
XSEQ vddd 0 clk rst_n pd p1i p3i p24i s2i s4i ampi r1i r2i s21i s22i pdai validi seq_logic
.end
"""


@pytest.fixture
def improx(tmp_path):
    """A project folder named IMPROX with the cell and build/seq_cosim.vvp, and a run folder
    under it with capitals too; ngspice finds cells/ through sourcepath, set in the
    run folder's .spiceinit as signoff sets it."""
    root = tmp_path / "IMPROX"
    (root / "cells").mkdir(parents=True)
    (root / "build").mkdir()
    shutil.copy(PROJECT / "cells" / "seq_logic.spice", root / "cells")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "seq_cosim", "-o",
                    str(root / "build" / "seq_cosim.vvp"),
                    str(PROJECT / "rtl" / "sequencer.sv"), str(PROJECT / "rtl" / "seq_cosim.sv")],
                   check=True)
    run = root / "build" / "Run_TT"
    run.mkdir()
    (run / "seq.sp").write_text(DECK)
    (run / ".spiceinit").write_text(f"setcs sourcepath = ( $sourcepath '{root}' )\n")
    return root, run


def session(run):
    return Session(str(run / "seq.sp"), str(run), str(run / "seq.log"))


def test_loads_from_capitals(improx):
    root, run = improx
    assert place_cosim(str(root / "build" / "seq_cosim.vvp"), str(run)) == "seq_cosim.vvp"
    assert check_cosim(str(root / "cells" / "seq_logic.spice"), str(run)) == \
        {"seq_rtl": "seq_cosim.vvp"}
    s = session(run)
    try:
        s.cmd(f"stop when time > {3 * TICK:.6g}")
        s.cmd("tran 10n 1m 0 10n")
        check_sequencer(s, VDDD, "v(pdai)", str(run))       # PD high: PDA at VDDD
        s.cmd("alter vpd dc = 0")
        s.cmd("delete all")
        s.cmd(f"stop when time > {7 * TICK:.6g}")
        s.cmd("resume")
        # released: two CLK edges through the synchroniser, then PDA falls
        assert s.last("v(pdai)") == pytest.approx(0.0, abs=0.05)
        with pytest.raises(SpiceError):
            check_sequencer(s, VDDD, "v(pdai)", str(run))
    finally:
        s.close()


def test_unplaced_sequencer_fails_before_ngspice(improx):
    root, run = improx                  # no copy of seq_cosim.vvp in the run folder
    with pytest.raises(SpiceError, match="missing from the run folder"):
        check_cosim(str(root / "cells" / "seq_logic.spice"), str(run))


def test_absolute_path_refused(improx):
    # the form that failed: an absolute path through the folder named IMPROX
    root, run = improx
    cell = root / "cells" / "seq_logic.spice"
    vvp = root / "build" / "seq_cosim.vvp"
    cell.write_text(cell.read_text().replace('sim_args=["seq_cosim.vvp"]', f'sim_args=["{vvp}"]'))
    shutil.copy(vvp, run)
    with pytest.raises(SpiceError, match="lower-case name"):
        check_cosim(str(cell), str(run))


def test_no_cosim_model_refused(tmp_path):
    cell = tmp_path / "x.spice"
    cell.write_text("* .model seq_rtl d_cosim sim_args=[\"a.vvp\"] in a comment only\n")
    with pytest.raises(SpiceError, match="no d_cosim model"):
        check_cosim(str(cell), str(tmp_path))


def test_session_ends_at_a_cosim_failure(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* rc\nV1 a 0 dc 1\nR1 a 0 1k\n.end\n")
    s = Session(str(deck), str(tmp_path), str(tmp_path / "log"))
    try:
        s.cmd("echo fine")
        with pytest.raises(SpiceError, match="did not load"):
            s.cmd("echo seq_cosim.vvp: Unable to open input file.", check=False)
    finally:
        s.close()


class Stub:
    """A session whose last value of every vector is v."""
    def __init__(self, v):
        self.v = v

    def last(self, vector):
        return self.v


@pytest.mark.parametrize("v", [0.0, VDDD / 2, 2 * VDDD, -VDDD])
def test_check_refuses_dead_or_undefined_pda(v):
    with pytest.raises(SpiceError, match="does not act"):
        check_sequencer(Stub(v), VDDD, "v(pdai)", "run")


def test_check_passes_pda_at_vddd():
    check_sequencer(Stub(VDDD * 0.98), VDDD, "v(pdai)", "run")


def test_place_refuses_missing_and_capital_names(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        place_cosim(str(tmp_path / "seq_cosim.vvp"), str(tmp_path))
    (tmp_path / "Seq.vvp").write_text("")
    with pytest.raises(SpiceError, match="lower-case"):
        place_cosim(str(tmp_path / "Seq.vvp"), str(tmp_path))
    assert not os.path.exists(tmp_path / "seq.vvp")
