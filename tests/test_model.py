"""Known-answer tests of the fits that turn the model bench's block runs into parameters
(improx/model.py): synthetic block records with a known transfer and settling, a doubled
gain, a bowed transfer, swapped samples, and missing or garbled inputs."""
import math

import numpy as np
import pytest

from improx import model as mdl
from improx.fit import RecordError


def approx(expected, **kw):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any
    capacitance in F or noise in F rms, however wrong."""
    kw.setdefault("abs", 0.0)
    kw.setdefault("rel", 1e-6)
    return pytest.approx(expected, **kw)

CSA1, AMP, DDA = mdl.CSA1_DECK, mdl.AMP_DECK, mdl.DDA_DECK


def csa1_record(a1=-1 / 3, a2=0.0, a3=0.0, tau=0.3e-6, vcm=0.6, o1=0.001, order=1, leak=0.0,
                lo=0.25, hi=0.95):
    """OUT1 and the injection voltage of benches/model_csa1.sp for a known transfer: 13
    levels -0.75 .. +0.75 pC, then +2.5 and -2.5 pC where OUT1 stops at lo and hi (V);
    leak: a drift of OUT1 (V/s) from RST1's opening, as leakage of SUM1 gives it."""
    t = np.arange(0, 120e-6, 10e-9)
    tm = t % 8e-6
    k = np.floor(t / 8e-6)
    kk = 12 - k if order < 0 else k
    q = np.where(k < 13, -0.75 + 0.125 * kk, np.where(k < 14, 2.5, -2.5))    # pC
    on = (tm >= 2.5e-6) & (tm < 7.5e-6)
    inj = np.where(on, q, 0.0)                              # V on 1 pF = pC
    target = a1 * q + a2 * q ** 2 + a3 * q ** 3
    settle = 1 - np.exp(-np.clip(tm - 2.5e-6, 0, None) / tau)
    out1 = vcm + o1 + np.where(on, target * settle, 0.0) + leak * np.clip(tm - 2e-6, 0, None)
    return t, np.clip(out1, lo, hi), inj, np.full_like(t, vcm)


def test_csa1_known_gain_and_settling():
    p, _ = mdl.fit_csa1(*csa1_record(), **CSA1)
    assert p["a1"] == approx(-1 / 3, rel=1e-3)
    assert abs(p["a2"]) < 1e-4
    assert abs(p["a3"]) < 1e-4
    assert p["o1_rst"] == approx(0.001, abs=1e-6)
    assert p["tau1"] == approx(0.3e-6, rel=0.05)


def test_csa1_known_curvature_each_sign():
    # a2 and a3 of either sign come back with theirs (a flipped sign or a factor 2 fails)
    for a2, a3 in ((0.02, 0.004), (-0.02, -0.004)):
        p, _ = mdl.fit_csa1(*csa1_record(a2=a2, a3=a3), **CSA1)
        assert p["a2"] == approx(a2, rel=1e-3)
        assert p["a3"] == approx(a3, rel=1e-3)
    p, _ = mdl.fit_csa1(*csa1_record(o1=-0.003, tau=0.6e-6), **CSA1)
    assert p["o1_rst"] == approx(-0.003, abs=1e-6)
    assert p["tau1"] == approx(0.6e-6, rel=0.05)


def test_csa1_clip_levels_from_the_record():
    p, _ = mdl.fit_csa1(*csa1_record(lo=0.25, hi=0.95), **CSA1)
    assert p["out1_lo"] == approx(0.25, abs=1e-9)
    assert p["out1_hi"] == approx(0.95, abs=1e-9)
    p, _ = mdl.fit_csa1(*csa1_record(lo=0.12, hi=1.05), **CSA1)
    assert p["out1_lo"] == approx(0.12, abs=1e-9)
    assert p["out1_hi"] == approx(1.05, abs=1e-9)


def test_csa1_clip_levels_refused_when_not_reached():
    # OUT1 that follows the +-2.5 pC (no clipping in the record): the levels are not read
    with pytest.raises(RecordError):
        mdl.fit_csa1(*csa1_record(lo=-5.0, hi=5.0), **CSA1)
    # OUT1 that stops inside the fitted levels (VCM - 0.2 V): refused too
    with pytest.raises(RecordError):
        mdl.fit_csa1(*csa1_record(lo=0.4, hi=0.95), **CSA1)


