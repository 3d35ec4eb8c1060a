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
