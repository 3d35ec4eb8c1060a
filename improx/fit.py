"""Fits on held-output records of the IMPROX front end.

The held output is VOUT - VDDA/2 = A * (C_X - C_bal) (architecture, "Signal path"), so a
record is a list of electrode changes (F) and held voltages (V). Every function refuses a
record it cannot read: too short, not finite, unsorted in time, or with a gain of the
wrong sign.
"""
import numpy as np


class RecordError(ValueError):
    """A record that cannot give a figure (missing, garbled, or of the wrong sign)."""


def _vectors(x, y, least=2):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as err:
        raise RecordError(f"record is not numeric: {err}") from err
    if x.ndim != 1 or x.shape != y.shape:
        raise RecordError("record: x and y must be one-dimensional and of equal length")
    if x.size < least:
        raise RecordError(f"record: {x.size} points, at least {least} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise RecordError("record holds a value that is not finite")
    if np.ptp(x) <= 0:
        raise RecordError("record: the inputs do not move")
    return x, y


def gain_fit(dc, vout):
    """Least-squares gain of held output against electrode change.

    dc: electrode changes in F; vout: held outputs in V. Returns (gain in V/F, intercept
    in V). The front end's gain is positive (VOUT rises with C_X); a record whose slope
    is not positive is refused, which is how a sign-flipped record is caught.
    """
    x, y = _vectors(dc, vout)
    slope, intercept = np.polyfit(x, y, 1)
    if not slope > 0:
        raise RecordError(f"gain {slope:.4g} V/F is not positive: sign-flipped record")
    return float(slope), float(intercept)


def span(v_before, v_after):
    """Signed held-output change in V for the 0 to 1 pF step: negative is a failure,
    and is returned as it is so that the row sees the sign."""
    v = np.asarray([v_before, v_after], dtype=float)
    if not np.all(np.isfinite(v)):
        raise RecordError("span: a held sample is not finite")
    return float(v[1] - v[0])


def inl_fit(dc, vout, full_scale=None):
    """Integral nonlinearity: largest distance of the held outputs from their
    least-squares line, in % of full scale (the line's rise over the record unless
    full_scale in V is given). Returns (inl_pct, residuals in V)."""
    x, y = _vectors(dc, vout, least=3)
    slope, intercept = gain_fit(x, y)
    resid = y - (slope * x + intercept)
    fs = slope * np.ptp(x) if full_scale is None else float(full_scale)
    if not fs > 0:
        raise RecordError("inl: full scale must be positive")
    return float(100.0 * np.max(np.abs(resid)) / fs), resid


def offset_extract(v_zero, v_step, step, vref):
    """Input-referred offset from two held samples of one run.

    v_zero: held output with the electrode at its base value; v_step: held output after
    the electrode grew by step (F); vref: the output's zero (VDDA/2). Returns
    (offset in F, gain in V/F). The offset is the electrode change that would bring the
    held output to vref: (v_zero - vref) / gain. Swapped samples give a negative gain,
    which is refused.
    """
    vals = np.asarray([v_zero, v_step, step, vref], dtype=float)
    if not np.all(np.isfinite(vals)):
        raise RecordError("offset: an input is not finite")
    if not step > 0:
        raise RecordError("offset: the step must be positive")
    gain = (v_step - v_zero) / step
    if not gain > 0:
        raise RecordError(f"offset: gain {gain:.4g} V/F is not positive: swapped samples")
    return float((v_zero - vref) / gain), float(gain)


def wake_time(t, v, t_release, full_scale, tol=0.01):
    """Time from t_release until v stays within tol * full_scale of its final value.

    t, v: the held output's waveform (t increasing). The final value is the mean of the
    last 2 % of the record. Returns seconds. A record that never settles, or that ends
    before it shows a settled stretch, is refused.
    """
    t, v = _vectors(t, v, least=10)
    if np.any(np.diff(t) < 0):
        raise RecordError("wake: time is not increasing")
    if not (t[0] <= t_release < t[-1]):
        raise RecordError("wake: release lies outside the record")
    if not full_scale > 0:
        raise RecordError("wake: full scale must be positive")
    tail = t >= t[-1] - 0.02 * (t[-1] - t_release)
    final = float(np.mean(v[tail]))
    out = np.abs(v - final) > tol * full_scale
    after = t >= t_release
    bad = np.nonzero(out & after)[0]
    if bad.size == 0:
        return 0.0
    last = bad[-1]
    if last + 1 >= t.size or t[last + 1] >= t[-1] - 0.02 * (t[-1] - t_release):
        raise RecordError("wake: the output does not stay settled before the record ends")
    return float(t[last + 1] - t_release)


def ripple(v, full_scale):
    """Peak-to-peak movement of the held output in % of full scale over a stretch where
    the input is constant."""
    v = np.asarray(v, dtype=float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise RecordError("ripple: record too short or not finite")
    if not full_scale > 0:
        raise RecordError("ripple: full scale must be positive")
    return float(100.0 * np.ptp(v) / full_scale)


# --- production test sweep (architecture, "Production test mode: the test-capacitor bank")
C_TEST = 125e-15          # one test unit (cells/testbank.spice)
N_TEST = 8                # codes k = TEST[2:0] = 0 .. 7
C_AMP1, C_SP, C_AMP2 = 3e-12, 2e-12, 2e-12       # cells/csa1_core.spice, csa2.spice
# C_T(7) as drawn: 7 units of 125 fF (9.075 um cap_cmim: 124.99 fF at typical MIM) plus the
# enabled bits' wiring and TG junctions, which swing with SENSE and add to C_T: 951.8 fF by
# charge at tt (bench testbank_caps on the extracted bank alone, C_T(7) - C_T(0)), so 76.8 fF
# of it is wiring, which does not follow the MIM corner (1038.0 and 865.5 fF at MIM +10 % and
# -10 %, against 1039.3 and 864.3 fF from the two parts)
C_T_UNIT = 124.99e-15
C_T7_WIRING = 951.8e-15 - 7 * C_T_UNIT
MIM_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}   # the kit's MIM corners (cap_carea)


def test_step_design(cap="typ"):
    """Design value of the held-output step for TEST 0 -> 7 over VDDA at the MIM corner cap:
    dVOUT / VDDA = C_T(7) / (2 C_AMP1) x C_SP / C_AMP2, every capacitor MIM but C_T(7)'s
    wiring (0.1586 at typical MIM, 0.1575 at +10 %, 0.1601 at -10 %)."""
    if cap not in MIM_SCALE:
        raise RecordError(f"unknown MIM corner {cap!r}")
    m = MIM_SCALE[cap]
    return (7 * C_T_UNIT * m + C_T7_WIRING) / (2 * C_AMP1 * m) * (C_SP * m) / (C_AMP2 * m)


TEST_STEP_DESIGN = test_step_design("typ")


def gain_design(vdd, cap="typ"):
    """The gain A of the design at the corner (V per F of electrode change): the held output
    moves by VDDA x dC / (2 C_AMP1) x C_SP / C_AMP2 (architecture, "Signal path"), every
    capacitor MIM, so A follows VDDA and 1 / (MIM scale): 0.2 mV/fF at 1.2 V and typical MIM."""
    if cap not in MIM_SCALE:
        raise RecordError(f"unknown MIM corner {cap!r}")
    if not vdd > 0:
        raise RecordError(f"VDDA {vdd!r} is not positive")
    m = MIM_SCALE[cap]
    return vdd / (2 * C_AMP1 * m) * (C_SP * m) / (C_AMP2 * m)


def production_sweep(vout, vdd, full_scale, design=TEST_STEP_DESIGN):
    """Figures of the TEST sweep: vout, the held outputs at k = 0 .. 7 in code order (V);
    vdd, VDDA (V); full_scale, the same run's held change for a 1 pF electrode step (V).

    Returns (step, step_err_pct, inl_pct_fs): the change for k = 0 -> 7 over VDDA (signed),
    its error against design in % (signed), and the INL of the eight codes against their
    least-squares line in % of the 1 pF full scale. A record with a falling slope, a
    missing code or a value that is not finite is refused."""
    v = np.asarray(vout, dtype=float) if vout is not None else np.asarray([])
    if v.ndim != 1 or v.size != N_TEST:
        raise RecordError(f"test sweep: {N_TEST} held outputs wanted, got {v.size}")
    if not (np.isfinite(vdd) and vdd > 0 and np.isfinite(full_scale) and full_scale > 0):
        raise RecordError("test sweep: VDDA and the full scale must be positive")
    inl, _ = inl_fit(np.arange(N_TEST) * C_TEST, v, full_scale=full_scale)
    step = float((v[-1] - v[0]) / vdd)
    return step, 100.0 * (step / design - 1.0), inl
