"""Bench model: the real-number model of the front end from block runs at this corner,
beside the transistors' gain on the whole circuit (architecture, "The real-number model";
design review S10).

1. Block runs, each a plain deck of one leaf behind the corner's header and the listed
   cells' netlist (improx/blocks.py): benches/model_csa1.sp (OUT1 against charge over its
   swing), model_amp.sp (the AMP transfer), model_dda.sp (the DDA over its input range
   with S21/S22 injection), model_vcm.sp (VCM and its rise), model_bank.sp (the bank
   against code) and benches/noise.sp (the .noise densities of the held phases).
2. Fits (improx/model.py) into the model's parameter file model_params.txt.
3. The model (rtl/improx_model.sv, driven by rtl/sequencer.sv in tb/model_run.sv), built
   from source and run in Icarus: two held samples at +0 and +1 pF (its gain), the sweep
   0 to 1 pF in 1 fF steps (INL of all 1001 points and of the 11-point subset), and a
   one-second record of 30,000 held samples with noise (rms of the 500 Hz averages).
4. The transistors: the whole circuit (improx/frontend.py, sequencer through d_cosim),
   released from power-down at the code set for the corner (not searched: the gain does not
   need the balance, only the linear range), one held sample at +0 pF after the first, one
   at +1 pF. This transient runs in its own ngspice process beside steps 1 to 3.

Prints gain_err_pct (model against transistors, row model_gain), gain_model_mv_per_ff,
gain_tr_mv_per_ff, inl_pct_fs (model, 1001 points), inl11_pct_fs (model, 11 points),
noise_ff_1s (model, 1 s record), noise_ff_est (the .noise estimate of the same densities,
as bench noise computes it), code, and the fitted parameters' main terms.
"""
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from improx import model as mdl
from improx.blocks import run_deck
from improx.fit import RecordError
from improx.frontend import C_STEP, N_STEPS, FrontEnd
from improx.noise import T_D, estimate
from improx.spice import SpiceError, environment

CX0 = 20e-12
N_NOISE = 30000
SEED = 1
RTL = ["rtl/sequencer.sv", "rtl/improx_model.sv", "tb/model_run.sv"]

BANK_CODES = [0, 32, 64, 96, 128, 159]
CSA1, AMP, DDA = mdl.CSA1_DECK, mdl.AMP_DECK, mdl.DDA_DECK


def block_params(env):
    """Every block run and fit; returns (params, ou components, noise estimate)."""
    d = env["dir"]
    run_deck(env, "model_csa1", "benches/model_csa1.sp", "model_csa1 done")
    t, (out1, inj, vcm) = mdl.read_wave(os.path.join(d, "csa1_tran.dat"), 3)
    p, _ = mdl.fit_csa1(t, out1, inj, vcm, **CSA1)

    run_deck(env, "model_amp", "benches/model_amp.sp", "model_amp done")
    t, (out1, out2, vcm) = mdl.read_wave(os.path.join(d, "amp_tran.dat"), 3)
    q, _ = mdl.fit_amp(t, out1, out2, vcm, **AMP)
    p.update(q)

    run_deck(env, "model_dda", "benches/model_dda.sp", "model_dda done")
    t, (out2, vout, vcm) = mdl.read_wave(os.path.join(d, "dda_tran.dat"), 3)
    q, _ = mdl.fit_dda(t, out2, vout, vcm, **DDA)
    p.update(q)

    run_deck(env, "model_vcm", "benches/model_vcm.sp", "model_vcm done")
    t, (vcm,) = mdl.read_wave(os.path.join(d, "vcm_tran.dat"), 1)
    p.update(mdl.fit_vcm(t, vcm, 2.02e-6))

    text = run_deck(env, "model_bank", "benches/model_bank.sp", "model_bank done")
    caps = [mdl.read_printed(text, f"cbank_{n}") for n in BANK_CODES]
    p.update(mdl.fit_bank(BANK_CODES, caps))

    run_deck(env, "model_noise", "benches/noise.sp", "noise_runs = 5")
    est = estimate(d, env["vdd"], env.get("cap") or "typ", float(env["temp"]))
    comps = mdl.fit_ou(est["f"], est["out1_density"], t_d=T_D)
    p.update({"sig_amp": est["var_amp"] ** 0.5, "sig_rst": est["var_rst"] ** 0.5,
              "sig_hold": est["var_hold"] ** 0.5})

    # OUT1's swing: the folded cascode's output stays in saturation within VCM -+ 0.25 V
    # at 1.14 V (csa1_core); beyond the levels of the block run the model clips
    p.update({"vdda": env["vdd"], "temp_c": float(env["temp"]), "seed": SEED,
              "out1_lo": p["vcm"] - 0.3, "out1_hi": p["vcm"] + 0.3})
    return p, comps, est


