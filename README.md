# IMPROX: capacitive proximity readout front end (IHP SG13G2)

IMPROX reads a single-ended, grounded electrode of 20 ± 3 pF for on-body detection in a
wrist or ear wearable and gives a held voltage proportional to its change: 0.2 mV/fF at
typical, 2 fF rms input-referred noise required in a 500 Hz band, in short duty-cycled
bursts. The technique is correlated double sampling adapted to a grounded sensor through
an H-bridge: in Ph1 the electrode charges to VDDA while a balancing bank empties, in Ph2
both share charge into a charge amplifier whose virtual ground sits at VDDA/2; Ph3 and
Ph4 repeat this with polarity reversed, and the held difference cancels the first
amplifier's offset and flicker noise ("A Capacitive Sensor Readout IC With
Antenna-Integrated Sensor for Proximity Detection in Handheld Mobile Devices", Section
II-B). It is built on sg13_lv devices for 1.14 to 1.26 V and -20 to 70 °C; every analog
block is a hand-written ngspice subcircuit of kit devices, and the sequencer is
synthesisable SystemVerilog that acts in every whole-circuit run through ngspice's
d_cosim with Icarus.

A production test mode puts a known capacitance on SENSE: the test bank, three binary bits
of 125 fF units (TEST[2:0], 0 to 875 fF plus its drawn wiring), so that a tester with a
fixed capacitor on its load board, or a wearable with nothing near its electrode, screens
the gain and the linearity of the whole chain (datasheet, "Production test").

## Block diagram

```
 SENSE ──┬─[H-bridge: Ph1 VDDA | Ph3 VSS | Ph2,Ph4 → SUM1]─┐           C_AMP1 3 pF
 (C_X)   │                                                  ├─ SUM1 ═ INN1 ─┤├─┬─ OUT1 ─[S4]─ A1 ┤├ X ─┐
 BAL ────┴─[H-bridge: Ph1 VSS | Ph3 VDDA | Ph2,Ph4 → SUM1]─┘  OTA1 (+ at VCM)    │   └─[S2]─ A2 ┤├ VSS │
 (balbank: 13.6 pF + RANGE[1:0] 3.2/6.4 pF + TRIM[5:0] 0.1..3.2 pF) RST1 across C_AMP1    A1─[AMP]─A2     │
                                               ┌─────────────────────────────────────────────────────┘
                                               X ═ INN2 ─ CSA2 (two-stage Miller, C_AMP2 2 pF, RST2) ─ OUT2
 OUT2 ─[S21]─ C_SP21 ─┐
 OUT2 ─[S22]─ C_SP22 ─┴─ DDA: VOUT − VCM = V(C_SP21) − V(C_SP22), VOUT ═ FB ─ VOUT (held)
 IBIAS ─ bias (cascoded mirrors, VCM = VDDA/2 from 2 × 400 kΩ rhigh and 10 pF, power-down)
 TEST[2:0] ─ testbank: C_T = k · 125 fF (k = 0 … 7) on SENSE, beside C_X (production test; 0 in use)
 CLK, RST_N, PD ─ sequencer (rtl/sequencer.sv) ─ drivers (kit cells, in the macro) ─ phase pairs; VALID
 ═ : a loop-break port pair, joined by a wire in the top cell (stability and noise decks open it)

 VOUT − VDDA/2 = A (C_X − C_bal),  A = VDDA/C_AMP1 · C_SP/(2 C_AMP2) = 0.20 mV/fF at tt
 C_bal = 13.6 pF + n · 0.1 pF,  n = 32 · RANGE + TRIM (0 … 159)
```

Sequencer, CLK = 1.92 MHz, 64 ticks per 30 kHz CDS cycle: Ph1 1–12, Ph2 14–25, Ph3 27–38,
Ph4 40–51, S2 14–24, S4 40–50, RST1 high except 13–26 and 39–52, AMP 53–61, RST2 low
52–62, S21 58–60 (after OUT2 has settled), S22 1–11. PD acts at once and clears every
state without a clock; its release passes a two-flop synchroniser, then 64 warm-up ticks;
VALID rises after the second AMP.

