"""Bench vstep: the held output's sensitivity to a VDDA step around Ph3 or Ph1 (datasheet, "VDDA-step sensitivity")."""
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
# tick 0 is tick 64 of the cycle before. Each step spans the gap ticks on either side of its
# rail phase (Ph3 27-38, Ph1 1-12), where no rail switch conducts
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
    # the window is checked against the sequencer's own edges, and VDDA over the phase
    # against the intended level
    if not t_up < rise < fall < t_dn:
        raise SpiceError(f"{phase} {rise:.6g} .. {fall:.6g} s is not inside the step "
                         f"{t_up:.6g} .. {t_dn:.6g} s")
    level = _meas(fe, "vph", f"avg v(vdda) from={rise:.9g} to={fall:.9g}")
    if abs(level - (fe.vdd + dv)) > 1e-3 * abs(dv):
        raise SpiceError(f"VDDA over {phase} {level:.7g} V, not {fe.vdd + dv:.7g} V")
    return v


def main():
    header = read_text(os.environ["SIGNOFF_HEADER"]) if os.environ.get("SIGNOFF_HEADER") else ""
    # the nominal code at tt, or the one that balances 20 pF at the corner's MIM scale; no
    # trim search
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
        v1 = fe.held()                     # +1 pF: the gain of this run
    finally:
        fe.close()
    gain = span(v0, v1) / (N_STEPS * C_STEP)          # V/F, signed
    s_up = sensitivity(v0, vup, gain, +DV_V)
    s_dn = sensitivity(v0, vdn, gain, -DV_V)
    s_both = sensitivity(vdn, vup, gain, 2 * DV_V)     # the slope through both Ph3 steps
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
