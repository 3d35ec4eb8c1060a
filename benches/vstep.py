"""Bench vstep: the held output's sensitivity to a VDDA difference between Ph1 and Ph3.

Why it matters (the architecture, "Budgets"): .noise sees no supply ripple, yet the bridge
charges its capacitors from VDDA itself. In Ph1 the electrode charges to VDDA while the
bank empties to VSS; in Ph3 the bank charges to VDDA while the electrode empties; Ph2 and
Ph4 share each into C_AMP1 at VCM. With the Ph3 rail at VDDA + dV and all else unchanged,
charge at SUM1 gives (C_tot = C_X + C_bal)

    Ph2:  V2 = VCM (1 + C_tot/C_AMP1) - C_X VDDA / C_AMP1
    Ph4:  V4 = VCM (1 + C_tot/C_AMP1) - C_bal (VDDA + dV) / C_AMP1

so V4 - V2 = [VDDA (C_X - C_bal) - C_bal dV] / C_AMP1. A step on Ph3 alone changes the
charge by C_bal dV, the bank's (the electrode sits on VSS in Ph3), which at balance is
C_X dV: 20 fC a millivolt. The signal term is VDDA times the imbalance, so the step reads
as an electrode change of -C_bal dV / VDDA: -16.7 fF/mV at 1.2 V and C_bal = 20 pF, with
a negative sign. A step on Ph1 alone moves the electrode's charge by C_X dV and reads with
the other sign. VCM follows VDDA/2 through its 235 kohm, 10 pF divider (tau 2.4 us at
tt), which adds two smaller terms: VCM has not wholly come back when S2 or S4 opens after
the step, and VCM is the level that S22 samples as OUT2's reset level in ticks 1 to 11,
inside the Ph1 window. So the Ph1 and Ph3 figures are not equal and opposite, and a step
that spans both windows does not cancel either; only a VDDA that is the same through a
whole cycle cancels at balance, as the transfer is ratiometric.

Bench: the whole circuit with the sequencer acting (improx/frontend.py), at the nominal
code (n = 64) or, off the typical MIM corner, the code that balances 20 pF at that
corner's MIM scale (cap_wcs 46, cap_bcs 86), without a trim search. Release as bench
gain does; the first held sample is dropped; then one cycle each:
  v0_v    +0 pF, VDDA constant
  vup_v   +0 pF, VDDA raised by DV_V from a quarter into tick 26 to a quarter into tick 39
          (the gap ticks on either side of Ph3, ticks 27 to 38, where no rail switch
          conducts)
  vdn_v   the same with VDDA lowered by DV_V
  vph1_v  +0 pF, VDDA raised by DV_V from tick 64 of the cycle before to tick 13 (around
          Ph1, ticks 1 to 12)
  v1_v    +1 pF (the ten 100 fF steps), VDDA constant: the gain of this run
Each step window is checked against the sequencer's own P3 (or P1) edges in that cycle,
and the mean of v(vdda) over the phase against the intended level.

Prints gain_mv_per_ff; sens_up_ff_per_mv, sens_dn_ff_per_mv (the held-output change from
v0 divided by the gain, fF per mV of step, signed) and sens_ff_per_mv (the slope through
both Ph3 steps); sens_ph1_ff_per_mv for the Ph1 step; and the raw held values. Any
simulation error ends the run non-zero.
"""
import os
import re
import sys

import numpy as np

from improx.fit import RecordError, span
from improx.frontend import C_STEP, N_STEPS, T_TICK, FrontEnd
from improx.spice import SpiceError, read_text
from improx.trim import N_CODES

DV_V = 2e-3           # VDDA step on Ph3: small against the 0.5 V of headroom, 6.7 mV held
CX = 20e-12           # the electrode's typical value
C_FIX, C_LSB = 13.6e-12, 0.1e-12
MIM_SCALE = {"cap_typ": 1.0, "cap_wcs": 1.1, "cap_bcs": 0.9}   # the kit's cornerCAP.lib


def corner_code(header_text, cx=CX):
    """The bank code that balances cx at the MIM corner that the run's header selects
    (C_bal = k (13.6 pF + n 0.1 pF), k from cap_typ, cap_wcs or cap_bcs): 64 at typical.
    A header that names no MIM corner, or more than one, is refused."""
    found = set(re.findall(r"(?im)^\s*\.lib\s+\S*cornerCAP\.lib\s+(cap_[a-z]+)\b", header_text))
    if len(found) != 1:
        raise RecordError(f"header: {len(found)} MIM corners found, one needed")
    name = found.pop()
    if name not in MIM_SCALE:
        raise RecordError(f"header: MIM corner {name} has no scale here")
    n = int(round((cx / MIM_SCALE[name] - C_FIX) / C_LSB))
    if not 0 <= n < N_CODES:
        raise RecordError(f"code {n} for {cx} F at {name} lies outside the bank")
    return n


