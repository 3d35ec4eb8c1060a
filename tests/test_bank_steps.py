"""Known-answer tests of the bank-step figures (improx/bank.py, bench bank_steps)."""
import pytest

from improx.bank import (N_CODES, T_A, T_B, T_STEP, BankError, capacitances, read_charges,
                         steps)


def ideal(n, c0=13.6e-12, lsb=0.1e-12):
    return c0 + n * lsb


def table(path, cap, v=1.2, leak=0.0, rows=None):
    """Write the deck's table for C_bal(n) = cap(n) swung by v with a leakage current."""
    lines = ["Index   code  qpre  q2  q35  vbal", "-" * 40]
    for n in (range(N_CODES) if rows is None else rows):
        q_pre = -1e-18
        q_a = q_pre + cap(n) * v + leak * (T_A - T_STEP)
        q_b = q_pre + cap(n) * v + leak * (T_B - T_STEP)
        lines.append(f"{n}\t{n:.12e}\t{q_pre:.12e}\t{q_a:.12e}\t{q_b:.12e}\t{v:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_bank(tmp_path):
    fig = steps(capacitances(read_charges(table(tmp_path / "t.txt", ideal))))
    assert fig["step_err_lsb"] == pytest.approx(0, abs=1e-9)
    assert fig["min_step_lsb"] == pytest.approx(1)
    assert fig["lsb_ff"] == pytest.approx(100)
    assert fig["c0_pf"] == pytest.approx(13.6)
    assert fig["cmax_pf"] == pytest.approx(29.5)


def test_carry_error_and_leakage(tmp_path):
    # RANGE0 30 fF short: every code with RANGE0 on loses it; 31 -> 32 and 95 -> 96 fall
    # 30 fF short of 1 LSB, 63 -> 64 (RANGE0 off, RANGE1 on) is 30 fF over it and the
    # worst against the mean step, which is itself a little short; a 2 nA leak must not
    # move C_bal
    def cap(n):
        r = min(n // 32, 3)
        return ideal(n) - (30e-15 if r & 1 else 0)
    fig = steps(capacitances(read_charges(table(tmp_path / "t.txt", cap, leak=2e-9))))
    lsb = (cap(159) - cap(0)) / 159
    assert fig["lsb_ff"] == pytest.approx(lsb * 1e15)
    assert fig["worst_from"] == 63
    assert fig["worst_err_lsb"] == pytest.approx((0.1e-12 + 30e-15 - lsb) / lsb)
    assert fig["step_err_lsb"] == pytest.approx(abs(fig["worst_err_lsb"]))
    assert fig["min_step_lsb"] == pytest.approx((0.1e-12 - 30e-15) / lsb)
    assert fig["c0_pf"] == pytest.approx(13.6)


def test_swing_scales_charge(tmp_path):
    # twice the charge on twice the swing is the same capacitance (not twice)
    fig = steps(capacitances(read_charges(table(tmp_path / "t.txt", ideal, v=2.4))))
    assert fig["c0_pf"] == pytest.approx(13.6)


def test_non_monotonic(tmp_path):
    fig = steps(capacitances(read_charges(table(tmp_path / "t.txt", lambda n: ideal(n) - (0.25e-12 if n >= 64 else 0)))))
    assert fig["min_step_lsb"] < 0
    assert fig["worst_from"] == 63


def test_refuses_swapped_sign(tmp_path):
    with pytest.raises(BankError):
        capacitances(read_charges(table(tmp_path / "t.txt", lambda n: -ideal(n))))


def test_refuses_missing_code(tmp_path):
    with pytest.raises(BankError):
        read_charges(table(tmp_path / "t.txt", ideal, rows=[n for n in range(N_CODES) if n != 77]))


COLUMNS = {"q2": 3, "q35": 4}          # fields of a row: index, code, qpre, q2, q35, vbal


def _replace_in_row(path, n, column, make):
    """Put make(old) in place of code n's value in column ('q2' or 'q35'); the table must
    hold code n once and its value there must be the ideal bank's."""
    lines = path.read_text().splitlines()
    hits = [i for i, line in enumerate(lines) if line.split()[:1] == [str(n)]]
    assert len(hits) == 1, (n, hits)
    fields = lines[hits[0]].split("\t")
    old = fields[COLUMNS[column]]
    assert float(old) == pytest.approx(-1e-18 + ideal(n) * 1.2), (n, column, old)
    fields[COLUMNS[column]] = make(old)
    lines[hits[0]] = "\t".join(fields)
    path.write_text("\n".join(lines) + "\n")


def test_refuses_garbled_value(tmp_path):
    p = table(tmp_path / "t.txt", ideal)
    read_charges(p)                                   # the intact table reads
    _replace_in_row(p, 77, "q2", lambda old: old + "x")
    with pytest.raises(BankError, match="garbled row"):
        read_charges(p)


def test_refuses_value_not_finite(tmp_path):
    p = table(tmp_path / "t.txt", ideal)
    _replace_in_row(p, 5, "q35", lambda old: "nan")
    with pytest.raises(BankError, match="value that is not finite"):
        read_charges(p)


def test_refuses_absent(tmp_path):
    with pytest.raises(BankError, match="cannot read"):
        read_charges(tmp_path / "none.txt")
