"""Input-referred noise of the held output from ngspice .noise runs: an estimate.

ngspice has no periodic noise analysis and its devices are silent in transient, so each
held phase is analysed as a static circuit (switches held) and its output noise density
is integrated here (architecture, "Budgets": noise):

  held difference   n_cds^2 = integral S_A(f) * 4 sin^2(pi f T_d) df   (Ph2 and Ph4 samples
                    of OUT1 on C_SP12 / C_SP11, T_d apart; flicker and offset cancel)
  AMP transfer      OUT2 gets C_SP / (2 C_AMP2) of that difference
  CSA2, S21, S22    the OUT2 densities in the AMP and the reset configuration, integrated
  DDA and hold      the VOUT density in hold, integrated
  per held sample   sigma_out^2 = g^2 n_cds^2 + sigma_amp^2 + sigma_rst^2 + sigma_hold^2
  500 Hz band       sigma_out / sqrt(N), N = 30 held samples averaged (white terms)
  input-referred    divided by the gain A (V/F)
"""
import math
import os

import numpy as np

from .fit import RecordError


def read_wrdata(path):
    """Frequency and density columns of an ngspice 'wrdata' file of one vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise RecordError(f"noise: cannot read {path}: {err}") from err
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise RecordError(f"noise: {path} has too few points")
    f, d = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(d))) or np.any(d < 0):
        raise RecordError(f"noise: {path} holds a density that is negative or not finite")
    if np.any(np.diff(f) <= 0):
        raise RecordError(f"noise: {path} frequencies do not rise")
    return f, d


def variance(f, density, weight=None, f_lo=1.0):
    """Integral of density^2 (density in V/sqrt(Hz)) times weight(f) from f_lo up."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(density, dtype=float) ** 2
    if weight is not None:
        s = s * weight(f)
    keep = f >= f_lo
    if keep.sum() < 2:
        raise RecordError("noise: fewer than two points above the lower limit")
    return float(np.trapezoid(s[keep], f[keep]))


def cds_weight(t_d):
    """Weight of the held difference of two samples t_d apart: |1 - exp(-j w t_d)|^2."""
    if not t_d > 0:
        raise RecordError("noise: the sample spacing must be positive")
    return lambda f: 4.0 * np.sin(np.pi * f * t_d) ** 2


def input_referred(var_cds, var_amp, var_rst, var_hold, g_amp, gain, n_avg=30):
    """Input-referred noise in F rms in the band of n_avg averaged held samples, and the
    per-sample output variance of each part (V^2) for the budget."""
    parts = {"cds": g_amp ** 2 * var_cds, "amp": var_amp, "rst": var_rst, "hold": var_hold}
    for k, v in parts.items():
        if not (v >= 0 and np.isfinite(v)):
            raise RecordError(f"noise: part {k} is {v}")
    if not gain > 0:
        raise RecordError("noise: gain must be positive")
    total = sum(parts.values())
    return float(np.sqrt(total / n_avg) / gain), parts


C_AMP1 = 3e-12
G_AMP = 0.5                 # C_SP / (2 C_AMP2): the AMP transfer of the held difference
T_D = 26 / 1.92e6           # Ph2 and Ph4 samples are 26 ticks apart
N_AVG = 30                  # 30 kHz held samples averaged into the 500 Hz band
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}   # the kit's MIM corners (cap_carea)
OP_TOL = 0.05               # OUT1 and OUT2 must sit within 50 mV of VCM
K_B = 1.380649e-23


def check_op(d, name, nodes):
    """OUT1 (node 0) or OUT2 (node 2) of the operating point of one phase near VCM."""
    try:
        op = np.loadtxt(os.path.join(d, f"op_{name}.dat"), ndmin=2)
    except (OSError, ValueError) as err:
        raise RecordError(f"{name}: cannot read its operating point: {err}") from err
    if op.shape[1] < 6 or not np.all(np.isfinite(op[0, 1::2])):
        raise RecordError(f"{name}: the operating point file holds no OUT1, VCM, OUT2")
    # wrdata of an operating point: pairs of (index, value) columns
    vals = op[0, 1::2]
    vcm = vals[1]
    for i in nodes:
        if abs(vals[i] - vcm) > OP_TOL:
            raise RecordError(f"{name}: operating point {vals[i]:.4f} V is not near VCM {vcm:.4f} V")


def estimate(d, vdd, cap, temp_c):
    """The .noise estimate of bench noise from the files benches/noise.sp wrote in d:
    noise_ff_est (fF rms in the 500 Hz band) and its parts ota1_ff, csa2_dda_ff,
    ktc_bridge_ff, and the per-sample variances (V^2) of the parts."""
    if cap not in CAP_SCALE:
        raise RecordError(f"unknown cap corner {cap}")
    for name, nodes in (("ph2", (0,)), ("ph4", (0,)), ("amp", (2,)), ("rst", (2,))):
        check_op(d, name, nodes)
    f2, d2 = read_wrdata(os.path.join(d, "psd_ph2.dat"))
    f4, d4 = read_wrdata(os.path.join(d, "psd_ph4.dat"))
    if not np.array_equal(f2, f4):
        raise RecordError("ph2 and ph4 densities on different grids")
    dcds = np.sqrt((d2 ** 2 + d4 ** 2) / 2)
    var_cds = variance(f2, dcds, cds_weight(T_D))
    var_amp = variance(*read_wrdata(os.path.join(d, "psd_amp.dat")))
    var_rst = variance(*read_wrdata(os.path.join(d, "psd_rst.dat")))
    var_hold = variance(*read_wrdata(os.path.join(d, "psd_hold.dat")))
    gain = vdd / (C_AMP1 * CAP_SCALE[cap]) * G_AMP        # V/F
    q, parts = input_referred(var_cds, var_amp, var_rst, var_hold, G_AMP, gain, N_AVG)
    per = {k: np.sqrt(v / N_AVG) / gain * 1e15 for k, v in parts.items()}
    k_t = K_B * (273.15 + temp_c)
    ktc = math.sqrt(4 * k_t * 40e-12) / vdd / math.sqrt(N_AVG)          # F rms in band
    q = math.sqrt(q ** 2 + ktc ** 2)
    return {"ktc_bridge_ff": ktc * 1e15, "ota1_ff": float(per["cds"]),
            "csa2_dda_ff": float(np.sqrt(per["amp"] ** 2 + per["rst"] ** 2 + per["hold"] ** 2)),
            "noise_ff_est": q * 1e15, "f": f2, "out1_density": dcds,
            "var_amp": var_amp, "var_rst": var_rst, "var_hold": var_hold, "var_cds": var_cds}
