"""Known-answer tests of the .noise integration."""
import math

import numpy as np
import pytest

from improx.fit import RecordError
from improx.noise import cds_weight, input_referred, read_wrdata, variance


def approx(expected, **kw):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any
    capacitance in F or noise in F rms, however wrong."""
    kw.setdefault("abs", 0.0)
    kw.setdefault("rel", 1e-6)
    return pytest.approx(expected, **kw)


def test_white_rc_integrates_to_kt_over_c(tmp_path):
    kt, r, c = 1.380649e-23 * 300, 1e3, 1e-12
    f = np.logspace(0, 12, 4000)
    d = np.sqrt(4 * kt * r / (1 + (2 * np.pi * f * r * c) ** 2))
    p = tmp_path / "n.dat"
    np.savetxt(p, np.column_stack([f, d]))
    ff, dd = read_wrdata(p)
    assert variance(ff, dd) == approx(kt / c, rel=0.01)


def test_cds_cancels_flicker_and_doubles_white():
    f = np.logspace(0, 8, 20000)
    white = np.full_like(f, 1e-8)
    flick = 1e-6 / np.sqrt(f)
    td = 13.5e-6
    band = f <= 1e6
    v_white = variance(f[band], white[band], cds_weight(td))
    assert v_white == approx(2 * variance(f[band], white[band]), rel=0.02)
    low = f <= 1e3      # below 1 kHz the difference of samples 13.5 us apart removes flicker
    assert variance(f[low], flick[low], cds_weight(td)) < 0.01 * variance(f[low], flick[low])


def test_input_referred_known_answer():
    a = 0.2e-3 / 1e-15
    q, parts = input_referred(4e-8, 0, 0, 0, 0.5, a, n_avg=1)
    assert q == approx(0.1e-3 / a)
    assert parts["cds"] == approx(1e-8)
    q30, _ = input_referred(4e-8, 0, 0, 0, 0.5, a)
    assert q30 == approx(q / np.sqrt(30))


def test_refuses_garbled(tmp_path):
    p = tmp_path / "bad.dat"
    p.write_text("1 2\nx y\n")
    with pytest.raises(RecordError):
        read_wrdata(p)
    with pytest.raises(RecordError):
        read_wrdata(tmp_path / "missing.dat")
    with pytest.raises(RecordError):
        input_referred(-1.0, 0, 0, 0, 0.5, 1.0)


# --------------------------------------------------------------------------- estimate()
def lorentz(f, s0, fc):
    return np.sqrt(s0 / (1 + (f / fc) ** 2))


def write_phases(d, s_ph2=1e-14, s_ph4=3e-14, s_amp=2e-14, s_rst=1e-14, s_hold=4e-14,
                 fc=1e4, op=(0.6, 0.6, 0.6), drop=None):
    """The files that benches/noise.sp writes, with Lorentzian densities s0/(1 + (f/fc)^2)
    (V^2/Hz): plain variance s0 fc pi/2, CDS-weighted pi s0 fc (1 - exp(-2 pi fc T_d))."""
    f = np.logspace(0, 10, 100001)
    for name, s0 in (("ph2", s_ph2), ("ph4", s_ph4), ("amp", s_amp), ("rst", s_rst),
                     ("hold", s_hold)):
        if name == drop:
            continue
        np.savetxt(d / f"psd_{name}.dat", np.column_stack([f, lorentz(f, s0, fc)]))
        np.savetxt(d / f"op_{name}.dat", [[0, op[0], 0, op[1], 0, op[2]]])


def test_estimate_known_answer(tmp_path):
    from improx.noise import G_AMP, T_D, estimate
    write_phases(tmp_path)
    fc, vdd = 1e4, 1.2
    est = estimate(str(tmp_path), vdd, "typ", 27.0)
    # by hand: the held difference of the mean Ph2/Ph4 density (2e-14), through the AMP
    # transfer C_SP/(2 C_AMP2) = 0.5; the other parts plain; 30 samples; A = VDDA/3 pF * 0.5
    var_cds = math.pi * 2e-14 * fc * (1 - math.exp(-2 * math.pi * fc * T_D))
    plain = lambda s0: s0 * fc * math.pi / 2                          # noqa: E731
    a = vdd / 3e-12 * 0.5
    assert G_AMP == 0.5
    assert est["var_cds"] == approx(var_cds, rel=0.01)
    assert est["var_amp"] == approx(plain(2e-14), rel=0.01)
    assert est["var_hold"] == approx(plain(4e-14), rel=0.01)
    ota = math.sqrt(0.25 * var_cds / 30) / a
    csa2 = math.sqrt((plain(2e-14) + plain(1e-14) + plain(4e-14)) / 30) / a
    ktc = math.sqrt(4 * 1.380649e-23 * 300.15 * 40e-12) / vdd / math.sqrt(30)
    assert est["ota1_ff"] == approx(ota * 1e15, rel=0.01)
    assert est["csa2_dda_ff"] == approx(csa2 * 1e15, rel=0.01)
    assert est["ktc_bridge_ff"] == approx(ktc * 1e15, rel=1e-6)
    assert est["noise_ff_est"] == approx(math.sqrt(ota ** 2 + csa2 ** 2 + ktc ** 2) * 1e15,
                                                rel=0.01)
    # the MIM corner moves A: at wcs C_AMP1 is 3.3 pF, so the same output noise is 1.1 x
    wcs = estimate(str(tmp_path), vdd, "wcs", 27.0)
    assert wcs["csa2_dda_ff"] == approx(1.1 * csa2 * 1e15, rel=0.01)


def test_estimate_refuses_missing_or_off_point(tmp_path):
    from improx.noise import estimate
    (tmp_path / "a").mkdir()
    write_phases(tmp_path / "a", drop="hold")
    with pytest.raises(RecordError):
        estimate(str(tmp_path / "a"), 1.2, "typ", 27.0)
    (tmp_path / "b").mkdir()
    write_phases(tmp_path / "b", op=(0.3, 0.6, 0.6))            # OUT1 far from VCM
    with pytest.raises(RecordError):
        estimate(str(tmp_path / "b"), 1.2, "typ", 27.0)
    with pytest.raises(RecordError):
        estimate(str(tmp_path / "b"), 1.2, "nokit", 27.0)
    (tmp_path / "c").mkdir()
    write_phases(tmp_path / "c", drop="amp")                      # no operating point either
    with pytest.raises(RecordError):
        estimate(str(tmp_path / "c"), 1.2, "typ", 27.0)