## Results

The configurations in `signoff/`: `improx.toml` (kind models: the whole front end against
every row of the specification and the project's own rows, among them the production test
rows, with three planted faults), `improx_core.toml` (kind analog: the macro that a chip
integrator places, drawn whole: DRC, LVS of every leaf and kit cell in one flat match,
extraction, its LEF, the kit's antenna deck, each layer's density and its own row
`core_step`, with the planted fault S2/S4 swapped in its schematic and its layout script
alike) and one of kind analog for each drawn leaf: `csa1_core.toml` (its layout fault caught
by LVS), `balbank.toml`, `testbank.toml`, `csa2.toml`, `dda.toml` and `bias.toml` (DRC, LVS,
extraction, the leaf's own row and the kit's antenna deck). What is open stands in
`signoff/pending`. The first table is from one run, `.ci/run` on a clean clone (named in its
first line). Views: **extracted macro** (the macro `improx_core` drawn whole and extracted,
capacitance only: every leaf, the drivers' kit cells and every join as drawn; every
whole-circuit bench lists it alone), **extracted leaf, bench stand-ins** (the loop benches
`stab_csa1`, `stab_csa2`, `stab_dda` and `ota1_op` open loops that the macro joins inside,
so they run on the extracted leaf with bench stand-ins around it, which carry the macro's
top-level wiring on X, OUT2 and VOUT), **extracted leaves** (the model's block runs, each on
an extracted leaf alone), **model** (the real-number model with its parameters from block
runs at the same corner), **flow** (the sequencer routed by the stock OpenROAD flow),
**layout** (a drawn leaf or the macro alone). The noise row is a `.noise` estimate, as the
specification asks; the model's one-second record stands beside it, and the model's INL
beside bench inl's. The second table is the earlier run on the extracted core alone, as it
was generated then. The same tables are in the datasheet (`docs/datasheet.md`).

<!-- figures:begin -->
Generated by `python3 -m improx.figures` from `.ci/run` on a clean clone of commit 6310f45, 2026-12-24 (all eight configurations SIGNOFF PASS; 1384 s of wall time, 7844 s of CPU on 8 cores). Values at tt / ss_cold /
ff_hot (a row that the specification names at fewer corners shows —).