def test_csa1_leakage_drift_is_no_bow():
    # a drift common to every level (SUM1 leakage) goes into o1_rst, not into a2
    p, lv = mdl.fit_csa1(*csa1_record(leak=-600.0), **CSA1)
    assert abs(p["a2"]) < 1e-4
    assert p["a1"] == approx(-1 / 3, rel=1e-3)
    assert p["o1_rst"] == approx(0.001 - 600.0 * 5.4e-6, abs=2e-5)


def test_csa1_doubled_gain_and_bow():
    p, _ = mdl.fit_csa1(*csa1_record(a1=-2 / 3, lo=0.0, hi=1.2), **CSA1)
    assert p["a1"] == approx(-2 / 3, rel=1e-3)
    p, _ = mdl.fit_csa1(*csa1_record(a2=0.02), **CSA1)
    assert p["a2"] == approx(0.02, rel=0.02)


def test_csa1_swapped_or_wrong_sign_refused():
    with pytest.raises(RecordError):
        mdl.fit_csa1(*csa1_record(order=-1), **CSA1)        # levels out of their order
    with pytest.raises(RecordError):
        mdl.fit_csa1(*csa1_record(a1=+1 / 3), **CSA1)       # OUT1 rising with charge


def amp_record(b1=0.5, b0=0.0003, b2=0.0, b3=0.0, tau=0.2e-6, swap=False, vcm=0.6, o2=0.002):
    t = np.arange(0, 126e-6, 10e-9)
    tm = t % 14e-6
    d = -0.6 + 0.15 * np.floor(t / 14e-6)
    sgn = np.where(tm < 2.75e-6, -1.0, 1.0) * (-1 if swap else 1)
    out1 = vcm + 0.5 * d * sgn
    amp_on = (tm >= 6e-6) & (tm < 11.5e-6)
    f2 = b0 + b1 * d + b2 * d ** 2 + b3 * d ** 3
    out2 = vcm + o2 + np.where(amp_on, f2 * (1 - np.exp(-(tm - 6e-6) / tau)), 0)
    return t, out1, out2, np.full_like(t, vcm)


def test_amp_known_and_swapped():
    p, lv = mdl.fit_amp(*amp_record(), **AMP)
    assert p["b1"] == approx(0.5, rel=1e-3)
    assert p["b0"] == approx(0.0003, abs=1e-5)
    assert p["o2_rst"] == approx(0.002, abs=1e-6)
    assert p["tau2"] == approx(0.2e-6, rel=0.05)
    p, _ = mdl.fit_amp(*amp_record(b1=1.0), **AMP)
    assert p["b1"] == approx(1.0, rel=1e-3)
    with pytest.raises(RecordError):
        mdl.fit_amp(*amp_record(swap=True), **AMP)          # V2 and V4 exchanged


def test_amp_known_terms_each_sign():
    for sgn in (1, -1):
        p, _ = mdl.fit_amp(*amp_record(b0=sgn * 0.004, b2=sgn * 0.05, b3=sgn * 0.1,
                                       tau=0.45e-6, o2=-sgn * 0.003), **AMP)
        assert p["b0"] == approx(sgn * 0.004, rel=1e-3)
        assert p["b2"] == approx(sgn * 0.05, rel=1e-3)
        assert p["b3"] == approx(sgn * 0.1, rel=1e-3)
        assert p["o2_rst"] == approx(-sgn * 0.003, abs=1e-6)
        assert p["tau2"] == approx(0.45e-6, rel=0.05)


def dda_record(c1=1.0, c2=0.0, c0=0.0, c3=0.0, tau=0.2e-6, vcm=0.6):
    t = np.arange(0, 54e-6, 10e-9)
    tm = t % 6e-6
    u = -0.3 + 0.0875 * np.floor(t / 6e-6)
    out2 = vcm + np.where(tm >= 2.75e-6, u, 0.0)
    held = c0 + c1 * u + c2 * u ** 2 + c3 * u ** 3
    vout = vcm + np.where(tm >= 3e-6, held * (1 - np.exp(-(tm - 3e-6) / tau)), 0.0)
    return t, out2, vout, np.full_like(t, vcm)


def test_dda_known_and_bowed():
    p, _ = mdl.fit_dda(*dda_record(), **DDA)
    assert p["c1"] == approx(1.0, rel=1e-3)
    assert p["tau3"] == approx(0.2e-6, rel=0.05)
    p, _ = mdl.fit_dda(*dda_record(c1=2.0, c2=0.1), **DDA)
    assert p["c1"] == approx(2.0, rel=1e-3)
    assert p["c2"] == approx(0.1, rel=0.02)
    with pytest.raises(RecordError):
        mdl.fit_dda(*dda_record(c1=-1.0), **DDA)


