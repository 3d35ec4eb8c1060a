"""Bench core_step: the macro improx_core alone, its phase inputs from bench sources, four CDS
cycles; the held output's change for a 0 -> 1 pF electrode step at a fixed code against the
gain A of the design at the corner (signoff/improx_core.toml, the macro's own row).

The macro's logic inputs (P1I .. S22I, PDAI, VALIDI) are the sequencer's outputs as rtl/
sequencer.sv gives them in Icarus for a release from power-down (the driver below), played
as 0 / VDDD steps with 1 ns edges: no sequencer in the deck, only its levels. The electrode
is 20 pF plus a 1 pF step behind 1 kohm, IBIAS comes from a kit PMOS mirror on its own bench
supply (as every whole-circuit bench), VOUT drives 5 pF || 1 Mohm, TEST is low. The code is
fixed for the corner: the one that balances 20.5 pF from the bank's design values at the
corner's MIM scale (improx.model.corner_code), so that both the 0 pF and the +1 pF points
lie within +-0.5 pF of balance, inside the linear range.

Held samples are read two ticks after S21 opens, in cycle 2 (before the step) and cycle 4
(the step is made before cycle 3's Ph1). Prints:
  code            the fixed code n = 32 RANGE + TRIM
  v0_v, v1_v      held VOUT in cycles 2 and 4
  span_mv         v1 - v0, signed
  gain_design_mv  A x 1 pF at the corner, A = VDDA C_SP / (2 C_AMP1 C_AMP2) / (MIM scale)
  gain_err_pct    100 (span / gain_design - 1): the row, within +-3 % at every corner
Exits non-zero when the RTL run, the simulation or a measurement fails.
"""
import os
import re
import subprocess
import sys

from improx.fit import gain_design
from improx.model import corner_code
from improx.spice import SpiceError, environment, read_text
from improx.timing import TimingError, changes, driver, read_trace, run_rtl
from improx.trim import code_bits

T_TICK = 1.0 / 1.92e6
CX, C_STEP = 20e-12, 1e-12
CODE_AT = 20.5e-12
INPUTS = {"P1": "p1i", "P3": "p3i", "P24": "p24i", "S2": "s2i", "S4": "s4i", "AMP": "ampi",
          "R1": "r1i", "R2": "r2i", "S21": "s21i", "S22": "s22i", "PDA": "pdai", "VALID": "validi"}

# the sequencer released from power-down between two CLK edges, then five CDS cycles
DRIVER = driver("core_step_drv", """    RST_N = 1'b0;
    PD = 1'b1;
    #(2.0 * TCLK) RST_N = 1'b1;
    #(8.3 * TCLK) PD = 1'b0;
    #((2 + 64 + 5 * 64) * TCLK) $finish;""")


def pwl(states, name, vddd):
    """A PWL source text of one output: 1 ns edges at each change (times in s)."""
    pts = []
    prev = None
    for t_ns, s in states:
        v = s[name]
        if v is None:
            if prev is None:
                continue
            raise TimingError(f"{name} unknown at {t_ns} ns")
        if prev is None:
            pts.append((0.0, v))
        elif v != prev:
            pts.append((t_ns * 1e-9, prev))
            pts.append((t_ns * 1e-9 + 1e-9, v))
        prev = v
    if prev is None:
        raise TimingError(f"{name} never known")
    return " ".join(f"{t:.9g} {v * vddd:g}" for t, v in pts)


