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
 IBIAS ─ bias (cascoded mirrors, VCM = VDDA/2 from 2 × 470 kΩ rhigh and 10 pF, power-down)
 CLK, RST_N, PD ─ sequencer (rtl/sequencer.sv) ─ drivers (kit cells) ─ phase pairs; VALID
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

All figures are schematic (transistor-level netlists with estimated wire loads; no layout
is extracted yet), from one run: `.ci/run` on a clean clone, 2026-12-22, whose
`signoff run signoff/improx.toml` ended SIGNOFF OPEN (every failure is a part not built
yet, listed in `signoff/pending`) with the planted fault caught. The noise figure is a
`.noise` estimate, as the specification asks.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| function_typical, function: held-output change for 0 → 1 pF (mV) | ≥ 100 | 198.1 | 170.3 | 231.4 | CI |
| inl (% FS) | ≤ 1 | 0.027 | 0.026 | 0.040 | CI |
| noise, a .noise estimate (fF rms in 500 Hz) | ≤ 2 (stretch 1) | 0.53 | 0.59 | — | CI |
| wakeup (µs) | ≤ 150 | 65.0 | 65.9 | 64.6 | CI |
| pd_current, VDDA pin (nA) | ≤ 1000 (stretch 200) | 15.5 | 1.4 | 164.6 | CI |
| power (µW) | ≤ 250 | 110.8 | — | — | CI |
| offset_pretrim, mean ± 3σ of 10 mismatch samples (fF) | ±150 | −105.2 … −9.9 | — | — | CI |
| offset_trimmed, cx = 17, 20, 23 pF (fF, worst of three) | ±80 | 38.7 | −53.8 | −38.0 | CI |
| ota1_saturation: least VDS − VDSAT of the pair and tail (mV) | ≥ 0 | 228.7 | 155.2 | 300.2 | CI |
| csa1_stability (deg) | ≥ 60 | 68.0 | 72.5 | 63.3 | CI |
| csa2_stability (deg) | ≥ 60 | 88.7 | 101.8 | 73.4 | CI |
| dda_stability (deg) | ≥ 60 | 83.6 | 91.8 | 70.9 | CI |
| vout_hold (project row): VOUT peak-to-peak over a cycle with constant input, VALID high (% FS) | ≤ 1 | 0.23 | 0.30 | 0.39 | CI |
| seq_bench: sequencer bench failures | 0 | 0 | — | — | CI |
| model_gain, seq_route, seq_slack_slow, seq_slack_fast | | not built | | | pending |

Gain: 0.198 mV/fF at tt, 0.171 at ss_cold, 0.232 at ff_hot (bench inl, CI run), against
0.200, 0.173 and 0.233 from A = VDDA/C_AMP1 · C_SP/(2 C_AMP2) with the MIM corner.

## Use

Two commands on a fresh machine (after `.ci/run` has installed what they need):

    make sim     # the whole circuit at typical from power-down release: trim search, then
                 # the electrode steps 0 → 1 pF; prints the held outputs v0_v, v1_v and span_mv
    make test    # what CI runs: pytest, then `signoff run` on each configuration in
                 # signoff/, then the list of what is not met or not built (signoff/pending)

Outside CI, `make crossings` runs the block benches, `noise`, `pd` and `whole` at six
crossings of the specified ranges beyond the three CI corners (slow and cold at 1.26 V, fast
and hot at 1.14 V, and slow transistors with fast passives and the reverse, each at both
ends of supply and temperature), three runs at once, and writes the generated report
`docs/crossings.md` (12 minutes on 3 cores, 2026-12-23).

The project needs the tool `signoff` (its sign-off command; `signoff help`), ngspice with
its d_cosim Icarus library, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed stands in `signoff/pending` with its reason.

CI time, measured: 2186 s (36 min) for `.ci/run` on a clean clone on 8 cores, 2026-12-22,
over the aim of 30 minutes. The spec check took 1730 s and the planted fault 452 s
(bench `whole` at tt again). The benches that take longest are the whole-circuit
transients: `inl` (trim search then 11 electrode steps, ~23 CDS cycles), `wakeup` (~22
cycles), `whole` and each `trim` run (~14 cycles; `trim` runs nine times, three electrode
values at three corners); each is one ngspice session that stops and resumes.

Plots (from the same run, schematic): `docs/img/transfer_tt.png` (transfer and
residual, bench inl at tt), `docs/img/trim_search.png` (the search's codes at each
corner, bench whole), `docs/img/noise_tt.png` (output noise densities of the held phases).

## Files

| folder | what |
|---|---|
| `cells/` | one block a file: `csa1_core`, `balbank`, `csa2`, `dda`, `bias`, `drivers` (the leaves that signoff lists), `seq_logic` (the sequencer in d_cosim), `improx` (the top: `improx_core` and `improx`) |
| `rtl/`, `tb/` | the sequencer and its d_cosim top; its self-checking Icarus bench |
| `benches/` | one bench per figure: plain ngspice decks (stability, OTA1 operating point, noise) and Python command benches that drive one ngspice session of the whole circuit (whole, inl, wakeup, trim, offset, power, pd) |
| `improx/` | measurements (gain, INL, offset, wake-up and ripple fits; noise integration; trim search), the ngspice session, the error budget |
| `signoff/` | `improx.toml` (kind models), the locked limits copy `improx.limits.toml`, `pending` |
| `tests/` | pytest of every measurement with known-answer signals; `faults/` planted faults |
| `docs/` | `error-budget.md` (generated by `make budget`), `crossings.md` (generated by `make crossings`), `design-notes.md`, `review.md` |

The error budget came first: `docs/error-budget.md`, generated by `improx/budget.py`
(allocations and design-value estimates, then the figures of the CI run beside them).
The CSA2 and DDA line measures 0.45 fF at tt and 0.51 fF at ss_cold against its 0.5 fF
allocation; the total, 0.59 fF, stays well inside the 2 fF row and the 1 fF stretch.