def test_dda_known_terms_each_sign():
    for sgn in (1, -1):
        p, _ = mdl.fit_dda(*dda_record(c0=sgn * 0.004, c2=sgn * 0.03, c3=sgn * 0.2,
                                       tau=0.1e-6), **DDA)
        assert p["c0"] == approx(sgn * 0.004, rel=1e-3)
        assert p["c2"] == approx(sgn * 0.03, rel=1e-3)
        assert p["c3"] == approx(sgn * 0.2, rel=1e-3)
        assert p["tau3"] == approx(0.1e-6, rel=0.05)


def test_vcm_and_bank():
    t = np.arange(0, 42e-6, 10e-9)
    v = np.where(t < 2e-6, 0.9, 0.6 + 0.3 * np.exp(-(t - 2e-6) / 2.5e-6))
    p = mdl.fit_vcm(t, v, 2e-6)
    assert p["tau_vcm"] == approx(2.5e-6, rel=0.02)
    assert p["vcm"] == approx(0.6, abs=1e-4)
    v = np.where(t < 2e-6, 0.0, 0.57 * (1 - np.exp(-(t - 2e-6) / 5e-6)))    # rising from 0
    p = mdl.fit_vcm(t, v, 2e-6)
    assert p["tau_vcm"] == approx(5e-6, rel=0.02)
    assert p["vcm"] == approx(0.57, abs=2e-3)
    codes = [0, 32, 64, 96, 128, 159]
    p = mdl.fit_bank(codes, [13.6e-12 + n * 0.2e-12 for n in codes])
    assert p["cbal_lsb"] == approx(0.2e-12, rel=1e-6)
    assert p["cbal0"] == approx(13.6e-12, rel=1e-6)
    p = mdl.fit_bank(codes, [6.8e-12 + n * 0.1e-12 for n in codes])
    assert p["cbal0"] == approx(6.8e-12, rel=1e-6)
    with pytest.raises(RecordError):
        mdl.fit_bank(codes, [13.6e-12 - n * 0.1e-12 for n in codes])


def test_model_gain_known_answer():
    # design values: A = VDDA/2 * |a1| * 2 * b1 * c1 = 0.2 mV/fF = 2e11 V/F
    p = {"vdda": 1.2, "a1": -1 / 3, "b1": 0.5, "c1": 1.0}
    assert mdl.model_gain(p) == approx(2e11, rel=1e-9)
    assert mdl.model_gain(dict(p, b1=1.0)) == approx(4e11, rel=1e-9)


# --------------------------------------------------------------------------- test bank
def write_caps(path, caps, codes=None):
    codes = range(len(caps)) if codes is None else codes
    path.write_text("".join(f"{k} {c:.6e}\n" for k, c in zip(codes, caps)))
    return str(path)


def test_testbank_known_answer(tmp_path):
    # stand-in record of benches/testbank_caps.sp: 4 fF off, 126 fF a unit with wiring
    caps = [4e-15 + k * 126e-15 for k in range(8)]
    p, line = mdl.fit_testbank(mdl.read_testbank_caps(write_caps(tmp_path / "c.txt", caps)))
    for k in range(8):
        assert p[f"ct_{k}"] == approx(caps[k], rel=1e-6)
    assert line["ct_unit"] == approx(126e-15, rel=1e-6)
    assert line["ct_line0"] == approx(4e-15, abs=1e-20)
    assert line["ct_line_err"] < 1e-20
    p, line = mdl.fit_testbank([2 * c for c in caps])          # a doubled unit comes back so
    assert line["ct_unit"] == approx(252e-15, rel=1e-6)
    assert p["ct_7"] == approx(2 * caps[7], rel=1e-6)


def test_testbank_bit_order_slip_is_kept():
    # TEST0 and TEST2 exchanged inside the bank: code k holds the units of k with bits 0, 2
    # swapped; the model takes each code as it is, and the line shows the slip
    def swap(k):
        return ((k & 1) << 2) | (k & 2) | ((k >> 2) & 1)
    caps = [4e-15 + swap(k) * 125e-15 for k in range(8)]
    p, line = mdl.fit_testbank(caps)
    assert [p[f"ct_{k}"] for k in range(8)] == approx(caps, rel=1e-9)
    assert p["ct_1"] == approx(4e-15 + 500e-15, rel=1e-9)
    assert line["ct_line_err"] > 100e-15


