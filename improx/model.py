"""Fits that turn the model bench's block runs into the parameters of the real-number model
(rtl/improx_model.sv), and the figures of the model's own records.

Each block run is a transient of one leaf (or the AMP path across csa1_core and csa2) that
visits a row of levels, one level a period; each fit reads the levels at fixed instants of
the period and fits the static transfer of that block (the architecture, "The real-number
model"; design review S10):

  csa1  OUT1 - OUT1(q = 0) = a1 q + a2 q^2 + a3 q^3      q: charge into SUM1 (pC)
        out1_lo, out1_hi: OUT1 at +-Q_CLIP, far past the swing, where it stops
  amp   OUT2 - OUT2(reset) = b0 + b1 d + b2 d^2 + b3 d^3  d = V4 - V2 (V)
  dda   VOUT - VCM        = c0 + c1 u + c2 u^2 + c3 u^3  u = V(C_SP21) - V(C_SP22) (V)
  bank  C_bal = cbal0 + n cbal_lsb                        AC runs of balbank
  test  C_T(k), k = 0..7, each code as the test bank's run gives it (ct_0 .. ct_7)

and a settling time constant from the largest step (the time into a 1 % band / ln 100).

The noise terms are not block runs: they come from the `.noise` densities of the whole core
(benches/noise.sp, improx_core with its top-level joins, each held phase static), the same
densities that bench noise integrates. OTA1's part at OUT1 is a sum of Ornstein-Uhlenbeck
processes (one a decade) scaled to the density's CDS-weighted variance; the CSA2, reset and
hold parts are white per sample (their integrated densities); the bridge's kT/C is
2 kT (C_X + C_T + C_bal) of charge at each Ph2 and Ph4. So the one-second record's rms
follows from the parameter file alone (record_noise_predicted): the record shows the
model's sampling and averaging of those terms, not an estimate independent of the `.noise`
one, and a term that doubles moves the record's figure by what that function says.

Every fit refuses what it cannot read: a record too short, not finite, levels out of their
order, a transfer of the wrong sign or not monotonic, an OUT1 that does not stop at the
clip levels, a noise fit that misses the density's CDS-weighted variance by more than 30 %
(within that, the fit is scaled to it), a test bank record that is not eight capacitances.
"""
import math
import re

import numpy as np
from scipy.optimize import nnls

from . import testbank
from .fit import RecordError, inl_fit

K_B = 1.380649e-23
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}   # the kit's MIM corners (cap_carea)

# the instants of the block decks' periods (s) and their levels, as the decks state them
# (benches/model_csa1.sp, model_amp.sp, model_dda.sp); the fits read the records there
CSA1_DECK = dict(c_inj=1e-12, t_period=8e-6, n_levels=13, t_base=2.4e-6, t_read=7.4e-6,
                 t_step=2.5e-6, q_clip=2.5)
AMP_DECK = dict(t_period=14e-6, n_levels=9, t_v2=2.45e-6, t_v4=4.95e-6, t_rst=5.45e-6,
                t_read=10.95e-6, t_step=6.0e-6)
DDA_DECK = dict(t_period=6e-6, n_levels=9, t_v22=2.45e-6, t_v21=4.5e-6, t_read=5.6e-6,
                t_step=3.0e-6)


