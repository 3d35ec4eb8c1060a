"""Post of bench bank_steps: C_bal(n) from the charges in bank_steps.txt (improx/bank.py).

Prints step_err_lsb (largest |step - mean step| in mean steps), min_step_lsb (least step, in
mean steps: above 0 is monotonic), the transition where the largest error sits and its
signed value, the mean step (LSB) in fF and C_bal at codes 0 and 159 in pF. Exits non-zero
when the table is missing, incomplete or garbled.
"""
import os
import sys

from improx.bank import BankError, capacitances, read_charges, steps


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "bank_steps.txt")
    try:
        fig = steps(capacitances(read_charges(path)))
    except BankError as err:
        print(err, file=sys.stderr)
        return 1
    print(f"step_err_lsb = {fig['step_err_lsb']:.4f}")
    print(f"min_step_lsb = {fig['min_step_lsb']:.4f}")
    print(f"worst_from = {fig['worst_from']}")
    print(f"worst_err_lsb = {fig['worst_err_lsb']:+.4f}")
    print(f"lsb_ff = {fig['lsb_ff']:.3f}")
    print(f"c0_pf = {fig['c0_pf']:.4f}")
    print(f"c159_pf = {fig['cmax_pf']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
