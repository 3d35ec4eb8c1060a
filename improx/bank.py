"""C_bal(n) of the balancing bank from the charge that its source delivers (bench bank_steps).

benches/bank_steps.sp drives BAL from VSS to VDDA for every code n = 0..159 and reads the
integrated source charge Q(t) just before the step (q_pre), and twice after it has settled
(q_a at t_a, q_b at t_b). The switches that are off leak a constant current once BAL is high,
so the slope between the two settled readings is removed back to the step:

  C_bal(n) = [q_a - q_pre - (q_b - q_a) (t_a - t_step) / (t_b - t_a)] / dV

with dV the swing of BAL that the deck measured. The steps are judged against their mean,
(C_bal(159) - C_bal(0)) / 159 = 1 LSB:

  step_err_lsb = max over n of |C_bal(n+1) - C_bal(n) - LSB| / LSB
  min_step_lsb = min over n of (C_bal(n+1) - C_bal(n)) / LSB     (> 0: monotonic)
"""
import math

N_CODES = 160
T_STEP = 0.205e-6        # middle of BAL's 10 ns ramp
T_A = 2.21e-6            # first settled reading
T_B = 3.71e-6            # second settled reading


class BankError(ValueError):
    """The charge record is missing, incomplete or not a bank's."""


def read_charges(path):
    """Rows (code, q_pre, q_a, q_b, dV) of the deck's table, one per code 0..159 in order."""
    try:
        text = open(path).read()
    except OSError as err:
        raise BankError(f"bank_steps: cannot read {path}: {err}") from err
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if len(parts) != 6 or not parts[0].isdigit():
            continue                                  # headers and rulers of 'print'
        try:
            vals = [float(p) for p in parts[1:]]
        except ValueError as err:
            raise BankError(f"bank_steps: garbled row {line!r}") from err
        if not all(math.isfinite(v) for v in vals):
            raise BankError(f"bank_steps: a value that is not finite in {line!r}")
        rows.append((int(round(vals[0])), *vals[1:]))
    codes = [r[0] for r in rows]
    if codes != list(range(N_CODES)):
        raise BankError(f"bank_steps: {path} holds codes {codes[:3]}...{codes[-3:]} "
                        f"({len(codes)} rows), not 0..{N_CODES - 1}")
    return rows


def capacitances(rows, t_step=T_STEP, t_a=T_A, t_b=T_B):
    """C_bal(n) in F for each row, the leakage after the step removed."""
    caps = []
    for code, q_pre, q_a, q_b, dv in rows:
        if not dv > 0:
            raise BankError(f"bank_steps: code {code}: BAL did not rise ({dv} V)")
        leak = (q_b - q_a) / (t_b - t_a)
        c = (q_a - q_pre - leak * (t_a - t_step)) / dv
        if not c > 0:
            raise BankError(f"bank_steps: code {code}: C_bal = {c} F is not a capacitance")
        caps.append(c)
    return caps


def steps(caps):
    """Figures of the code steps of C_bal(n), n = 0..len-1."""
    if len(caps) < 2:
        raise BankError("bank_steps: fewer than two codes")
    lsb = (caps[-1] - caps[0]) / (len(caps) - 1)
    if not lsb > 0:
        raise BankError(f"bank_steps: C_bal falls from code 0 to the last ({lsb} F a code)")
    st = [b - a for a, b in zip(caps, caps[1:])]
    err = [(s - lsb) / lsb for s in st]
    worst = max(range(len(err)), key=lambda i: abs(err[i]))
    return {"step_err_lsb": abs(err[worst]), "worst_from": worst, "worst_err_lsb": err[worst],
            "min_step_lsb": min(st) / lsb, "lsb_ff": lsb * 1e15,
            "c0_pf": caps[0] * 1e12, "cmax_pf": caps[-1] * 1e12}
