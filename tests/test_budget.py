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


def run_folder(tmp_path, noise, offsets=()):
    for corner, text in noise.items():
        d = tmp_path / "noise" / corner
        d.mkdir(parents=True)
        (d / "post.log").write_text(text)
    for k, v in enumerate(offsets):
        d = tmp_path / "offset" / f"tt_sample_{k + 1}"
        d.mkdir(parents=True)
        (d / "command.log").write_text(f"offset_ff = {v}\n")
    return str(tmp_path)


def line(text, start):
    found = [l for l in text.splitlines() if l.startswith(start)]
    assert len(found) == 1, start
    return found[0]


def test_allocation_exceeded_is_said(tmp_path):
    run = run_folder(tmp_path, {"tt": "csa2_dda_ff = 0.448\n", "ss_cold": "csa2_dda_ff = 0.507\n"})
    row = line(budget.render(run), "| CSA2 (with RST2 kT/C) and DDA")
    assert "over its allocation of 0.5** at ss_cold (0.507)" in row
    assert "tt (0.448)" not in row.split("over")[1]          # under its allocation: not named
    # half the figures: nothing over
    run2 = run_folder(tmp_path / "b", {"tt": "csa2_dda_ff = 0.25\n"})
    assert "over" not in line(budget.render(run2), "| CSA2 (with RST2 kT/C) and DDA")


def test_computed_figure_is_labelled(tmp_path):
    run = run_folder(tmp_path, {"tt": "ktc_bridge_ff = 0.124\nota1_ff = 0.245\n"})
    text = budget.render(run)
    ktc = line(text, "| kT/C of bridge")
    assert "computed, not simulated: 0.124 (tt)" in ktc
    vcm = line(text, "| VCM divider")
    assert vcm.endswith("| not measured alone: inside noise.ota1_ff (not separable by .noise) |")
    assert "0.245 (tt)" in line(text, "| OTA1 white noise")


def test_mean_3sigma_known_answer():
    lo, hi = budget.mean_3sigma([("a", 1.0), ("b", 2.0), ("c", 3.0)])   # mean 2, sigma 1
    assert (lo, hi) == pytest.approx((-1.0, 5.0))
    with pytest.raises(ValueError):
        budget.mean_3sigma([("a", 1.0)])


def test_offset_spread_against_allocation(tmp_path):
    run = run_folder(tmp_path, {"tt": "ota1_ff = 0.2\n"}, offsets=(-60.0, -40.0, -80.0, -20.0))
    row = line(budget.render(run), "| sum (limit 150 fF")
    # mean -50, sigma 25.8: -127.5 ... 27.5, inside 132.5
    assert "mean ± 3 sigma -127.5 … 27.5 of 4 samples" in row and "over" not in row
    run2 = run_folder(tmp_path / "b", {"tt": "ota1_ff = 0.2\n"}, offsets=(-120.0, -40.0, -80.0, 0.0))
    assert "**over its allocation of 132.5**" in line(budget.render(run2), "| sum (limit 150 fF")
