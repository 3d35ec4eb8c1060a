"""The error budget's arithmetic against figures worked by hand."""
import pytest

from improx import budget


def test_gain_is_0p2_mv_per_ff():
    assert budget.gain() * 1e-12 == pytest.approx(0.2e-3 * 1e3, rel=1e-9)   # V/pF = 0.2


def test_estimates_inside_allocations():
    est = budget.noise_estimates()
    for (name, alloc, _), e in zip(budget.NOISE, est):
        assert 0 < e < alloc, name
    # kT/C of the bridge alone: sqrt(4 kT 40 pF) / 1.2 V / sqrt(30) = 0.124 fF
    kt = budget.K_T
    assert (4 * kt * 40e-12) ** 0.5 / 1.2 / 30 ** 0.5 * 1e15 == pytest.approx(0.124, abs=0.002)


def test_run_folder_fills_measured_column(tmp_path):
    for corner, value in (("tt", 0.41), ("ss_cold", 0.52)):
        d = tmp_path / "noise" / corner
        d.mkdir(parents=True)
        (d / "post.log").write_text(f"ota1_ff = 0.2\nnoise_ff_est = {value}\nnot a figure\n")
    text = budget.render(str(tmp_path))
    assert "0.41 (tt)" in text and "0.52 (ss_cold)" in text


def test_missing_or_empty_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        budget.render(str(tmp_path / "missing"))
    (tmp_path / "noise" / "tt").mkdir(parents=True)
    (tmp_path / "noise" / "tt" / "post.log").write_text("garbled\n")
    with pytest.raises(ValueError):
        budget.render(str(tmp_path))