def deck(env, states, code, t_step, t_reads, t_end):
    vdd, vddd = env["vdd"], env["vddd"]
    rng, trim = code_bits(code)
    lines = [
        "* core_step: improx_core alone, phase inputs from bench sources",
        read_text(env["header"]),
        read_text(env["netlist"]),
        ".options method=gear reltol=1e-3 rshunt=1e12",
        f"VDDA vdda 0 {vdd}", f"VDDD vddd 0 {vddd}",
        f"VBS vbs 0 {vdd}", "IREF pgate 0 5u",
        "XMB1 pgate pgate vbs vbs sg13_lv_pmos w=4u l=2u",
        "XMB2 ibm pgate vbs vbs sg13_lv_pmos w=4u l=2u",
        "VIBM ibm ibias 0",
        "RSE sense se 1k", f"CX se 0 {CX:.6g}", f"CD se sd {C_STEP:.6g}",
        ".model swstep sw vt=0.5 vh=0.1 ron=1 roff=1e13",
        "SD sd 0 dc 0 swstep", f"VDC dc 0 pwl(0 0 {t_step:.9g} 0 {t_step + 1e-9:.9g} 1)",
    ]
    for i in range(6):
        lines.append(f"VTRIM{i} trim{i} 0 {vddd if trim >> i & 1 else 0}")
    for i in range(2):
        lines.append(f"VRANGE{i} range{i} 0 {vddd if rng >> i & 1 else 0}")
    for i in range(3):
        lines.append(f"VTEST{i} test{i} 0 0")
    for name, node in INPUTS.items():
        lines.append(f"V{node.upper()} {node} 0 pwl({pwl(states, name, vddd)})")
    lines += [
        "XDUT vdda vddd 0 sense vout ibias trim0 trim1 trim2 trim3 trim4 trim5 range0 range1",
        "+ test0 test1 test2 p1i p3i p24i s2i s4i ampi r1i r2i s21i s22i pdai validi valid",
        "+ sum1 out1 x out2 vcm improx_core",
        "CL vout 0 5p", "RL vout 0 1meg",
        ".control", "set num_threads=1", "save v(vout)",
        f"tran 20n {t_end:.9g} 0 100n",
    ]
    for k, t in enumerate(t_reads):
        lines += [f"meas tran vr{k} find v(vout) at={t:.9g}", f'echo "held{k} = $&vr{k}"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    env = environment()
    work = env["dir"]
    edges, states = read_trace(run_rtl(env["root"], work, DRIVER, "core_step_drv"))
    s21_falls = changes(states, "S21", rising=False)
    p1_rises = changes(states, "P1", rising=True)
    if len(s21_falls) < 4 or len(p1_rises) < 4:
        raise TimingError(f"{len(s21_falls)} S21 openings and {len(p1_rises)} Ph1 starts in the trace")
    t_reads = [(s21_falls[k] * 1e-9 + 2 * T_TICK) for k in (1, 3)]   # cycles 2 and 4
    t_step = p1_rises[2] * 1e-9 - 0.5 * T_TICK                       # before cycle 3's Ph1
    if not t_reads[0] < t_step < t_reads[1]:
        raise TimingError("the step does not lie between the two held samples")
    cap = env.get("cap") or "typ"
    code = corner_code(CODE_AT, cap)
    path = os.path.join(work, "core_step.sp")
    with open(path, "w", encoding="utf-8") as f:
        f.write(deck(env, states, code, t_step, t_reads, t_reads[1] + 10e-9))
    run = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(work, "core_step.log"), "w", encoding="utf-8") as f:
        f.write(log)
    if run.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", log):
        raise SpiceError(f"ngspice failed on core_step.sp (exit {run.returncode}): see core_step.log")
    held = {}
    for m in re.finditer(r"^held(\d) = ([-+0-9.eE]+)\s*$", log, re.M):
        held[int(m.group(1))] = float(m.group(2))
    if sorted(held) != [0, 1]:
        raise SpiceError(f"held samples not read from core_step.log: {held}")
    v0, v1 = held[0], held[1]
    a = gain_design(env["vdd"], cap) * C_STEP
    print(f"code = {code}")
    print(f"v0_v = {v0:.6f}")
    print(f"v1_v = {v1:.6f}")
    print(f"span_mv = {(v1 - v0) * 1e3:.4f}")
    print(f"gain_design_mv = {a * 1e3:.4f}")
    print(f"gain_err_pct = {100.0 * ((v1 - v0) / a - 1.0):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpiceError, TimingError, OSError) as e:
        print(f"core_step: {e}", file=sys.stderr)
        sys.exit(1)