def run_model(env, vvp, params, code, mode, out, extra=()):
    """One run of the model's runner; returns the rows of its output file."""
    args = ["vvp", "-n", vvp, f"+params={params}", f"+out={out}", f"+code={code}",
            f"+mode={mode}", f"+cx0={CX0:.6g}", *extra]
    t0 = time.time()
    proc = subprocess.run(args, cwd=env["dir"], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=1200)
    with open(os.path.join(env["dir"], f"model_{mode}.log"), "w", encoding="utf-8") as f:
        f.write(proc.stdout)
    if proc.returncode != 0 or "model_run done" not in proc.stdout:
        tail = proc.stdout.strip().splitlines()[-3:]
        raise RecordError(f"model run {mode}: exit {proc.returncode}: {' / '.join(tail)}")
    print(f"model_{mode}_s = {time.time() - t0:.1f}")
    return out


def main():
    env = environment()
    d = env["dir"]
    code = mdl.corner_code(CX0, env.get("cap") or "typ")
    # the whole circuit's transient runs beside the block runs and the model (its own
    # ngspice process, one thread); its result is taken at the end
    with ThreadPoolExecutor(1) as pool:
        whole = pool.submit(transistor_samples, code)
        return report(env, d, code, whole)


def transistor_samples(code):
    """The whole circuit at the code: held samples at +0 and +1 pF (V)."""
    fe = FrontEnd("model_whole", cx=CX0)
    try:
        fe.start(code)
        v0 = fe.held()
        fe.set_step(N_STEPS)
        v1 = fe.held()
    finally:
        fe.close()
    return v0, v1


def report(env, d, code, whole):
    params, comps, est = block_params(env)
    pfile = os.path.join(d, "model_params.txt")
    mdl.write_params(pfile, params, comps, [
        f"IMPROX model parameters, generated by bench model (benches/model.py) at "
        f"{env['corner']}, {env['vdd']} V, {env['temp']} C from its block runs"])

    print(f"code = {code}")
    for k in ("a1", "a2", "a3", "b0", "b1", "b2", "c0", "c1", "c2", "tau1", "tau2", "tau3",
              "tau_vcm", "vcm", "cbal0", "cbal_lsb", "sig_amp", "sig_rst", "sig_hold"):
        print(f"param_{k} = {params[k]:.6g}")
    print(f"param_n_fl = {len(comps)}")
    print(f"gain_static_mv_per_ff = {mdl.model_gain(params) * 1e-12:.5f}")
    sys.stdout.flush()

    vvp = os.path.join(d, "model_run.vvp")
    cmd = ["iverilog", "-g2012", "-Wall", "-s", "model_run", "-o", vvp] + \
          [os.path.join(env["root"], f) for f in RTL]
    proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0:
        raise RecordError(f"iverilog: {proc.stdout.strip()[-400:]}")

    pts = mdl.read_model_out(run_model(env, vvp, pfile, code, "points",
                                       os.path.join(d, "model_points.txt"),
                                       [f"+cx_list={CX0:.6g},{CX0 + N_STEPS * C_STEP:.6g}"]), 2)
    g_model = (pts[1, 1] - pts[0, 1]) / (pts[1, 0] - pts[0, 0])
    sw = mdl.read_model_out(run_model(env, vvp, pfile, code, "sweep",
                                      os.path.join(d, "model_sweep.txt")), 3)
    if sw.shape[0] != 1001:
        raise RecordError(f"sweep: {sw.shape[0]} held samples, 1001 wanted")
    inl_all, inl_11, _ = mdl.sweep_inl(sw[:, 1], sw[:, 2])
    nz = mdl.read_model_out(run_model(env, vvp, pfile, code, "noise",
                                      os.path.join(d, "model_noise.txt"),
                                      [f"+n={N_NOISE}"]), 1)
    if nz.shape[0] != N_NOISE:
        raise RecordError(f"noise: {nz.shape[0]} held samples, {N_NOISE} wanted")
    noise_1s = mdl.record_noise(nz[:, 0], g_model)

    v0, v1 = whole.result()
    g_tr = (v1 - v0) / (N_STEPS * C_STEP)
    if g_tr == 0:
        raise RecordError("transistor gain is zero")

    print(f"model_v0_v = {pts[0, 1]:.6f}")
    print(f"model_v1_v = {pts[1, 1]:.6f}")
    print(f"tr_v0_v = {v0:.6f}")
    print(f"tr_v1_v = {v1:.6f}")
    print(f"gain_model_mv_per_ff = {g_model * 1e-12:.5f}")
    print(f"gain_tr_mv_per_ff = {g_tr * 1e-12:.5f}")
    print(f"inl_pct_fs = {inl_all:.4f}")
    print(f"inl11_pct_fs = {inl_11:.4f}")
    print(f"noise_ff_est = {est['noise_ff_est']:.4f}")
    print(f"noise_ff_1s = {noise_1s * 1e15:.4f}")
    print(f"gain_err_pct = {100.0 * (g_model - g_tr) / g_tr:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, SpiceError, OSError, subprocess.SubprocessError) as err:
        print(f"model: {err}", file=sys.stderr)
        sys.exit(1)
