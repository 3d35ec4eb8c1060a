# IMPROX review table

The project's review table: each serious finding of the design review of the plan, and
each case of its second review, with the test or run that covers it and its present
result. "Result" names the run that made it; a run not yet made says so.

## Design review of the plan (S1 to S8)

| id | finding (short) | test or run that covers it | present result |
|---|---|---|---|
| S1 | VOUT fell as C_X rose (Ph2 sampled on the X side) | `whole` prints a signed `span_mv` (rows function_typical, function); `tests/test_fit.py::test_gain_refuses_sign_flipped_record`; planted fault `s2_s4_swapped` (S2 and S4 exchanged) must fail the project's row gain_typical (bench `gain`, four cycles at tt; before 2026-12-23 it failed function_typical) | span +198.1 / +170.3 / +231.4 mV at tt / ss_cold / ff_hot, CI run (`.ci/run` on a clean clone, `signoff run signoff/improx.toml`, 2026-12-22, schematic); the pytest passes; signoff's faults check caught the planted fault (PASS, 452 s) in the same run. Extracted core, CI run of 2026-12-23 (`.ci/run` on a clean clone): span +198.0 / +170.3 / +231.6 mV, the fault caught on gain_typical (PASS, 134 s) |
| S2 | the trim search read a clipped output | `improx/trim.py` (sign-only search, then n - 1, n, n + 1); `tests/test_trim.py` at 17, 20, 23 pF and MIM 0.9, 1.0, 1.1 with clipping; row offset_trimmed (`trim` at cx = 17, 20, 23 pF) | pytest passes; offset_trimmed worst 38.7 / -53.8 / -38.0 fF at tt / ss_cold / ff_hot over cx = 17, 20, 23 pF, CI run (`.ci/run` on a clean clone, `signoff run signoff/improx.toml`, 2026-12-22, schematic) |
| S3 | the 6-bit bank alone could not cover the electrode over process | `cells/balbank.spice` with RANGE[1:0] over 13.6 pF; row offset_trimmed at 17 and 23 pF at every corner | codes found 33, 63, 93 (tt), 18, 45, 73 (ss_cold), 52, 86, 119 (ff_hot) for cx = 17, 20, 23 pF, none at an end of the range, CI run (`.ci/run` on a clean clone, `signoff run signoff/improx.toml`, 2026-12-22, schematic) |
| S4 | the bench current could not be powered down | bench IBIAS from a kit PMOS mirror on its own bench supply (`improx/frontend.py`); `pd` measures the VDDA pin from a transient | i_pd_na 15.5 / 1.4 / 164.6 nA at tt / ss_cold / ff_hot, CI run (`.ci/run` on a clean clone, `signoff run signoff/improx.toml`, 2026-12-22, schematic) |
| S5 | the DDA's linear range was below full scale at ff_hot | C_AMP2 = 2 pF, degenerated DDA (`cells/dda.spice`); row inl at ff_hot | inl 0.027 / 0.026 / 0.040 % FS at tt / ss_cold / ff_hot, CI run (`.ci/run` on a clean clone, `signoff run signoff/improx.toml`, 2026-12-22, schematic) |
| S6 | CI time would pass 30 minutes | one ngspice session per bench: stop, alter, resume (`improx/spice.py`, `improx/frontend.py`); the README records the measured CI time | CI measured at 2186 s on 8 cores (over the 30-minute aim; the README names the longest benches) |
| S7 | no stability row could be measured | loop-break port pairs SUM1-INN1, X-INN2, VOUT-FB; benches `stab_csa1`, `stab_csa2`, `stab_dda` | pm_deg 68.0 / 72.5 / 63.3 (csa1), 88.7 / 101.8 / 73.4 (csa2), 83.6 / 91.8 / 70.9 (dda) at tt / ss_cold / ff_hot, CI run (`.ci/run` on a clean clone, `signoff run signoff/improx.toml`, 2026-12-22, schematic) |
| S8 | the `.noise` decks had no operating point | `benches/noise.sp`: 1 TH inductors OUT1-SUM1 and OUT2-X; `benches/noise_post.py` fails unless OUT1 and OUT2 sit within 50 mV of VCM | noise_ff_est 0.53 fF (tt), 0.59 fF (ss_cold), operating-point check passed, every operating point converged directly, CI run (2026-12-22, schematic) |

## Second review of the plan (read only; each case checked here by simulation or by its bench)

