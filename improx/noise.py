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
