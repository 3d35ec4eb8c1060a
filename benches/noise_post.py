"""Post of the noise deck: integrates the .noise densities written by benches/noise.sp
and prints the input-referred noise in the 500 Hz band, an estimate (improx/noise.py).

Prints noise_ff_est and, for the error budget, ota1_ff (the held difference: OTA1,
bridge and C_SP11/12 switches, VCM), csa2_dda_ff (AMP, reset and hold parts) and
ktc_bridge_ff. The kT/C that C_X and C_bal keep when the Ph1/Ph3 rail switches open is
not seen by a static .noise of a sampling phase, so it is added from its formula,
4 kT (C_X + C_bal) of charge a held sample, and printed apart.
"""
import os
import sys

import numpy as np

from improx.fit import RecordError
from improx.noise import cds_weight, input_referred, read_wrdata, variance

C_AMP1 = 3e-12
G_AMP = 0.5                 # C_SP / (2 C_AMP2): the AMP transfer of the held difference
T_D = 26 / 1.92e6           # Ph2 and Ph4 samples are 26 ticks apart
N_AVG = 30                  # 30 kHz held samples averaged into the 500 Hz band
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}   # the kit's MIM corners (cap_carea)
OP_TOL = 0.05               # OUT1 and OUT2 must sit within 50 mV of VCM


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    cap = os.environ.get("SIGNOFF_CAP") or "typ"
    if cap not in CAP_SCALE:
        raise RecordError(f"unknown cap corner {cap}")
    for name, nodes in (("ph2", (0,)), ("ph4", (0,)), ("amp", (2,)), ("rst", (2,))):
        op = np.loadtxt(os.path.join(d, f"op_{name}.dat"), ndmin=2)
        # wrdata of an operating point: pairs of (index, value) columns
        vals = op[0, 1::2]
        vcm = vals[1]
        for i in nodes:
            if abs(vals[i] - vcm) > OP_TOL:
                raise RecordError(f"{name}: operating point {vals[i]:.4f} V is not near VCM {vcm:.4f} V")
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
    k_t = 1.380649e-23 * (273.15 + float(os.environ.get("SIGNOFF_TEMP", "27")))
    ktc = np.sqrt(4 * k_t * 40e-12) / vdd / np.sqrt(N_AVG)          # F rms in band
    q = np.sqrt(q ** 2 + ktc ** 2)
    print(f"ktc_bridge_ff = {ktc * 1e15:.4f}")
    print(f"ota1_ff = {per['cds']:.4f}")
    print(f"csa2_dda_ff = {np.sqrt(per['amp'] ** 2 + per['rst'] ** 2 + per['hold'] ** 2):.4f}")
    print(f"noise_ff_est = {q * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