| case | finding (short) | held for the plan? | what was done | test or run | present result |
|---|---|---|---|---|---|
| 1 | S21 closed with AMP at tick 53, pulling the held C_SP21 towards VCM each cycle while VALID stayed high | yes: with S21 at 53-60 C_SP21 is joined to OUT2 while OUT2 still sits near its reset level | S21 moved to ticks 58-60, after OUT2 has settled in AMP (`rtl/sequencer.sv`, checked by `tb/sequencer_tb.sv`); project row `vout_hold`: VOUT's peak-to-peak over a whole cycle with constant input while VALID is high at most 1 % of full scale | `whole.ripple_pct_fs` | fixed: ripple 0.23 / 0.30 / 0.39 % FS at tt / ss_cold / ff_hot, CI run (`.ci/run` on a clean clone, `signoff run signoff/improx.toml`, 2026-12-22, schematic) |
| 2 | the port-level OTA1 saturation bench cannot see the tail leave saturation, and the 1 % / 3 dB references made a negative margin impossible | yes: in a folded cascode the supply current does not show the tail current | `ota1_op.sat_margin_mv` is now the least VDS - VDSAT of the pair and tail devices at the operating point with the + input at VDDA/2; the common-mode sweep stays as extra figures | `ota1_op` | fixed: sat_margin_mv 228.7 / 155.2 / 300.2 at tt / ss_cold / ff_hot, CI run (`.ci/run` on a clean clone, `signoff run signoff/improx.toml`, 2026-12-22, schematic) |
| 3 | power-down with CLK stopped could wake with VALID high and no warm-up | yes: the plan did not say that PD clears the sequencer's state without a clock | PD clears every sequencer state asynchronously; its release passes a two-flop synchroniser; then 64 warm-up ticks and two AMPs before VALID | `seq_tb` cases: PD with CLK stopped, PD pulse shorter than a tick | fixed: seq_tb failures = 0 with those cases, CI run (`.ci/run` on a clean clone, `signoff run signoff/improx.toml`, 2026-12-22, schematic) |

## Review of the plan for the drawn core, the model and the flow (S9 to S12)

| id | finding (short) | test or run that covers it | present result |
|---|---|---|---|
| S9 | CI would reach about 55 to 60 minutes | CI time measured on a clean clone (`.ci/run` prints wall and CPU time) and recorded in the README with the longest benches; each attempt to cut it in the design notes, "CI time" | with the model, the flow and their faults: 1750 s of wall time and 8421 s of CPU for `.ci/run` on a clean clone of commit 8cad94d, 2026-12-23 (8 cores); then, with the model bench's whole-circuit transient beside its block runs (design notes, "CI time", item 13), 1445 s and 7938 s of CPU on a clean clone of commit 350e3a0, the same day, every figure equal |
| S10 | the model's long records could only restate its inputs | each block's static transfer fitted per corner from block runs (bench `model`: CSA1 against charge, the AMP transfer, the DDA with S21/S22 injection, each a cubic; VCM, the bank); noise from the `.noise` densities as Ornstein-Uhlenbeck processes read at the sampling instants, Gaussian reals by Box-Muller; the model's 11-point residual beside `inl`'s and its 1 s noise record beside `noise_ff_est` (datasheet, "Figures") | `.ci/run` on a clean clone of commit 8cad94d, 2026-12-23: model INL at the 11 points 0.010 / 0.041 / 0.020 % FS against bench inl's 0.018 / 0.021 / 0.013 (tt / ss_cold / ff_hot), so the model bows (a linear model gives 0); 1 s noise 0.538 / 0.593 / 0.507 fF against the `.noise` estimate 0.525 / 0.584 / 0.503 fF (it restates the densities, as design notes "Real-number model", item 2 says; ten one-second parts of a ten-second record in "Model: records longer than CI holds") |
| S11 | `csa1_stability` could not run in the analog configuration (the deck instantiated `balbank`) | `benches/stab_csa1.sp` with a 20 pF bench stand-in for the bank, one deck for `signoff/csa1_core.toml` and `signoff/improx.toml` | `signoff run signoff/csa1_core.toml` in the CI run of 2026-12-23 (`.ci/run` on a clean clone): SIGNOFF PASS, csa1_stability 68.0 / 72.7 / 63.1 deg at tt / ss_cold / ff_hot on the extracted core; the same deck gives the same figures in `signoff/improx.toml` in that run |
| S12 | a circuit fault inside a block moves the model with the transistors | planted fault `amp_pair_true_on_both`: AMP's true drive on both gates of its transmission gate at the top level (a driver-pair slip), where the block runs that set the model's gain drive csa1_core's pins from the bench | same run: faults check PASS, the fault fails `model_gain` (the whole circuit's gain falls to 0.0001 to 0.0002 mV/fF at the three corners, the model's stays at its fitted value) |