def sensitivity(v_ref, v_step, gain, dv):
    """Input-referred sensitivity to a supply step, in F per V (signed): the held-output
    change (v_step - v_ref) divided by the gain (V/F, positive) and by the step dv (V,
    signed, not zero)."""
    vals = np.asarray([v_ref, v_step, gain, dv], dtype=float)
    if not np.all(np.isfinite(vals)):
        raise RecordError("sensitivity: an input is not finite")
    if not gain > 0:
        raise RecordError(f"sensitivity: gain {gain:.4g} V/F is not positive")
    if dv == 0:
        raise RecordError("sensitivity: the step is zero")
    return float((v_step - v_ref) / gain / dv)


def _meas(fe, name, text):
    out = fe.s.cmd(f"meas tran {name} {text}", check=False)
    if "failed" in out.lower() or not re.search(rf"{name}\s*=\s*[-+0-9.eE]+", out):
        raise SpiceError(f"meas {name} failed: {out.strip()[-200:]!r}")
    return fe.s.value(name)


# the step windows: (tick of the rise, tick of the return, the phase's sequencer output);
# tick 0 is tick 64 of the cycle before
WINDOWS = {"ph3": (26, 39, "p3i"), "ph1": (0, 13, "p1i")}


def stepped_cycle(fe, dv, phase="ph3"):
    """One CDS cycle with VDDA at vdd + dv around one rail phase; returns its held VOUT.
    fe stands at a held sample, tick 63 of the cycle before."""
    k_up, k_dn, node = WINDOWS[phase]
    t0 = fe.t                              # tick 63: tick k of the next cycle starts at t0 + (k + 1) T
    t_up = t0 + (k_up + 1 + 0.25) * T_TICK   # a quarter into the tick, clear of both clock edges
    t_dn = t0 + (k_dn + 1 + 0.25) * T_TICK
    fe.run_to(t_up)
    t_up = fe.t
    fe.s.cmd(f"alter vdda dc = {fe.vdd + dv:.9g}")
    fe.run_to(t_dn)
    t_dn = fe.t
    fe.s.cmd(f"alter vdda dc = {fe.vdd:.9g}")
    v = fe.held()
    half = fe.vddd / 2
    rise = _meas(fe, "phr", f"when v(xdut.{node})={half} rise=LAST")
    fall = _meas(fe, "phf", f"when v(xdut.{node})={half} fall=LAST")
    if not t_up < rise < fall < t_dn:
        raise SpiceError(f"{phase} {rise:.6g} .. {fall:.6g} s is not inside the step "
                         f"{t_up:.6g} .. {t_dn:.6g} s")
    level = _meas(fe, "vph", f"avg v(vdda) from={rise:.9g} to={fall:.9g}")
    if abs(level - (fe.vdd + dv)) > 1e-3 * abs(dv):
        raise SpiceError(f"VDDA over {phase} {level:.7g} V, not {fe.vdd + dv:.7g} V")
    return v


def main():
    header = read_text(os.environ["SIGNOFF_HEADER"]) if os.environ.get("SIGNOFF_HEADER") else ""
    n = corner_code(header)
    fe = FrontEnd("vstep", cx=CX)
    try:
        fe.s.cmd("save v(xdut.p1i) v(xdut.p3i) v(vdda)")
        fe.start(code=n)                   # release; its first held sample is dropped
        v0 = fe.held()
        vup = stepped_cycle(fe, +DV_V)
        vdn = stepped_cycle(fe, -DV_V)
        vph1 = stepped_cycle(fe, +DV_V, "ph1")
        fe.set_step(N_STEPS)
        v1 = fe.held()
    finally:
        fe.close()
    gain = span(v0, v1) / (N_STEPS * C_STEP)          # V/F, signed
    s_up = sensitivity(v0, vup, gain, +DV_V)
    s_dn = sensitivity(v0, vdn, gain, -DV_V)
    s_both = sensitivity(vdn, vup, gain, 2 * DV_V)
    s_ph1 = sensitivity(v0, vph1, gain, +DV_V)
    print(f"code = {n}")
    print(f"dv_mv = {DV_V * 1e3:.3f}")
    print(f"v0_v = {v0:.6f}")
    print(f"vup_v = {vup:.6f}")
    print(f"vdn_v = {vdn:.6f}")
    print(f"vph1_v = {vph1:.6f}")
    print(f"v1_v = {v1:.6f}")
    print(f"gain_mv_per_ff = {gain * 1e-12:.5f}")
    print(f"sens_up_ff_per_mv = {s_up * 1e12:.3f}")     # F/V -> fF/mV: x 1e15 / 1e3
    print(f"sens_dn_ff_per_mv = {s_dn * 1e12:.3f}")
    print(f"sens_ff_per_mv = {s_both * 1e12:.3f}")
    print(f"sens_ph1_ff_per_mv = {s_ph1 * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
