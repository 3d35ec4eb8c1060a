"""Known-answer tests of the test bank's line figures (bench testbank_caps, its post)."""
import pytest

from improx.testbank import CapsError, line, read_caps

UNIT = 125e-15
C0 = 13e-15


def bank(weights=(1, 2, 4), unit=UNIT, c0=C0):
    """C_T(k) of a bank whose bits TEST0..TEST2 hold weights[i] units."""
    return [c0 + unit * sum(w for i, w in enumerate(weights) if k >> i & 1) for k in range(8)]


def write(path, caps, codes=None):
    codes = range(len(caps)) if codes is None else codes
    path.write_text("".join(f"{k} {c:.5E}\n" for k, c in zip(codes, caps)))
    return path


def test_known_answer(tmp_path):
    fig = line(read_caps(write(tmp_path / "t.txt", bank())))
    assert fig["line_err_ff"] == pytest.approx(0, abs=1e-3)
    assert fig["unit_ff"] == pytest.approx(125, rel=1e-5)
    assert fig["ct0_ff"] == pytest.approx(13, rel=1e-5)
    assert fig["ct7_ff"] == pytest.approx(875, rel=1e-5)


def test_one_code_off_its_line(tmp_path):
    # code 5 carries 8 fF more: the line moves by 8/8 fF at its centroid and by a share of
    # the slope; the residual there is 8 fF less those (known from the normal equations)
    caps = bank()
    caps[5] += 8e-15
    fig = line(read_caps(write(tmp_path / "t.txt", caps)))
    d_s = 8e-15 * (5 - 3.5) / 42                  # slope change: sum (k - 3.5)^2 = 42
    d_a = 8e-15 / 8 - 3.5 * d_s
    assert fig["worst_k"] == 5
    assert fig["worst_err_ff"] == pytest.approx((8e-15 - d_a - 5 * d_s) * 1e15, rel=1e-4)
    assert fig["line_err_ff"] < 10


def test_doubled_unit(tmp_path):
    # every unit doubled: twice the slope and C_T(7) - C_T(0), still on its line
    fig = line(read_caps(write(tmp_path / "t.txt", bank(unit=2 * UNIT))))
    assert fig["unit_ff"] == pytest.approx(250, rel=1e-5)
    assert fig["ct7_ff"] == pytest.approx(1750, rel=1e-5)
    assert fig["line_err_ff"] == pytest.approx(0, abs=2e-3)
    # one bit's unit doubled (TEST0 at 250 fF) is far off the line
    fig = line(read_caps(write(tmp_path / "t.txt", bank(weights=(2, 2, 4)))))
    assert fig["line_err_ff"] > 10


def test_reversed_bit_order_fails_the_line(tmp_path):
    # TEST0 and TEST2 exchanged: C_T = 4, 2, 1 units for bits 0..2; it still rises on average
    # units 0, 4, 2, 6, 1, 5, 3, 7 over k = 0..7: slope 24/42 unit, worst residual at codes 3
    # and 4, 2.5 + 0.5 x 4/7 = 39/14 units
    fig = line(read_caps(write(tmp_path / "t.txt", bank(weights=(4, 2, 1)))))
    assert fig["unit_ff"] == pytest.approx(125 * 24 / 42, rel=1e-4)
    assert fig["line_err_ff"] == pytest.approx(125 * 39 / 14, rel=1e-4)
    assert fig["worst_k"] in (3, 4)


def test_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(CapsError):
        read_caps(tmp_path / "none.txt")
    p = write(tmp_path / "t.txt", bank())
    p.write_text(p.read_text().replace("E-13", "E-13x", 1))
    with pytest.raises(CapsError):
        read_caps(p)
    p.write_text("Index k C\n" + "".join(f"{k} {c:.5E}\n" for k, c in enumerate(bank())))
    with pytest.raises(CapsError):
        read_caps(p)
    p.write_text("".join(f"{k} {c:.5E}\n" for k, c in enumerate(bank()[:-1])))
    with pytest.raises(CapsError):                 # code 7 missing
        read_caps(p)
    write(p, bank(), codes=[0, 1, 2, 3, 5, 4, 6, 7])
    with pytest.raises(CapsError):                 # codes out of order
        read_caps(p)
    caps = bank()
    caps[3] = float("nan")
    with pytest.raises(CapsError):
        read_caps(write(p, caps))
    caps[3] = -caps[3 + 1]
    with pytest.raises(CapsError):                 # a sign flipped
        read_caps(write(p, caps))


def test_refuses_falling_bank(tmp_path):
    with pytest.raises(CapsError):
        line(read_caps(write(tmp_path / "t.txt", bank()[::-1])))