| row | figure | limit | tt / ss_cold / ff_hot | view |
|---|---|---|---|---|
| function_typical | held-output change for 0 → 1 pF, tt (mV) | ≥ 100 | 198.1 / — / — | extracted macro |
| function | held-output change for 0 → 1 pF (mV) | ≥ 100 | 198.1 / 170.6 / 231.9 | extracted macro |
| gain_typical | gain at the nominal code (project row, mV/fF) | 0.19 … 0.21 | 0.1981 / — / — | extracted macro |
| inl | INL over 0 … 1 pF, 11 points (% FS) | ≤ 1 | 0.025 / 0.021 / 0.014 | extracted macro |
| model_inl | INL of the model's 1 fF sweep, 1001 points (project row, % FS) | ≤ 1 | 0.014 / 0.036 / 0.014 | model |
| inl_ff_low_supply | INL at ff, 70 °C, bcs, 1.14 V (project row, % FS) | ≤ 1 | — / — / 0.025 | extracted macro |
| noise | noise in 500 Hz, a .noise estimate (fF rms) | ≤ 2 | 0.56 / 0.64 / — | extracted macro |
| noise_stretch | noise, stretch (fF rms) | ≤ 1 | 0.56 / 0.64 / — | extracted macro |
| model_noise | noise in 500 Hz, the model's 1 s record (project row, fF rms) | ≤ 2 | 0.58 / 0.64 / 0.52 | model |
| wakeup | PD release to within 1 % FS, worse of two starts (µs) | ≤ 150 | 64.8 / 65.7 / 64.7 | extracted macro |
| pd_current | VDDA pin current in power-down (nA) | ≤ 1000 | 15.6 / 1.1 / 160.9 | extracted macro |
| pd_current_stretch | power-down current, stretch (nA) | ≤ 200 | 15.6 / 1.1 / 160.9 | extracted macro |
| power | active power, VDDA + VDDD (µW) | ≤ 250 | 110.1 / — / — | extracted macro |
| offset_pretrim | offset at the nominal code, mean ± 3σ of 10 samples (fF) | −150 … 150 | 0.7 … 78.0 (tt) | extracted macro |
| offset_trimmed | offset after the trim search, worst of 17, 20, 23 pF (fF) | −80 … 80 | 48.2 / −55.6 / −33.3 | extracted macro |
| ota1_saturation | OTA1 pair and tail, least VDS − VDSAT (mV) | ≥ 0 | 230.1 / 156.3 / 301.9 | extracted leaf, bench stand-ins |
| csa1_stability | OTA1 loop phase margin (deg) | ≥ 60 | 68.0 / 72.8 / 63.2 | extracted leaf, bench stand-ins |
| csa2_stability | CSA2 loop phase margin (deg) | ≥ 60 | 88.2 / 101.3 / 73.0 | extracted leaf, bench stand-ins |
| dda_stability | DDA loop phase margin (deg) | ≥ 60 | 79.0 / 89.7 / 63.7 | extracted leaf, bench stand-ins |
| vout_hold | VOUT peak-to-peak over a cycle, VALID high (project row, % FS) | ≤ 1 | 0.26 / 0.22 / 0.36 | extracted macro |
| memory | held sample's memory of the cycle before, at tick 63 (project row, %) | ≤ 0.2 | 0.0019 / 0.0150 / 0.0221 | extracted macro |
| first_sample | first held sample after a long sleep at +1 pF (project row, % FS) | ≤ 1 | 0.034 / 0.046 / 0.046 | extracted macro |
| test_step | TEST 0 → 7 step over VDDA against design, at 20 pF after trim (project row, %) | −3 … 3 | −0.73 / −1.16 / 0.11 | extracted macro |
| test_inl | INL of the eight TEST codes, at 20 pF after trim (project row, % FS) | ≤ 1 | 0.031 / 0.033 / 0.035 | extracted macro |
| test_inl_typical | INL of the eight TEST codes at the nominal code, tt (project row, % FS) | ≤ 1 | 0.032 / — / — | extracted macro |
| model_gain | model gain against the transistors' (%) | −3 … 3 | −0.305 / −0.691 / −0.207 | model / extracted macro |
| seq_bench | sequencer benches with the model, reset test (failures) | ≤ 0 | 0 (no corner) | RTL, model |
| seq_route | DRC violations after detailed routing (violations) | ≤ 0 | 0 (no corner) | flow |
| seq_slack_slow | worst slack, slow corner, 5 % derate (ns) | ≥ 0 | 0.374 (no corner) | flow |
| seq_slack_fast | worst slack, fast corner, 5 % derate (ns) | ≥ 0 | 0.130 (no corner) | flow |
| (model) | INL of the model at the 11 points of bench inl (% FS) | — | 0.012 / 0.030 / 0.011 | model |
| (model) | .noise estimate of bench model's own block run (fF rms) | — | 0.56 / 0.64 / 0.53 | extracted leaves |
| (model) | gain of the model (mV/fF) | — | 0.1975 / 0.1694 / 0.2315 | model |
| (model) | gain of the transistors in bench model (mV/fF) | — | 0.1981 / 0.1706 / 0.2320 | extracted macro |
| (seq_flow) | sequencer power at typical, 0.1 activity (µW) | — | 3.01 | flow |
| (seq_flow) | sequencer cells after routing | — | 145 | flow |
| improx_core: antenna | on the drawn macro alone (violations) | ≤ 0 | 0.0 (no corner) | layout |
| improx_core: core_step | on the drawn macro alone (%) | −3 … 3 | −0.9 / −1.2 / −0.7 | layout, extracted |
| improx_core: density_activ | on the drawn macro alone (%) | ≤ 55 | 2.75 (no corner) | layout |
| improx_core: density_metal1 | on the drawn macro alone (%) | ≤ 60 | 1.46 (no corner) | layout |
| improx_core: density_metal2 | on the drawn macro alone (%) | ≤ 60 | 0.87 (no corner) | layout |
| improx_core: density_metal3 | on the drawn macro alone (%) | ≤ 60 | 2.21 (no corner) | layout |
| improx_core: density_metal4 | on the drawn macro alone (%) | ≤ 60 | 4.71 (no corner) | layout |
| improx_core: density_metal5 | on the drawn macro alone (%) | ≤ 60 | 48.48 (no corner) | layout |
| improx_core: density_topmetal1 | on the drawn macro alone (%) | ≤ 70 | 37.24 (no corner) | layout |
| improx_core: density_topmetal2 | on the drawn macro alone (%) | ≤ 70 | 4.15 (no corner) | layout |
| improx_core: drc | no violation | pass | pass | layout |
| improx_core: lvs | 375 devices and 35 ports match | pass | pass | layout |
| improx_core: lef | 0 pieces of metal under no PIN or OBS; 35 pins | pass | pass | layout |
| improx_core: (density) | GatPoly density over the unfilled macro, printed beside its rows (%) | — | 1.80 (no corner) | layout |
| csa1_core: antenna | on the drawn leaf alone (violations) | ≤ 0 | 0.0 (no corner) | layout |
| csa1_core: csa1_stability | on the drawn leaf alone (deg) | ≥ 60 | 68.0 / 72.8 / 63.2 | layout, extracted |
| csa1_core: drc | no violation | pass | pass | layout |
| csa1_core: lvs | 64 devices and 26 ports match | pass | pass | layout |
| balbank: antenna | on the drawn leaf alone (violations) | ≤ 0 | 0.0 (no corner) | layout |
| balbank: bank_monotonic | on the drawn leaf alone (LSB) | ≥ 0 | 0.912 / 0.913 / 0.871 | layout, extracted |
| balbank: bank_step_err | on the drawn leaf alone (LSB) | ≤ 0.3 | 0.092 / 0.091 / 0.129 | layout, extracted |
| balbank: drc | no violation | pass | pass | layout |
| balbank: lvs | 133 devices and 12 ports match | pass | pass | layout |
| testbank: antenna | on the drawn leaf alone (violations) | ≤ 0 | 0.0 (no corner) | layout |
| testbank: testbank_line | on the drawn leaf alone (fF) | ≤ 10 | 0.031 / 0.032 / 0.031 | layout, extracted |
| testbank: drc | no violation | pass | pass | layout |
| testbank: lvs | 22 devices and 7 ports match | pass | pass | layout |
| csa2: antenna | on the drawn leaf alone (violations) | ≤ 0 | 0.0 (no corner) | layout |
| csa2: csa2_stability | on the drawn leaf alone (deg) | ≥ 60 | 88.2 / 101.3 / 73.0 | layout, extracted |
| csa2: drc | no violation | pass | pass | layout |
| csa2: lvs | 18 devices and 11 ports match | pass | pass | layout |
| dda: antenna | on the drawn leaf alone (violations) | ≤ 0 | 0.0 (no corner) | layout |
| dda: dda_stability | on the drawn leaf alone (deg) | ≥ 60 | 79.0 / 89.7 / 63.7 | layout, extracted |
| dda: drc | no violation | pass | pass | layout |
| dda: lvs | 29 devices and 13 ports match | pass | pass | layout |
| bias: antenna | on the drawn leaf alone (violations) | ≤ 0 | 0.0 (no corner) | layout |
| bias: bias_start_ib | on the drawn leaf alone (%) | ≤ 1 | 5.55 × 10⁻⁶ / 5.87 × 10⁻⁶ / 8.72 × 10⁻⁶ | layout, extracted |
| bias: bias_start_vcm | on the drawn leaf alone (mV) | ≤ 0.25 | 4.45 × 10⁻⁴ / 0.0512 / 1.35 × 10⁻⁶ | layout, extracted |
| bias: drc | no violation | pass | pass | layout |
| bias: lvs | 17 devices and 9 ports match | pass | pass | layout |
<!-- figures:end -->

