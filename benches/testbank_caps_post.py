"""Post of bench testbank_caps: prints the line of the test bank's eight capacitances
(improx/testbank.py) from testbank_caps.txt in the run folder: line_err_ff, worst_k,
worst_err_ff, unit_ff (the slope, fF a code), ct0_ff (C_T(0)) and ct7_ff (C_T(7) - C_T(0))."""
import os
import sys

from improx.testbank import CapsError, line, read_caps


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "testbank_caps.txt")
    try:
        fig = line(read_caps(path))
    except CapsError as err:
        print(err, file=sys.stderr)
        return 1
    print(f"line_err_ff = {fig['line_err_ff']:.3f}")
    print(f"worst_k = {fig['worst_k']}")
    print(f"worst_err_ff = {fig['worst_err_ff']:+.3f}")
    print(f"unit_ff = {fig['unit_ff']:.3f}")
    print(f"ct0_ff = {fig['ct0_ff']:.3f}")
    print(f"ct7_ff = {fig['ct7_ff']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