# --------------------------------------------------------------------------- reading
def read_wave(path, n_vectors):
    """An ngspice wrdata file of n_vectors vectors: (t, [v1, v2, ...])."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise RecordError(f"cannot read {path}: {err}") from err
    if data.shape[1] != 2 * n_vectors or data.shape[0] < 100:
        raise RecordError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, "
                          f"{2 * n_vectors} columns and at least 100 rows wanted")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise RecordError(f"{path}: time is not increasing")
    return t, [data[:, 2 * i + 1] for i in range(n_vectors)]


def _at(t, v, when):
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.min() < t[0] or when.max() > t[-1]:
        raise RecordError(f"a reading at {when.max():.4g} s lies outside the record")
    return np.interp(when, t, v)


def _levels(t, t_period, n_levels):
    if t[-1] < n_levels * t_period * 0.999:
        raise RecordError(f"record ends at {t[-1]:.4g} s, before its {n_levels} levels")
    return np.arange(n_levels) * t_period


def _poly_fit(x, y, deg, intercept, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < deg + 3:
        raise RecordError(f"{what}: {x.size} levels, at least {deg + 3} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise RecordError(f"{what}: a level is not finite")
    if np.any(np.diff(x) <= 0):
        raise RecordError(f"{what}: the levels are not in rising order (swapped samples?)")
    powers = range(0 if intercept else 1, deg + 1)
    m = np.column_stack([x ** p for p in powers])
    coef, *_ = np.linalg.lstsq(m, y, rcond=None)
    out = dict(zip(powers, coef))
    return [float(out.get(p, 0.0)) for p in range(deg + 1)]


def _monotonic(y, sign, what):
    d = np.diff(np.asarray(y, dtype=float)) * sign
    if not np.all(d > 0):
        raise RecordError(f"{what}: the transfer is not monotonic with the expected sign")


def settling_tau(t, v, t_step, t_end, band=0.01):
    """Time constant of a step response: (time from t_step until v stays within
    band * |step| of its value at t_end) / ln(1/band)."""
    keep = (t >= t_step) & (t <= t_end)
    if keep.sum() < 10:
        raise RecordError("settling: too few points after the step")
    tt, vv = t[keep], v[keep]
    v0, v1 = vv[0], vv[-1]
    step = abs(v1 - v0)
    if not step > 0:
        raise RecordError("settling: the step does not move the output")
    out = np.nonzero(np.abs(vv - v1) > band * step)[0]
    if out.size == 0:
        return float((tt[1] - tt[0]) / math.log(1 / band))
    last = out[-1]
    if last + 1 >= tt.size - 2:
        raise RecordError("settling: the output is not settled before the reading")
    return float((tt[last + 1] - t_step) / math.log(1 / band))


# --------------------------------------------------------------------------- blocks
def fit_csa1(t, out1, inj, vcm, c_inj, t_period, n_levels, t_base, t_read, t_step, q_clip):
    """benches/model_csa1.sp: OUT1 against the charge into SUM1. c_inj in F, times in s,
    q_clip in pC. Returns o1_rst (V: OUT1 less VCM at the reading with q = 0, so the drift
    that leakage gives SUM1 over the integration is in it; it is common to Ph2 and Ph4),
    a1..a3 (V/pC^n), tau1 (s), out1_lo and out1_hi (V: OUT1 at +q_clip and -q_clip, the two
    periods after the n_levels), and the levels.
    The clip levels must show OUT1 stopped: less than 0.9 of the linear step a1 q_clip, and
    beyond every fitted level (else the record does not reach the swing's ends)."""
    t0 = _levels(t, t_period, n_levels + 2)
    base = _at(t, out1, t0[:n_levels] + t_base)
    final = _at(t, out1, t0[:n_levels] + t_read)
    q = _at(t, inj, t0[:n_levels] + t_read) * c_inj * 1e12     # pC
    dv = final - base
    _monotonic(dv, -1, "csa1")                              # more charge in, lower OUT1
    a0, a1, a2, a3 = _poly_fit(q, dv, 3, True, "csa1")
    if not a1 < 0:
        raise RecordError(f"csa1: gain {a1:.4g} V/pC is not negative")
    k = int(np.argmax(np.abs(q)))
    tau = settling_tau(t, out1, t0[k] + t_step, t0[k] + t_read)
    vcm0 = float(np.mean(_at(t, vcm, t0[:n_levels] + t_base)))
    # the two clip periods: +q_clip, then -q_clip
    qc = _at(t, inj, t0[n_levels:] + t_read) * c_inj * 1e12
    if not (abs(qc[0] - q_clip) < 0.01 * q_clip and abs(qc[1] + q_clip) < 0.01 * q_clip):
        raise RecordError(f"csa1: clip charges {qc[0]:.3g}, {qc[1]:.3g} pC, want +-{q_clip} pC")
    lo, hi = _at(t, out1, t0[n_levels:] + t_read)
    ref = float(np.mean(base)) + a0
    for lvl, name in ((lo, "out1_lo"), (hi, "out1_hi")):
        if not abs(lvl - ref) < 0.9 * abs(a1) * q_clip:
            raise RecordError(f"csa1: {name} {lvl:.4f} V follows the charge: OUT1 does not "
                              f"stop within the record")
    if not (lo < np.min(final) and hi > np.max(final)):
        raise RecordError(f"csa1: OUT1 stops at {lo:.4f} / {hi:.4f} V, inside the fitted levels "
                          f"{np.min(final):.4f} .. {np.max(final):.4f} V")
    return {"o1_rst": float(np.mean(base)) + a0 - vcm0, "a1": a1, "a2": a2, "a3": a3,
            "tau1": tau, "out1_lo": float(lo), "out1_hi": float(hi)}, \
        {"q_pc": q, "dv": dv, "drift": a0}


def fit_amp(t, out1, out2, vcm, t_period, n_levels, t_v2, t_v4, t_rst, t_read, t_step):
    """benches/model_amp.sp: OUT2 in AMP against the held difference d = V4 - V2.
    Returns o2_rst, b0..b3, tau2 and the levels."""
    t0 = _levels(t, t_period, n_levels)
    v2 = _at(t, out1, t0 + t_v2)
    v4 = _at(t, out1, t0 + t_v4)
    rst = _at(t, out2, t0 + t_rst)
    amp = _at(t, out2, t0 + t_read)
    d = v4 - v2
    dv = amp - rst
    b0, b1, b2, b3 = _poly_fit(d, dv, 3, True, "amp")
    _monotonic(dv, 1, "amp")
    if not b1 > 0:
        raise RecordError(f"amp: gain {b1:.4g} is not positive (V2 and V4 swapped?)")
    k = int(np.argmax(np.abs(d)))
    tau = settling_tau(t, out2, t0[k] + t_step, t0[k] + t_read)
    vcm0 = float(np.mean(_at(t, vcm, t0 + t_rst)))
    return {"o2_rst": float(np.mean(rst)) - vcm0, "b0": b0, "b1": b1, "b2": b2, "b3": b3,
            "tau2": tau}, {"d": d, "dv": dv}


def fit_dda(t, out2, vout, vcm, t_period, n_levels, t_v22, t_v21, t_read, t_step):
    """benches/model_dda.sp: VOUT against u = V(C_SP21) - V(C_SP22).
    Returns c0..c3, tau3 and the levels."""
    t0 = _levels(t, t_period, n_levels)
    u = _at(t, out2, t0 + t_v21) - _at(t, out2, t0 + t_v22)
    vcm0 = _at(t, vcm, t0 + t_read)
    y = _at(t, vout, t0 + t_read) - vcm0
    c0, c1, c2, c3 = _poly_fit(u, y, 3, True, "dda")
    _monotonic(y, 1, "dda")
    if not c1 > 0:
        raise RecordError(f"dda: gain {c1:.4g} is not positive")
    k = int(np.argmax(np.abs(u)))
    tau = settling_tau(t, vout, t0[k] + t_step, t0[k] + t_read)
    return {"c0": c0, "c1": c1, "c2": c2, "c3": c3, "tau3": tau}, {"u": u, "y": y}


def fit_vcm(t, vcm, t_release):
    """benches/model_vcm.sp: VCM's settled level and the time constant of its approach,
    from the slope of ln|VCM - VCM_end| between 80 % and 5 % of the first deviation."""
    keep = t >= t_release
    if keep.sum() < 20:
        raise RecordError("vcm: too few points after the release")
    tt, vv = t[keep], vcm[keep]
    v_end = float(np.mean(vv[tt >= tt[-1] - 0.05 * (tt[-1] - tt[0])]))
    dev = np.abs(vv - v_end)
    d0 = float(np.max(dev[:max(3, dev.size // 50)]))
    if not d0 > 0:
        raise RecordError("vcm: VCM does not move after the release")
    sel = (dev < 0.8 * d0) & (dev > 0.05 * d0)
    if sel.sum() < 5:
        raise RecordError("vcm: too few points on the approach")
    slope, _ = np.polyfit(tt[sel], np.log(dev[sel]), 1)
    if not slope < 0:
        raise RecordError("vcm: VCM does not approach its level")
    return {"vcm": v_end, "tau_vcm": float(-1.0 / slope)}


def fit_bank(codes, caps):
    """The bank's capacitance against code (AC runs of balbank): cbal0 + n * cbal_lsb.
    Refuses a bank that does not rise with the code."""
    n = np.asarray(codes, dtype=float)
    c = np.asarray(caps, dtype=float)
    if n.size < 3 or n.shape != c.shape or not np.all(np.isfinite(c)):
        raise RecordError("bank: at least three finite codes needed")
    if np.any(np.diff(n) <= 0):
        raise RecordError("bank: codes not in rising order")
    if np.any(np.diff(c) <= 0):
        raise RecordError("bank: the capacitance does not rise with the code")
    lsb, c0 = np.polyfit(n, c, 1)
    return {"cbal0": float(c0), "cbal_lsb": float(lsb)}


N_TEST = 8              # test bank codes k = TEST[2:0]
CT_MAX = 5e-12          # no test bank code holds 5 pF: a larger value is in the wrong unit


def read_testbank_caps(path):
    """testbank_caps.txt of benches/testbank_caps.sp: the eight capacitances C_T(k) (F),
    k = 0..7 in order, read as the bank's own row reads them (improx/testbank.py)."""
    return testbank.read_caps(path)


def fit_testbank(caps):
    """The test bank's C_T(k), k = 0..7 (F), from its block run, into ct_0 .. ct_7: each
    code as measured, so a bank whose bits slip (a bit order swapped, a bit dead) is
    modelled as it is, not smoothed into a line. Also returns the least-squares line
    (ct_line0 + k ct_unit) and the largest distance from it (ct_line_err), for the print.
    Refuses a record that is not eight finite capacitances in 0 .. 5 pF."""
    c = np.asarray(caps, dtype=float)
    if c.shape != (N_TEST,) or not np.all(np.isfinite(c)):
        raise RecordError(f"test bank: {N_TEST} finite capacitances wanted")
    if np.any(c < 0) or np.any(c > CT_MAX):
        raise RecordError("test bank: a capacitance outside 0 .. 5 pF (F wanted)")
    k = np.arange(N_TEST)
    unit, line0 = np.polyfit(k, c, 1)
    params = {f"ct_{i}": float(v) for i, v in enumerate(c)}
    return params, {"ct_unit": float(unit), "ct_line0": float(line0),
                    "ct_line_err": float(np.max(np.abs(c - (line0 + unit * k))))}


# --------------------------------------------------------------------------- noise
def ou_density(f, sig, tau):
    """One-sided density (V^2/Hz) of an Ornstein-Uhlenbeck process of rms sig and time
    constant tau."""
    return 4.0 * sig ** 2 * tau / (1.0 + (2 * np.pi * np.asarray(f) * tau) ** 2)


def fit_ou(f, density, f_corners=None, t_d=None, tol=0.30):
    """OU components whose summed densities follow density (V/sqrt(Hz)): one component a
    decade (corner 1/(2 pi tau)), weights >= 0 (non-negative least squares), in relative
    error, or with t_d in each point's share of the CDS-weighted variance.
    A sum of Lorentzians falls monotonically, so a density with a peak (a loop near its
    margin) is followed only in the large. With t_d, the fit's CDS-weighted variance must be
    within tol of the density's, and the components are then scaled so that it equals it
    (the held difference's variance is what the record's noise rests on). Returns a list of
    (tau, sig)."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(density, dtype=float) ** 2
    if f.size < 20 or np.any(np.diff(f) <= 0) or np.any(s <= 0) or not np.all(np.isfinite(s)):
        raise RecordError("ou fit: the density must rise in f, be positive and finite")
    if f_corners is None:
        f_corners = 10.0 ** np.arange(0, 9)
    taus = 1.0 / (2 * np.pi * np.asarray(f_corners, dtype=float))
    basis = np.column_stack([ou_density(f, 1.0, tau) for tau in taus])
    if t_d is None:
        w, _ = nnls(basis / s[:, None], np.ones_like(s))
    else:
        # the error in each point's share of the CDS-weighted variance (f * weight * S on a
        # log grid), with a light term in relative error that keeps the shape elsewhere
        c = f * 4.0 * np.sin(np.pi * f * t_d) ** 2
        scale = np.max(s * c)
        a = np.vstack([basis * c[:, None] / scale, 0.05 * basis / s[:, None]])
        b = np.concatenate([s * c / scale, 0.05 * np.ones_like(s)])
        w, _ = nnls(a, b)
    comps = [(float(tau), float(math.sqrt(wk))) for tau, wk in zip(taus, w) if wk > 0]
    if not comps:
        raise RecordError("ou fit: no component")
    if t_d is not None:
        weight = 4.0 * np.sin(np.pi * f * t_d) ** 2
        fit = sum(ou_density(f, sig, tau) for tau, sig in comps)
        v_data = np.trapezoid(s * weight, f)
        v_fit = np.trapezoid(fit * weight, f)
        if not abs(v_fit / v_data - 1) < tol:
            raise RecordError(f"ou fit: CDS variance {v_fit:.3g} against {v_data:.3g} V^2")
        k = math.sqrt(v_data / v_fit)
        comps = [(tau, sig * k) for tau, sig in comps]
    return comps


def ou_cds_variance(comps, t_d):
    """Exact variance of x(t + t_d) - x(t) for the OU sum: sum of 2 sig^2 (1 - e^(-t_d/tau))."""
    return float(sum(2 * sig ** 2 * (1 - math.exp(-t_d / tau)) for tau, sig in comps))


def ou_mean_cds_variance(comps, t_d, t_s, n):
    """Exact variance of the mean of n held differences d_i = x(t_i + t_d) - x(t_i),
    t_i = i t_s, for the OU sum (autocovariance sig^2 e^(-|t|/tau)): the flicker parts'
    correlation from sample to sample, which the 1/n of white terms leaves out."""
    lag = np.arange(-(n - 1), n) * t_s
    w = (n - np.abs(np.arange(-(n - 1), n))) / n ** 2
    total = 0.0
    for tau, sig in comps:
        r = lambda x: sig ** 2 * np.exp(-np.abs(x) / tau)    # noqa: E731
        cov = 2 * r(lag) - r(lag + t_d) - r(lag - t_d)
        total += float(np.sum(w * cov))
    return total


def noise_params(est, t_d):
    """The model's noise terms from the .noise estimate (improx.noise.estimate of the whole
    core's held phases): sig_amp, sig_rst, sig_hold (V, white per held sample, the
    integrated densities) and OTA1's OU components at OUT1 scaled to its CDS variance."""
    comps = fit_ou(est["f"], est["out1_density"], t_d=t_d)
    sig = {}
    for k in ("amp", "rst", "hold"):
        v = est[f"var_{k}"]
        if not (np.isfinite(v) and v >= 0):
            raise RecordError(f"noise: var_{k} is {v}")
        sig[f"sig_{k}"] = math.sqrt(v)
    return sig, comps


def record_noise_predicted(params, comps, c_sense, c_bal, gain, t_d, t_s, n_avg=30):
    """The rms (F) that the model's noise record of n_avg-sample means must give, from its
    parameters alone: per held sample, c1^2 (b1^2 var(V4 - V2) + sig_amp^2 + sig_rst^2)
    + sig_hold^2, where V4 - V2 holds the OU difference and two kT/C draws of charge
    2 kT (c_sense + c_bal) through a1; the white parts / n_avg, the OU part with its
    correlation; divided by the gain (V/F). Linear about the balance (a2, a3 left out)."""
    k_t = K_B * (params["temp_c"] + 273.15)
    var_ktc = 2 * (params["a1"] * 1e12) ** 2 * 2 * k_t * (c_sense + c_bal)     # V^2 at OUT1
    white = params["c1"] ** 2 * (params["b1"] ** 2 * var_ktc + params["sig_amp"] ** 2
                                 + params["sig_rst"] ** 2) + params["sig_hold"] ** 2
    ou = (params["c1"] * params["b1"]) ** 2 * ou_mean_cds_variance(comps, t_d, t_s, n_avg)
    if not gain > 0:
        raise RecordError("noise prediction: the gain must be positive")
    return math.sqrt(white / n_avg + ou) / gain


# --------------------------------------------------------------------------- params
PARAM_ORDER = ["vdda", "temp_c", "cbal0", "cbal_lsb", "vcm", "tau_vcm", "o1_rst", "a1", "a2",
               "a3", "out1_lo", "out1_hi", "tau1", "o2_rst", "b0", "b1", "b2", "b3", "tau2",
               "c0", "c1", "c2", "c3", "tau3", "sig_amp", "sig_rst", "sig_hold", "seed",
               "ct_0", "ct_1", "ct_2", "ct_3", "ct_4", "ct_5", "ct_6", "ct_7"]


def write_params(path, params, comps, header):
    """The model's parameter file: one 'name value' a line, '#' comments."""
    missing = [k for k in PARAM_ORDER if k not in params]
    if missing:
        raise RecordError(f"params: missing {', '.join(missing)}")
    lines = [f"# {h}" for h in header]
    for k in PARAM_ORDER:
        v = params[k]
        if not np.isfinite(v):
            raise RecordError(f"params: {k} is not finite")
        lines.append(f"{k} {int(v)}" if k == "seed" else f"{k} {v:.9g}")
    lines.append(f"n_fl {len(comps)}")
    for i, (tau, sig) in enumerate(comps, 1):
        lines += [f"fl_tau_{i} {tau:.9g}", f"fl_sig_{i} {sig:.9g}"]
    with open(path, "w", encoding="utf-8") as fh:
        fh.write("\n".join(lines) + "\n")


def model_gain(params, cx0=20e-12):
    """The model's static gain dVOUT/dC_X at C_X = C_bal (V/F), from its equations."""
    dq_dc = params["vdda"] / 2 * 1e12                 # pC of charge per F, one phase
    return 2 * dq_dc * abs(params["a1"]) * params["b1"] * params["c1"]


# --------------------------------------------------------------------------- records
def read_printed(text, name):
    """The value of 'name = value' that ngspice's print wrote in a log."""
    m = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not m:
        raise RecordError(f"no line '{name} = value' in the log")
    return float(m[-1])


def read_model_out(path, columns):
    """A file written by the model's runner (tb/model_run.sv): rows of `columns` numbers."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise RecordError(f"cannot read {path}: {err}") from err
    if data.shape[1] != columns or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: not {columns} finite columns")
    return data


def sweep_inl(cx, vout, every=100):
    """INL (% FS) of the 1 fF sweep and of its 11-point subset (every 100 fF), each against
    its own least-squares line. Returns (inl_all, inl_11, gain V/F)."""
    cx = np.asarray(cx, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if cx.size < 2 * every + 1:
        raise RecordError("sweep: too few points")
    if np.any(np.diff(cx) <= 0):
        raise RecordError("sweep: the electrode does not rise")
    dc = cx - cx[0]
    inl_all, _ = inl_fit(dc, vout)
    pick = np.arange(0, cx.size, every)
    inl_11, _ = inl_fit(dc[pick], vout[pick])
    slope = np.polyfit(dc, vout, 1)[0]
    return inl_all, inl_11, float(slope)


def record_noise(v, gain, n_avg=30):
    """rms (F) of the 500 Hz averages of a held-sample record: means of n_avg consecutive
    samples, less their mean, divided by the gain (V/F)."""
    v = np.asarray(v, dtype=float)
    if v.size < 10 * n_avg or not np.all(np.isfinite(v)):
        raise RecordError("noise record: too short or not finite")
    if not gain > 0:
        raise RecordError("noise record: the gain must be positive")
    m = v[: v.size // n_avg * n_avg].reshape(-1, n_avg).mean(axis=1)
    return float(np.std(m, ddof=1) / gain)


def corner_code(cx, cap_corner):
    """The bank code that balances cx at the MIM corner from the design values
    (C_bal = (13.6 pF + n 0.1 pF) * scale), for benches that set a code rather than search."""
    if cap_corner not in CAP_SCALE:
        raise RecordError(f"unknown cap corner {cap_corner}")
    n = round((cx / CAP_SCALE[cap_corner] - 13.6e-12) / 0.1e-12)
    return int(min(max(n, 0), 159))
