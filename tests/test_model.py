"""Known-answer tests of the fits that turn the model bench's block runs into parameters
(improx/model.py): synthetic block records with a known transfer and settling, a doubled
gain, a bowed transfer, swapped samples, and missing or garbled inputs."""
import math

import numpy as np
import pytest

from improx import model as mdl
from improx.fit import RecordError

CSA1, AMP, DDA = mdl.CSA1_DECK, mdl.AMP_DECK, mdl.DDA_DECK


def csa1_record(a1=-1 / 3, a2=0.0, tau=0.3e-6, vcm=0.6, o1=0.001, order=1, leak=0.0):
    """OUT1 and the injection voltage of benches/model_csa1.sp for a known transfer; leak:
    a drift of OUT1 (V/s) from RST1's opening, as leakage of SUM1 gives it."""
    t = np.arange(0, 104e-6, 10e-9)
    tm = t % 8e-6
    k = np.floor(t / 8e-6)
    if order < 0:
        k = 12 - k
    q = -0.75 + 0.125 * k                                   # pC
    on = (tm >= 2.5e-6) & (tm < 7.5e-6)
    inj = np.where(on, q, 0.0)                              # V on 1 pF = pC
    target = a1 * q + a2 * q ** 2
    settle = 1 - np.exp(-np.clip(tm - 2.5e-6, 0, None) / tau)
    out1 = vcm + o1 + np.where(on, target * settle, 0.0) + leak * np.clip(tm - 2e-6, 0, None)
    return t, out1, inj, np.full_like(t, vcm)


def test_csa1_known_gain_and_settling():
    p, _ = mdl.fit_csa1(*csa1_record(), **CSA1)
    assert p["a1"] == pytest.approx(-1 / 3, rel=1e-3)
    assert abs(p["a2"]) < 1e-4
    assert p["o1_rst"] == pytest.approx(0.001, abs=1e-6)
    assert p["tau1"] == pytest.approx(0.3e-6, rel=0.05)


def test_csa1_leakage_drift_is_no_bow():
    # a drift common to every level (SUM1 leakage) goes into o1_rst, not into a2
    p, lv = mdl.fit_csa1(*csa1_record(leak=-600.0), **CSA1)
    assert abs(p["a2"]) < 1e-4
    assert p["a1"] == pytest.approx(-1 / 3, rel=1e-3)
    assert p["o1_rst"] == pytest.approx(0.001 - 600.0 * 5.4e-6, abs=2e-5)


def test_csa1_doubled_gain_and_bow():
    p, _ = mdl.fit_csa1(*csa1_record(a1=-2 / 3), **CSA1)
    assert p["a1"] == pytest.approx(-2 / 3, rel=1e-3)
    p, _ = mdl.fit_csa1(*csa1_record(a2=0.02), **CSA1)
    assert p["a2"] == pytest.approx(0.02, rel=0.02)


def test_csa1_swapped_or_wrong_sign_refused():
    with pytest.raises(RecordError):
        mdl.fit_csa1(*csa1_record(order=-1), **CSA1)        # levels out of their order
    with pytest.raises(RecordError):
        mdl.fit_csa1(*csa1_record(a1=+1 / 3), **CSA1)       # OUT1 rising with charge


def amp_record(b1=0.5, b0=0.0003, swap=False, vcm=0.6):
    t = np.arange(0, 126e-6, 10e-9)
    tm = t % 14e-6
    d = -0.6 + 0.15 * np.floor(t / 14e-6)
    sgn = np.where(tm < 2.75e-6, -1.0, 1.0) * (-1 if swap else 1)
    out1 = vcm + 0.5 * d * sgn
    amp_on = (tm >= 6e-6) & (tm < 11.5e-6)
    out2 = vcm + 0.002 + np.where(amp_on, (b0 + b1 * d) * (1 - np.exp(-(tm - 6e-6) / 0.2e-6)), 0)
    return t, out1, out2, np.full_like(t, vcm)


def test_amp_known_and_swapped():
    p, lv = mdl.fit_amp(*amp_record(), **AMP)
    assert p["b1"] == pytest.approx(0.5, rel=1e-3)
    assert p["b0"] == pytest.approx(0.0003, abs=1e-5)
    assert p["o2_rst"] == pytest.approx(0.002, abs=1e-6)
    p, _ = mdl.fit_amp(*amp_record(b1=1.0), **AMP)
    assert p["b1"] == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(RecordError):
        mdl.fit_amp(*amp_record(swap=True), **AMP)          # V2 and V4 exchanged


def dda_record(c1=1.0, c2=0.0, vcm=0.6):
    t = np.arange(0, 54e-6, 10e-9)
    tm = t % 6e-6
    u = -0.3 + 0.0875 * np.floor(t / 6e-6)
    out2 = vcm + np.where(tm >= 2.75e-6, u, 0.0)
    held = c1 * u + c2 * u ** 2
    vout = vcm + np.where(tm >= 3e-6, held * (1 - np.exp(-(tm - 3e-6) / 0.2e-6)), 0.0)
    return t, out2, vout, np.full_like(t, vcm)


def test_dda_known_and_bowed():
    p, _ = mdl.fit_dda(*dda_record(), **DDA)
    assert p["c1"] == pytest.approx(1.0, rel=1e-3)
    p, _ = mdl.fit_dda(*dda_record(c1=2.0, c2=0.1), **DDA)
    assert p["c1"] == pytest.approx(2.0, rel=1e-3)
    assert p["c2"] == pytest.approx(0.1, rel=0.02)
    with pytest.raises(RecordError):
        mdl.fit_dda(*dda_record(c1=-1.0), **DDA)


