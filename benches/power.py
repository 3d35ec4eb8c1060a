"""Bench power: active power from VDDA (IBIAS counted there) and VDDD, nominal code, 20 pF."""
import sys

from improx.frontend import T_CYCLE, FrontEnd


def main():
    fe = FrontEnd("power", cx=20e-12)
    try:
        fe.start()
        fe.held()
        t0 = fe.t                       # two whole cycles in steady operation
        fe.held()
        fe.held()
        t1 = fe.t
        s = fe.s
        s.cmd(f"meas tran ia avg i(vdda) from={t0:.9g} to={t1:.9g}")
        s.cmd(f"meas tran id avg i(vddd) from={t0:.9g} to={t1:.9g}")
        s.cmd(f"meas tran ib avg i(vibm) from={t0:.9g} to={t1:.9g}")
        ia, idd, ib = s.value("ia"), s.value("id"), s.value("ib")
    finally:
        fe.close()
    if abs(t1 - t0 - 2 * T_CYCLE) > 1e-7:
        print("the average did not span two whole cycles", file=sys.stderr)
        return 1
    # ngspice gives a source's current flowing into its + node: supply current is -i
    p_a = fe.vdd * (-ia + ib)
    p_d = fe.vddd * (-idd)
    print(f"p_vdda_uw = {p_a * 1e6:.3f}")
    print(f"p_vddd_uw = {p_d * 1e6:.3f}")
    print(f"p_active_uw = {(p_a + p_d) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