The extracted core (csa1_core drawn and extracted, the other leaves schematic), from its own run:

<!-- figures-core:begin -->
Generated by `python3 -m improx.figures` from `.ci/run` on a clean clone of commit 8cad94d, 2026-12-23 (both configurations SIGNOFF PASS). Values at tt / ss_cold /
ff_hot (a row that the specification names at fewer corners shows —).

| row | figure | limit | tt / ss_cold / ff_hot | view |
|---|---|---|---|---|
| function_typical | held-output change for 0 → 1 pF, tt (mV) | ≥ 100 | 198.0 / — / — | extracted core |
| function | held-output change for 0 → 1 pF (mV) | ≥ 100 | 198.0 / 170.3 / 231.6 | extracted core |
| gain_typical | gain at the nominal code (project row, mV/fF) | 0.19 … 0.21 | 0.1981 / — / — | extracted core |
| inl | INL over 0 … 1 pF, 11 points (% FS) | ≤ 1 | 0.018 / 0.021 / 0.013 | extracted core |
| model_inl | INL of the model's 1 fF sweep, 1001 points (project row, % FS) | ≤ 1 | 0.012 / 0.046 / 0.025 | model |
| inl_ff_low_supply | INL at ff, 70 °C, bcs, 1.14 V (project row, % FS) | ≤ 1 | — / — / 0.022 | extracted core |
| noise | noise in 500 Hz, a .noise estimate (fF rms) | ≤ 2 | 0.53 / 0.58 / — | extracted core |
| noise_stretch | noise, stretch (fF rms) | ≤ 1 | 0.53 / 0.58 / — | extracted core |
| model_noise | noise in 500 Hz, the model's 1 s record (project row, fF rms) | ≤ 2 | 0.54 / 0.59 / 0.51 | model |
| wakeup | PD release to within 1 % FS, worse of two starts (µs) | ≤ 150 | 65.0 / 66.2 / 64.6 | extracted core |
| pd_current | VDDA pin current in power-down (nA) | ≤ 1000 | 16.1 / 1.3 / 164.3 | extracted core |
| pd_current_stretch | power-down current, stretch (nA) | ≤ 200 | 16.1 / 1.3 / 164.3 | extracted core |
| power | active power, VDDA + VDDD (µW) | ≤ 250 | 110.4 / — / — | extracted core |
| offset_pretrim | offset at the nominal code, mean ± 3σ of 10 samples (fF) | −150 … 150 | −109.0 … −7.3 (tt) | extracted core |
| offset_trimmed | offset after the trim search, worst of 17, 20, 23 pF (fF) | −80 … 80 | 38.3 / −54.9 / −38.9 | extracted core |
| ota1_saturation | OTA1 pair and tail, least VDS − VDSAT (mV) | ≥ 0 | 230.1 / 156.3 / 301.9 | extracted core |
| csa1_stability | OTA1 loop phase margin (deg) | ≥ 60 | 68.0 / 72.7 / 63.1 | extracted core |
| csa2_stability | CSA2 loop phase margin (deg) | ≥ 60 | 88.7 / 101.8 / 73.4 | schematic |
| dda_stability | DDA loop phase margin (deg) | ≥ 60 | 83.6 / 91.8 / 70.8 | schematic |
| vout_hold | VOUT peak-to-peak over a cycle, VALID high (project row, % FS) | ≤ 1 | 0.24 / 0.30 / 0.40 | extracted core |
| model_gain | model gain against the transistors' (%) | −3 … 3 | −0.085 / 0.106 / 0.111 | model / extracted core |
| seq_bench | sequencer benches with the model, reset test (failures) | ≤ 0 | 0 (no corner) | RTL, model |
| seq_route | DRC violations after detailed routing (violations) | ≤ 0 | 0 (no corner) | flow |
| seq_slack_slow | worst slack, slow corner, 5 % derate (ns) | ≥ 0 | 0.374 (no corner) | flow |
| seq_slack_fast | worst slack, fast corner, 5 % derate (ns) | ≥ 0 | 0.130 (no corner) | flow |
| (model) | INL of the model at the 11 points of bench inl (% FS) | — | 0.010 / 0.041 / 0.020 | model |
| (model) | .noise estimate of bench model's own block run (fF rms) | — | 0.53 / 0.58 / 0.50 | extracted core |
| (model) | gain of the model (mV/fF) | — | 0.1979 / 0.1705 / 0.2318 | model |
| (model) | gain of the transistors in bench model (mV/fF) | — | 0.1981 / 0.1703 / 0.2316 | extracted core |
| (seq_flow) | sequencer power at typical, 0.1 activity (µW) | — | 3.01 | flow |
| (seq_flow) | sequencer cells after routing | — | 145 | flow |
| csa1_core: csa1_stability | on the drawn core alone (deg) | ≥ 60 | 68.0 / 72.7 / 63.1 | layout, extracted |
| csa1_core: drc | no violation | pass | pass | layout |
| csa1_core: lvs | 48 devices and 26 ports match | pass | pass | layout |
<!-- figures-core:end -->