def test_vcm_and_bank():
    t = np.arange(0, 42e-6, 10e-9)
    v = np.where(t < 2e-6, 0.9, 0.6 + 0.3 * np.exp(-(t - 2e-6) / 2.5e-6))
    p = mdl.fit_vcm(t, v, 2e-6)
    assert p["tau_vcm"] == pytest.approx(2.5e-6, rel=0.02)
    assert p["vcm"] == pytest.approx(0.6, abs=1e-4)
    codes = [0, 32, 64, 96, 128, 159]
    p = mdl.fit_bank(codes, [13.6e-12 + n * 0.2e-12 for n in codes])
    assert p["cbal_lsb"] == pytest.approx(0.2e-12, rel=1e-6)
    with pytest.raises(RecordError):
        mdl.fit_bank(codes, [13.6e-12 - n * 0.1e-12 for n in codes])


def test_ou_fit_recovers_known_density():
    f = np.logspace(0, 9, 181)
    comps = [(1 / (2 * np.pi * 10.0), 1e-3), (1 / (2 * np.pi * 1e6), 3e-4)]
    s = sum(mdl.ou_density(f, sig, tau) for tau, sig in comps)
    t_d = 26 / 1.92e6
    fit = mdl.fit_ou(f, np.sqrt(s), t_d=t_d)
    assert mdl.ou_cds_variance(fit, t_d) == pytest.approx(mdl.ou_cds_variance(comps, t_d),
                                                          rel=0.02)
    # a 1/f density with a white floor that rolls off at 1 MHz (a closed loop): the CDS
    # variance of the fit against the integral
    flick = np.sqrt(1e-12 / f + 1e-15 / (1 + (f / 1e6) ** 2))
    fit = mdl.fit_ou(f, flick, t_d=t_d)
    weight = 4 * np.sin(np.pi * f * t_d) ** 2
    v_data = np.trapezoid(flick ** 2 * weight, f)
    assert mdl.ou_cds_variance(fit, t_d) == pytest.approx(v_data, rel=0.1)


def test_ou_fit_of_a_peaked_density_keeps_its_cds_variance():
    # a closed loop near its margin peaks, which Lorentzians cannot: a mild peak is followed
    # in the large and scaled to its CDS-weighted variance; a sharp one is refused
    f = np.logspace(0, 9, 181)
    t_d = 26 / 1.92e6
    weight = 4 * np.sin(np.pi * f * t_d) ** 2

    def loop(zeta, f0=2e5):
        h2 = 1.0 / ((1 - (f / f0) ** 2) ** 2 + (2 * zeta * f / f0) ** 2)
        return np.sqrt((1e-14 + 1e-10 / f) * h2 + 1e-18 / (1 + (f / 1e8) ** 2))

    dens = loop(1.2)
    fit = mdl.fit_ou(f, dens, t_d=t_d)
    v_data = np.trapezoid(dens ** 2 * weight, f)
    v_fit = np.trapezoid(sum(mdl.ou_density(f, sig, tau) for tau, sig in fit) * weight, f)
    assert v_fit == pytest.approx(v_data, rel=1e-9)
    with pytest.raises(RecordError):
        mdl.fit_ou(f, loop(0.15), t_d=t_d)


def test_ou_fit_refuses_garbled():
    f = np.logspace(0, 9, 181)
    with pytest.raises(RecordError):
        mdl.fit_ou(f, np.full_like(f, np.nan))
    with pytest.raises(RecordError):
        mdl.fit_ou(f[::-1], np.ones_like(f))


def test_records():
    rng = np.random.default_rng(1)
    v = 0.6 + 1e-3 * rng.standard_normal(30000)
    q = mdl.record_noise(v, 1.0)
    assert q == pytest.approx(1e-3 / math.sqrt(30), rel=0.06)
    cx = 20e-12 + np.arange(1001) * 1e-15
    bow = 0.2e9 * (cx - 20e-12) + 1e-3 * np.sin(np.pi * np.arange(1001) / 1000)
    inl_all, inl_11, g = mdl.sweep_inl(cx, 0.6 + bow)
    assert g == pytest.approx(0.2e9, rel=0.01)
    assert inl_all > 0.3 and inl_11 > 0.3
    with pytest.raises(RecordError):
        mdl.sweep_inl(cx[::-1], bow)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(RecordError):
        mdl.read_wave(str(tmp_path / "none.dat"), 3)
    bad = tmp_path / "bad.dat"
    bad.write_text("1 2 3\n4 5\n")
    with pytest.raises(RecordError):
        mdl.read_wave(str(bad), 3)
    with pytest.raises(RecordError):
        mdl.read_printed("cbank_0 = 1e-12\n", "cbank_32")
    with pytest.raises(RecordError):
        mdl.write_params(str(tmp_path / "p.txt"), {"vdda": 1.2}, [], [])


def test_corner_code():
    assert mdl.corner_code(20e-12, "typ") == 64
    assert mdl.corner_code(20e-12, "wcs") == 46
    assert mdl.corner_code(20e-12, "bcs") == 86
    with pytest.raises(RecordError):
        mdl.corner_code(20e-12, "nokit")