def test_testbank_garbled_or_missing_refused(tmp_path):
    caps = [4e-15 + k * 125e-15 for k in range(8)]
    with pytest.raises(RecordError):
        mdl.read_testbank_caps(str(tmp_path / "none.txt"))
    with pytest.raises(RecordError):                           # a code missing
        mdl.read_testbank_caps(write_caps(tmp_path / "a.txt", caps[:7]))
    with pytest.raises(RecordError):                           # codes out of order
        mdl.read_testbank_caps(write_caps(tmp_path / "b.txt", caps, [1, 0, 2, 3, 4, 5, 6, 7]))
    bad = tmp_path / "c.txt"
    bad.write_text("0 4e-15\n1 x\n")
    with pytest.raises(RecordError):
        mdl.read_testbank_caps(str(bad))
    bad.write_text("0 4e-15 1\n")
    with pytest.raises(RecordError):
        mdl.read_testbank_caps(str(bad))
    with pytest.raises(RecordError):                           # fF written for F
        mdl.fit_testbank([c * 1e15 for c in caps])
    with pytest.raises(RecordError):
        mdl.fit_testbank(caps[:3] + [float("nan")] + caps[4:])
    with pytest.raises(RecordError):
        mdl.fit_testbank([-c for c in caps])


def test_ou_fit_recovers_known_density():
    f = np.logspace(0, 9, 181)
    comps = [(1 / (2 * np.pi * 10.0), 1e-3), (1 / (2 * np.pi * 1e6), 3e-4)]
    s = sum(mdl.ou_density(f, sig, tau) for tau, sig in comps)
    t_d = 26 / 1.92e6
    fit = mdl.fit_ou(f, np.sqrt(s), t_d=t_d)
    assert mdl.ou_cds_variance(fit, t_d) == approx(mdl.ou_cds_variance(comps, t_d),
                                                          rel=0.02)
    # a 1/f density with a white floor that rolls off at 1 MHz (a closed loop): the CDS
    # variance of the fit against the integral
    flick = np.sqrt(1e-12 / f + 1e-15 / (1 + (f / 1e6) ** 2))
    fit = mdl.fit_ou(f, flick, t_d=t_d)
    weight = 4 * np.sin(np.pi * f * t_d) ** 2
    v_data = np.trapezoid(flick ** 2 * weight, f)
    assert mdl.ou_cds_variance(fit, t_d) == approx(v_data, rel=0.1)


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
    assert v_fit == approx(v_data, rel=1e-9)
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
    assert q == approx(1e-3 / math.sqrt(30), rel=0.06)
    cx = 20e-12 + np.arange(1001) * 1e-15
    bow = 0.2e9 * (cx - 20e-12) + 1e-3 * np.sin(np.pi * np.arange(1001) / 1000)
    inl_all, inl_11, g = mdl.sweep_inl(cx, 0.6 + bow)
    assert g == approx(0.2e9, rel=0.01)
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


# --------------------------------------------------------------------------- noise terms
T_D, T_S = 26 / 1.92e6, 64 / 1.92e6
DESIGN = {"vdda": 1.2, "temp_c": 27.0, "a1": -1 / 3, "b1": 0.5, "c1": 1.0,
          "sig_amp": 0.12e-3, "sig_rst": 0.12e-3, "sig_hold": 0.12e-3}


def test_ou_mean_cds_variance_limits():
    # a component much faster than the sample spacing: independent differences, 2 sig^2 / n
    fast = [(1e-9, 1e-3)]
    assert mdl.ou_mean_cds_variance(fast, T_D, T_S, 30) == approx(2e-6 / 30, rel=1e-6)
    # a component between: exact sum by hand for n = 2
    tau, sig = 2e-5, 1e-3
    r = lambda x: sig ** 2 * math.exp(-abs(x) / tau)                # noqa: E731
    c0 = 2 * r(0) - 2 * r(T_D)
    c1 = 2 * r(T_S) - r(T_S + T_D) - r(T_S - T_D)
    want = (2 * c0 + 2 * c1) / 4
    assert mdl.ou_mean_cds_variance([(tau, sig)], T_D, T_S, 2) == approx(want, rel=1e-9)
    # a component much slower than the record: CDS removes it
    assert mdl.ou_mean_cds_variance([(1e3, 1e-3)], T_D, T_S, 30) < 1e-6 * 2e-6