Gain (bench inl, the extracted-core run of the second table): 0.198 mV/fF at tt, 0.171 at ss_cold, 0.232 at ff_hot, 0.209 at
ff and 1.14 V, against 0.200, 0.173, 0.233 and 0.211 from A = VDDA/C_AMP1 · C_SP/(2 C_AMP2)
with the MIM corner. The model's gain, from its block runs alone, is within 0.11 % of the
whole circuit's at every corner (row model_gain); its planted fault, AMP's driver pair slip
at the top level, which no block run of the model's gain sees, takes the whole circuit's
gain to almost nothing and fails that row.

The drawn leaves, as drawn (bounding boxes from `make layout`): csa1_core 164.25 × 145.47 µm,
balbank 236.71 × 180.46 µm, csa2 78.06 × 70.53 µm, dda 104.36 × 101.72 µm, bias 107.68 ×
102.88 µm. Each is judged alone in its own configuration (DRC, LVS, its row on the
extracted leaf with bench stand-ins for its neighbours, the kit's antenna deck); those rows
are at the foot of the first table.

The drawn core: 164.25 × 145.47 µm (23,893 µm²), the input pair in common centroid with
dummies, C_SP11 and C_SP12 side by side, the H-bridge halves as mirror images fed from the
axis, a gated-off NMOS drain on each control line for the kit's antenna rules (the kit's
`dantenna` stalls the whole circuit's transient: design notes, "csa1_core layout", item
7); extracted wiring SUM1 31 fF, OUT1 61 fF, FL, FR and MIR 20 fF each, NR 2 fF (within the 50 fF allowed on each of OTA1's internal nodes). Crossings beyond the CI
corners (six, outside CI): every row that judges the block benches and `whole` was met
(`docs/crossings.md`, then generated on the extracted core); the one weakness they showed, OTA1's gain
over its swing at ff, 1.14 V, 70 °C (44.6 dB), was mended and is kept as the row
`inl_ff_low_supply`.

## Use

Two commands on a fresh machine; each first installs the Python packages the project
imports (`make deps`, from PyPI where one is missing) and builds what it simulates: the
sequencer for d_cosim (`make rtl`) and the drawn leaves and the macro (`make layout`):

    make sim     # the whole circuit at typical from power-down release: trim search, then
                 # the electrode steps 0 → 1 pF; prints the held outputs v0_v, v1_v and span_mv
    make test    # what CI runs: pytest, then `signoff run` on each configuration in
                 # signoff/, then the list of what is not met or not built (signoff/pending)

Outside CI, `make crossings` runs the block benches, `noise`, `pd` and `whole` at six
crossings of the specified ranges beyond the three CI corners (slow and cold at 1.26 V, fast
and hot at 1.14 V, and slow transistors with fast passives and the reverse, each at both
ends of supply and temperature), and `whole` and `pd` with VDDA and VDDD 120 mV apart each
way (`pd` also at 60 and 90 mV), runs three at once (`--jobs` sets it), and writes the
generated report `docs/crossings.md` (11 minutes with four at once in its run of 2026-12-24,
extracted macro: every row met but the power-down stretch with VDDA 90 and 120 mV above VDDD,
212 and 251 nA, hence the datasheet's allowance of 60 mV). Also outside CI: `make model-long`
(the model's ten-second noise records and its sweeps at 17, 20 and 23 pF at each corner,
from the parameters of the last signoff run; writes `docs/model-long.md`), `make vstep` (the
held output's sensitivity to a VDDA step on Ph3 and on Ph1, whole circuit, three corners;
writes `docs/vstep.md`, the VDDA-step record, and its table in the datasheet's "VDDA-step
sensitivity"), `make timing` (the sequencer's timing diagrams
from the RTL in Icarus) and `make flow` (the sequencer through the stock OpenROAD flow, as
bench `seq_flow` runs it in CI).

The project needs the tool `signoff` (its sign-off command; `signoff help`), ngspice with
its d_cosim Icarus library, Icarus Verilog, KLayout, Magic and netgen, OpenROAD and Yosys
with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending` with its reason.

CI time, measured: 1384 s of wall time and 7844 s of CPU (user and system, as `.ci/run`
prints them) for `.ci/run` on a clean clone of commit 6310f45 on 8 cores, 2026-12-24, every
whole-circuit row on the extracted macro, all eight configurations SIGNOFF PASS: within the
30-minute and 10,800 s aims. On a 2-core machine that CPU time would take at least 66
minutes, inside CI's 120: an estimate (CPU ÷ 2), not a measurement. The macro's flat
extraction costs 13.5 % more CPU a CDS cycle than the extracted leaves did (design notes,
"The macro", item 5); taking the bench clock's 1 kΩ / 1 pF pin load away cut a third of the
transient's time points and more than paid for it ("CI time", item 20). The run before the
macro (commit ca0c922, extracted leaves) took 1660 s and 9834 s of CPU. The same work varies
by up to about a fifth in time from run to run on this machine (design notes, "CI time",
item 10). `signoff run signoff/improx.toml` took 1097 s for its rows and 260 s for its three
planted faults; `signoff/improx_core.toml` (DRC 37 s, LVS 12 s, extraction 12 s, its rows
115 s, its fault 76 s) and the six leaves' configurations ran beside it. The benches that
take longest, seconds of wall time summed over their runs (each run one process on one
core, from the run folders' file times): `trim` 2003 (nine runs, three electrode values at
three corners; each a trim search of four to six readings after the first held sample, then
two cycles, and at 20 pF the seven cycles of the TEST sweep: 302 / 298 / 320 s against
161 / 154 / 166 s at 17 pF), `inl` 1493 (four runs of the search and 11 electrode steps; the
fourth, the row inl_ff_low_supply, starts last), `wakeup` 968 (three runs: a search, a 20 µs
sleep and a release from the power-down operating point at +1 pF), `whole` 759, `offset`
632, `model` 482 (three runs, each its block runs and the model in Icarus beside the whole
circuit's four cycles), `gain` 196 (with the TEST sweep). Each whole-circuit bench is one ngspice session that stops
and resumes; how the time was cut is in the design notes, "CI time".

Plots: `docs/img/NAME_layout.png` for each drawn leaf and the macro (generated by `make layout`),
`docs/img/timing_cycle.png` and `timing_pd.png` (the sequencer's timing from the RTL in
Icarus, `make timing`), and from the run of the table (`make plots` on its folder):
`docs/img/transfer_tt.png` (transfer and residual, bench inl at tt), `docs/img/trim_search.png`
(the search's codes at each corner, bench whole), `docs/img/noise_tt.png` (the `.noise`
densities of the held phases, and beside them the spectrum of the model's one-second record
at tt), `docs/img/wakeup_tt.png` (VOUT after power-down release, bench wakeup at tt).

## Files

| folder | what |
|---|---|
| `cells/` | one block a file: `csa1_core`, `balbank`, `testbank`, `csa2`, `dda`, `bias` (the analog leaves that signoff lists), `improx_core` (the macro: the leaves, the switch drivers' row of kit cells and every join), `seq_logic` (the sequencer in d_cosim), `improx` (the top that pairs the macro with the sequencer) |
| `rtl/`, `tb/` | the sequencer (`sequencer.sv`) and its d_cosim top; the real-number model of the front end (`improx_model.sv`); the self-checking Icarus benches of the sequencer alone and of the sequencer driving the model, and the model's runner for long records (`tb/model_run.sv`) |
| `flow/` | the sequencer through the stock OpenROAD flow: `config.mk`, `sequencer.sdc`, track and routing hooks, and the command bench `seq_flow.sh` |
| `benches/` | one bench per figure: plain ngspice decks (stability, OTA1 operating point, noise, the model's block runs `model_*.sp`) and Python command benches that drive one ngspice session of the whole circuit (whole, inl, wakeup, trim, offset, gain, power, pd, vstep), the model bench (`model.py`: block runs, fits, the model in Icarus, the whole circuit's gain); the drawn leaves' own benches (`bias_start.sp`, `bank_steps.sp`, `testbank_caps.sp`; `antenna.py`, the kit's antenna deck on a drawn leaf or the macro); the macro's own (`core_step.py`, four CDS cycles of the macro alone from bench phase sources; `density.py`, the kit's density deck); `crossings.py` (`make crossings`) |
| `layout/` | one klayout.db script per drawn leaf (`csa1_core.py`, `balbank.py`, `testbank.py`, `csa2.py`, `dda.py`, `bias.py`: kit PCells and explicit wires) and `prims.py`, their shared drawing primitives (wires, vias, taps, one MOS or MIM with its contacts); `improx_core.py`, the macro (the leaves' GDS placed, the drivers' kit cells in one row, every join drawn, pins, fill exclusion) and `improx_core_lef.tcl`, Magic's LEF of it at build time |
| `improx/` | measurements (gain, INL, offset, wake-up and ripple fits; noise integration; trim search), the model's fits (`model.py`) and block runs (`blocks.py`), the ngspice session, the error budget, the plots, the timing diagrams, the figures table (`figures.py`), the model's long records (`model_long.py`), the test bank's record and line (`testbank.py`), the VDDA-step record (`vstep_record.py`), the macro's top-level wiring from the extractions (`wiring.py`) and its pin table from the LEF (`lefpins.py`) |
| `signoff/` | `improx.toml` (kind models: the whole front end on the extracted macro), `improx_core.toml` (kind analog: the macro: DRC, LVS, extraction, LEF, antennas, densities, its own row and its top-level fault), one configuration of kind analog per drawn leaf (`csa1_core.toml`, `balbank.toml`, `testbank.toml`, `csa2.toml`, `dda.toml`, `bias.toml`: DRC, LVS, extraction, the leaf's row and its antenna row), the locked limits copies (`NAME.limits.toml`, the macro's too), `pending` |
| `tests/` | pytest of every measurement and fit with known-answer signals, and of the sequencer loading from a folder named with capitals; `faults/` planted faults (circuit, each in the macro's schematic and layout script alike: S2/S4 exchanged, AMP's driver pair, the TEST bits in reverse order; logic: a tick slip; layout: a pair finger); `cases/` the model's design-value parameters for the sequencer bench |
| `docs/` | `datasheet.md`, `error-budget.md` (generated by `make budget`), `crossings.md` (generated by `make crossings`), `model-long.md` (generated by `make model-long`), `vstep.md` (generated by `make vstep`), `design-notes.md`, `review.md`, `img/` |

The error budget came first: `docs/error-budget.md`, generated by `improx/budget.py`
(allocations and design-value estimates, then the figures of the CI run beside them).
In the run of the first table the CSA2 and DDA line measures 0.489 fF at tt and 0.571 fF
at ss_cold, over its 0.5 fF allocation at ss_cold; the total, 0.64 fF at ss_cold, stays well
inside the 2 fF row and the 1 fF stretch. The trimmed offset line reads −55.6 fF at ss_cold,
17 pF, 0.6 fF over its 55 fF allocation (LSB/2) and inside the 80 fF row: the drawn bank's
largest step is 1.09 mean steps (datasheet, "Trim procedure").
