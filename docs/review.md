# IMPROX review table

The project's review table: each serious finding of the design reviews of the plan, and
each case of its second review, with the test or run that covers it and its present
result. Present results are from one run unless a cell says otherwise: `.ci/run` on a clean
clone of commit 6310f45, 2026-12-24, all eight configurations SIGNOFF PASS, 1384 s of wall
time and 7844 s of CPU on 8 cores; view **extracted macro** (the macro `improx_core` drawn
whole and extracted, capacitance only) for every whole-circuit figure, **extracted leaf,
bench stand-ins** for the loop benches.

## Design review of the plan (S1 to S8)

| id | finding (short) | test or run that covers it | present result |
|---|---|---|---|
| S1 | VOUT fell as C_X rose (Ph2 sampled on the X side) | `whole` prints a signed `span_mv` (rows function_typical, function); `tests/test_fit.py::test_gain_refuses_sign_flipped_record`; planted fault `s2_s4_swapped` (S2 and S4 exchanged in the macro's schematic and layout script alike) must fail the macro's own row core_step (`signoff/improx_core.toml`, four CDS cycles of the macro alone) | span 198.1 / 170.6 / 231.9 mV at tt / ss_cold / ff_hot; the pytest passes; the planted fault caught by core_step (−199.1 % at ff_hot; faults check of `signoff/improx_core.toml`, 1 of 1) |
| S2 | the trim search read a clipped output | `improx/trim.py` (sign-only search, then the line between a bracket's ends); `tests/test_trim.py` at 17, 20, 23 pF and MIM 0.9, 1.0, 1.1 with clipping; row offset_trimmed (`trim` at cx = 17, 20, 23 pF) | pytest passes; offset_trimmed worst 48.2 / 55.6 / 33.3 fF (magnitude) at tt / ss_cold / ff_hot over cx = 17, 20, 23 pF |
| S3 | the 6-bit bank alone could not cover the electrode over process | `cells/balbank.spice` with RANGE[1:0] over 13.6 pF; row offset_trimmed at 17 and 23 pF at every corner | offset_trimmed met at every corner and electrode (S2's cell); the codes found are in the `trim` logs of the run |
| S4 | the bench current could not be powered down | bench IBIAS from a kit PMOS mirror on its own bench supply (`improx/frontend.py`); `pd` measures the VDDA pin from a transient | i_pd_na 15.6 / 1.1 / 160.9 nA at tt / ss_cold / ff_hot |
| S5 | the DDA's linear range was below full scale at ff_hot | C_AMP2 = 2 pF, degenerated DDA (`cells/dda.spice`); row inl at ff_hot | inl 0.025 / 0.021 / 0.014 % FS at tt / ss_cold / ff_hot |
| S6 | CI time would pass 30 minutes | one ngspice session per bench: stop, alter, resume (`improx/spice.py`, `improx/frontend.py`); the README records the measured CI time | `.ci/run` on a clean clone of commit 6310f45 on 8 cores, every whole-circuit row on the extracted macro: 1384 s of wall time and 7844 s of CPU, within the 30-minute and 10,800 s aims; the README records both (the run before the macro, commit ca0c922 on the extracted leaves: 1660 s and 9834 s) |
| S7 | no stability row could be measured | loop-break port pairs SUM1-INN1, X-INN2, VOUT-FB; benches `stab_csa1`, `stab_csa2`, `stab_dda` | pm_deg 68.0 / 72.8 / 63.2 (csa1), 88.2 / 101.3 / 73.0 (csa2), 79.0 / 89.7 / 63.7 (dda), extracted leaf, bench stand-ins at tt / ss_cold / ff_hot |
| S8 | the `.noise` decks had no operating point | `benches/noise.sp`: 1 TH inductors OUT1-SUM1 and OUT2-X; `benches/noise_post.py` fails unless OUT1 and OUT2 sit within 50 mV of VCM | noise_ff_est 0.56 fF (tt), 0.64 fF (ss_cold), the operating-point check passed |

## Second review of the plan (read only; each case checked here by simulation or by its bench)

| case | finding (short) | held for the plan? | what was done | test or run | present result |
|---|---|---|---|---|---|
| 1 | S21 closed with AMP at tick 53, pulling the held C_SP21 towards VCM each cycle while VALID stayed high | yes: with S21 at 53-60 C_SP21 is joined to OUT2 while OUT2 still sits near its reset level | S21 moved to ticks 58-60, after OUT2 has settled in AMP (`rtl/sequencer.sv`, checked by `tb/sequencer_tb.sv`); project row `vout_hold` | `whole.ripple_pct_fs` | ripple 0.26 / 0.22 / 0.36 % FS at tt / ss_cold / ff_hot |
| 2 | the port-level OTA1 saturation bench cannot see the tail leave saturation | yes | `ota1_op.sat_margin_mv`: the least VDS - VDSAT of the pair and tail, from bench replicas at the core's nets | `ota1_op` | sat_margin_mv 230.1 / 156.3 / 301.9 at tt / ss_cold / ff_hot |
| 3 | power-down with CLK stopped could wake with VALID high and no warm-up | yes | PD clears every sequencer state asynchronously; its release passes a two-flop synchroniser; then 64 warm-up ticks and two AMPs before VALID | `seq_tb` cases: PD with CLK stopped, PD pulse shorter than a tick | seq_tb failures = 0 with those cases |

## Review of the plan for the drawn core, the model and the flow (S9 to S12)

| id | finding (short) | test or run that covers it | present result |
|---|---|---|---|
| S9 | CI would reach about 55 to 60 minutes | CI time measured on a clean clone (`.ci/run` prints wall and CPU time) and recorded in the README with the longest benches; each attempt to cut it in the design notes, "CI time" | `.ci/run` on a clean clone of commit 6310f45 on 8 cores, every whole-circuit row on the extracted macro: 1384 s of wall time and 7844 s of CPU, within the 30-minute and 10,800 s aims; the README records both (the run before the macro, commit ca0c922 on the extracted leaves: 1660 s and 9834 s) |
| S10 | the model's long records could only restate its inputs | each block's static transfer fitted per corner from block runs; noise from the `.noise` densities as Ornstein-Uhlenbeck processes; the model's 11-point residual beside `inl`'s and its 1 s record beside `noise_ff_est` | model_inl 0.014 / 0.036 / 0.014 % FS; model_noise 0.58 / 0.64 / 0.52 fF (the record restates its inputs, and bench model prints the figure they predict beside it: design notes, "Real-number model", item 2) |
| S11 | `csa1_stability` could not run in the analog configuration (the deck instantiated `balbank`) | `benches/stab_csa1.sp` with a 20 pF bench stand-in for the bank, one deck for both configurations | `signoff run signoff/csa1_core.toml` in the same run: csa1_stability 68.0 / 72.8 / 63.2 deg at tt / ss_cold / ff_hot on the extracted core alone, the layout fault caught by LVS, antenna 0 |
| S12 | a circuit fault inside a block moves the model with the transistors | planted fault `amp_pair_true_on_both` at the top level (a driver-pair slip) | faults check of the same run: 3 of 3 caught in `signoff/improx.toml` (`amp_pair_true_on_both`, now in the macro's schematic and layout script alike, fails model_gain) |

## Review of the plan for the drawn front end and the test-capacitor bank (S13 to S14)

| id | finding (short) | test or run that covers it | present result |
|---|---|---|---|
| S13 | the CI budget no longer closed (test rows as three more whole-circuit runs, four more extracted leaves, the bank's extraction) | `.ci/run` on a clean clone prints wall and CPU time; the README records both; the test rows ride in the `trim` runs at cx = 20 pF (rows test_step, test_inl) | `.ci/run` on a clean clone of commit 6310f45 on 8 cores, every whole-circuit row on the extracted macro: 1384 s of wall time and 7844 s of CPU, within the 30-minute and 10,800 s aims; the README records both (the run before the macro, commit ca0c922 on the extracted leaves: 1660 s and 9834 s); the test rows ride in the `trim` runs at cx = 20 pF (302 / 298 / 320 s against 161 / 154 / 166 s at 17 pF in the run of 6310f45) and the planted test-bank fault in the short bench `gain` |
| S14 | `bank_steps` at 0.5 LSB let through a bank that breaks `offset_trimmed` | `bank_steps` in `signoff/balbank.toml`, every code transition at every corner, largest step at most 0.3 LSB | `signoff run signoff/balbank.toml` in the same run: largest step error 0.092 / 0.091 / 0.129 LSB, least step 0.912 / 0.913 / 0.871 LSB at tt / ss_cold / ff_hot; offset_trimmed met at every corner and electrode on the extracted bank |

## The drawn leaves alone (same run, `signoff run signoff/NAME.toml`, extracted)

| leaf | row | tt / ss_cold / ff_hot | DRC, LVS, antenna |
|---|---|---|---|
| csa1_core | csa1_stability (deg) | 68.0 / 72.8 / 63.2 | DRC 0, LVS match, antenna 0 |
| balbank | bank_steps: largest step error (LSB) | 0.092 / 0.091 / 0.129 | DRC 0, LVS match, antenna 0 |
| testbank | testbank_line: largest distance of C_T(k) from its line (fF) | 0.031 / 0.032 / 0.031 | DRC 0, LVS match, antenna 0 |
| csa2 | csa2_stability (deg) | 88.2 / 101.3 / 73.0 | DRC 0, LVS match, antenna 0 |
| dda | dda_stability (deg) | 79.0 / 89.7 / 63.7 | DRC 0, LVS match, antenna 0 |
| bias | bias_start: VCM (mV), currents (%) | 4.45 × 10⁻⁴ / 0.0512 / 1.35 × 10⁻⁶; 5.55 × 10⁻⁶ / 5.87 × 10⁻⁶ / 8.72 × 10⁻⁶ | DRC 0, LVS match, antenna 0 |

## Review of the plan for the macro (S15 to S19)

| id | finding (short) | test or run that covers it | present result |
|---|---|---|---|
| S15 | the held output's memory and its read instant contradicted each other | the read stays at tick 63 (`improx/frontend.py`, the trim search, the datasheet); the DDA mended (VSS shields in its MIM row and between pair 1's gate bars, pairs 20/1 µm, C_C 1.6 pF: design notes, "The held sample's memory mended"); project rows `memory` (bench `whole`: \|v2 − v1\| over the span, at most 0.2 %) and `first_sample` (bench `wakeup`: the first held sample after a long sleep at +1 pF, at most 1 % FS), at every corner on the extracted macro | memory 0.0019 / 0.0150 / 0.0221 % and first_sample 0.034 / 0.046 / 0.046 % FS at tt / ss_cold / ff_hot (0.41 / 0.54 / 0.54 % and up to 1.84 % FS before the mend); both rows met |
| S16 | the kit's fill does not fill a macro | the macro delivered unfilled with the kit's fill exclusion over what matches or is sensitive (NoMetFiller, and Activ and GatPoly nofill where no transistor lies; the per-metal nofill layers corrupted Magic's extraction: design notes, "The macro", item 3); no `density = true`; each layer's density from the kit's density deck as a row of `signoff/improx_core.toml`, under the kit's maximum | densities of the unfilled macro (kit's density deck, bench `density`): Activ 2.75, GatPoly 1.80, Metal1 1.46, Metal2 0.87, Metal3 2.21, Metal4 4.71, Metal5 48.48, TopMetal1 37.24, TopMetal2 4.15 %; each row under the kit's maximum met; DRC 0 and LVS match with the fill exclusion drawn |
| S17 | the floor plan did not close | `layout/improx_core.py`: the leaves packed in two columns (balbank at the bottom of its column); the macro's `improx_core.area_um2` against the plan's 130,000 µm² | improx_core.area_um2 128,614 µm² (428.0 × 300.5 µm), 1.1 % under the plan's 130,000 µm² |
| S18 | the CI budget counted a saving that does not exist and no fault rebuild | the macro's extraction and one CDS cycle on it timed first (design notes, "The macro", item 5); the top-level faults rebuild the macro alone on the built leaves (`make macro`) and re-extract it; S2/S4 swapped aimed at the macro's own row `core_step` at tt; the bench clock's pin load removed (design notes, "CI time", item 20); `.ci/run` prints wall and CPU time | `signoff extract` of the macro 4.1 s; `whole` at tt 13.5 % more CPU on the macro than on the leaves (design notes, "The macro", item 5); faults: s2_s4_swapped caught by core_step in `signoff/improx_core.toml` (76 s), test_bits_reversed and amp_pair_true_on_both caught in `signoff/improx.toml` (260 s for its three); `.ci/run` 1384 s and 7844 s of CPU |
| S19 | four rows would have been labelled with the wrong netlist | every whole-circuit bench lists `improx_core` alone (`signoff/improx.toml`); the run folder's netlist read (design notes, "The macro", item 7); `stab_csa1`, `stab_csa2`, `stab_dda` and `ota1_op` labelled "extracted leaf, bench stand-ins", their stand-ins carrying the macro's X, OUT2 and VOUT wiring (`python3 -m improx.wiring`); the README's and datasheet's tables show each figure's view | every whole-circuit row reads "met" in the run's table (28 rows met, none "met on the schematic"); the run folder of `whole` holds one subcircuit, improx_core, "extracted by Magic"; stand-ins X 11.8 fF, OUT2 8.6 fF, VOUT 18.2 fF in `stab_csa2` and `stab_dda` |