def density_est(var_amp=1e-8, var_rst=2e-8, var_hold=3e-8, s_ota=1e-14):
    """A .noise estimate as improx.noise.estimate returns it: OTA1's density at OUT1 white
    with a corner at 1 MHz (one OU component of tau 1/(2 pi 1 MHz)), the other parts given."""
    f = np.logspace(0, 9, 181)
    d = np.sqrt(s_ota / (1 + (f / 1e6) ** 2))
    return {"f": f, "out1_density": d, "var_amp": var_amp, "var_rst": var_rst,
            "var_hold": var_hold}


def test_noise_params_known_answer():
    sig, comps = mdl.noise_params(density_est(), T_D)
    assert sig["sig_amp"] == approx(1e-4, rel=1e-9)
    assert sig["sig_rst"] == approx(math.sqrt(2e-8), rel=1e-9)
    assert sig["sig_hold"] == approx(math.sqrt(3e-8), rel=1e-9)
    # a one-sided density s/(1 + (f/fc)^2) is an OU process of variance s fc pi / 2
    var = sum(s ** 2 for _, s in comps)
    assert var == approx(1e-14 * 1e6 * math.pi / 2, rel=0.05)
    with pytest.raises(RecordError):
        mdl.noise_params(density_est(var_hold=-1e-8), T_D)
    with pytest.raises(RecordError):
        mdl.noise_params(density_est(var_amp=float("nan")), T_D)


def test_record_noise_predicted_known_answer():
    gain = 2e11                                                    # V/F, 0.2 mV/fF
    zero = dict(DESIGN, sig_amp=0.0, sig_rst=0.0, sig_hold=0.0)
    # sig_hold alone: sig / sqrt(30) / gain
    pred = mdl.record_noise_predicted(dict(zero, sig_hold=1e-3), [], 0.0, 0.0, gain, T_D, T_S)
    assert pred == approx(1e-3 / math.sqrt(30) / gain, rel=1e-9)
    # sig_amp through c1 = 2
    pred = mdl.record_noise_predicted(dict(zero, sig_amp=1e-3, c1=2.0), [], 0.0, 0.0, gain,
                                      T_D, T_S)
    assert pred == approx(2e-3 / math.sqrt(30) / gain, rel=1e-9)
    # the bridge's kT/C alone: 4 kT (C_X + C_bal) of charge in the difference, referred back
    # through the model's own gain (2 a1 b1 c1 VDDA/2 = 0.2 mV/fF): sqrt(4 kT C)/VDDA/sqrt(30)
    kt = 1.380649e-23 * 300.15
    pred = mdl.record_noise_predicted(zero, [], 20e-12, 20e-12, gain, T_D, T_S)
    assert pred == approx(math.sqrt(4 * kt * 40e-12) / 1.2 / math.sqrt(30), rel=1e-9)
    # a fast OU component at OUT1: 2 sig^2 through b1 c1, / 30
    pred = mdl.record_noise_predicted(zero, [(1e-9, 1e-3)], 0.0, 0.0, gain, T_D, T_S)
    assert pred == approx(0.5 * math.sqrt(2e-6 / 30) / gain, rel=1e-6)
    with pytest.raises(RecordError):
        mdl.record_noise_predicted(zero, [], 0.0, 0.0, 0.0, T_D, T_S)


@pytest.mark.parametrize("term", ["var_amp", "var_rst", "var_hold", "density"])
def test_a_doubled_noise_term_moves_the_record(term):
    # each term of the .noise estimate, doubled in variance, raises the record's predicted
    # variance by exactly that term's share (and no other term moves)
    gain, cs, cb = 2e11, 20e-12, 20e-12

    def pred(est):
        sig, comps = mdl.noise_params(est, T_D)
        return mdl.record_noise_predicted(dict(DESIGN, **sig), comps, cs, cb, gain, T_D, T_S)

    base = density_est()
    alone = {k: 0.0 for k in ("var_amp", "var_rst", "var_hold")}
    if term == "density":
        dbl = dict(base, out1_density=base["out1_density"] * math.sqrt(2))
        share = pred(dict(base, **alone)) ** 2 - pred(dict(base, **alone, out1_density=base[
            "out1_density"] * 1e-9)) ** 2
    else:
        dbl = dict(base, **{term: 2 * base[term]})
        share = pred(dict(base, **{term: base[term]})) ** 2 - pred(dict(base, **{term: 0.0})) ** 2
    assert share > 0.05 * pred(base) ** 2                     # a term worth judging
    assert pred(dbl) ** 2 - pred(base) ** 2 == approx(share, rel=1e-6)
