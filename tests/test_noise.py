"""Known-answer tests of the .noise integration."""
import numpy as np
import pytest

from improx.fit import RecordError
from improx.noise import cds_weight, input_referred, read_wrdata, variance


def test_white_rc_integrates_to_kt_over_c(tmp_path):
    kt, r, c = 1.380649e-23 * 300, 1e3, 1e-12
    f = np.logspace(0, 12, 4000)
    d = np.sqrt(4 * kt * r / (1 + (2 * np.pi * f * r * c) ** 2))
    p = tmp_path / "n.dat"
    np.savetxt(p, np.column_stack([f, d]))
    ff, dd = read_wrdata(p)
    assert variance(ff, dd) == pytest.approx(kt / c, rel=0.01)


def test_cds_cancels_flicker_and_doubles_white():
    f = np.logspace(0, 8, 20000)
    white = np.full_like(f, 1e-8)
    flick = 1e-6 / np.sqrt(f)
    td = 13.5e-6
    band = f <= 1e6
    v_white = variance(f[band], white[band], cds_weight(td))
    assert v_white == pytest.approx(2 * variance(f[band], white[band]), rel=0.02)
    low = f <= 1e3      # below 1 kHz the difference of samples 13.5 us apart removes flicker
    assert variance(f[low], flick[low], cds_weight(td)) < 0.01 * variance(f[low], flick[low])


def test_input_referred_known_answer():
    a = 0.2e-3 / 1e-15
    q, parts = input_referred(4e-8, 0, 0, 0, 0.5, a, n_avg=1)
    assert q == pytest.approx(0.1e-3 / a)
    assert parts["cds"] == pytest.approx(1e-8)
    q30, _ = input_referred(4e-8, 0, 0, 0, 0.5, a)
    assert q30 == pytest.approx(q / np.sqrt(30))


def test_refuses_garbled(tmp_path):
    p = tmp_path / "bad.dat"
    p.write_text("1 2\nx y\n")
    with pytest.raises(RecordError):
        read_wrdata(p)
    with pytest.raises(RecordError):
        read_wrdata(tmp_path / "missing.dat")
    with pytest.raises(RecordError):
        input_referred(-1.0, 0, 0, 0, 0.5, 1.0)
