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

From one run, `.ci/run` on a clean clone (named in the table's first line), whose
`signoff run signoff/improx.toml` and `signoff run signoff/csa1_core.toml` ended as the
section "Sign-off" below gives. Views: **extracted core** (csa1_core drawn and extracted,
capacitance only, the other leaves schematic), **schematic** (block benches of leaves not
drawn), **model** (the real-number model with its parameters from block runs at the same
corner), **flow** (the sequencer routed by the stock OpenROAD flow), **layout** (the drawn
core alone). The noise row is a `.noise` estimate, as the specification asks; the model's
one-second record stands beside it. The same table is in the datasheet (`docs/datasheet.md`).

<!-- figures:begin -->
<!-- figures:end -->

Gain: 0.198 mV/fF at tt, 0.171 at ss_cold, 0.232 at ff_hot, 0.209 at ff and 1.14 V (bench
inl, extracted-core run), against 0.200, 0.173, 0.233 and 0.211 from A = VDDA/C_AMP1 ·
C_SP/(2 C_AMP2) with the MIM corner.

The drawn core: 166 × 145 µm (23,893 µm² from `signoff run signoff/csa1_core.toml`), the
input pair in common centroid with dummies, C_SP11 and C_SP12 side by side, the H-bridge
halves as mirror images; extracted wiring SUM1 31 fF, OUT1 61 fF, FL, FR and MIR 20 fF each,
NR 2 fF (within the 50 fF allowed on each of OTA1's internal nodes). Crossings beyond the CI
corners (six, outside CI): every row that judges the block benches and `whole` was met
(`docs/crossings.md`, generated, extracted core); the one weakness they showed, OTA1's gain
over its swing at ff, 1.14 V, 70 °C (44.6 dB), was mended and is kept as the row
`inl_ff_low_supply`.

## Use

Two commands on a fresh machine; each first installs the Python packages the project
imports (`make deps`, from PyPI where one is missing) and builds what it simulates: the
sequencer for d_cosim (`make rtl`) and the drawn core (`make layout`):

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

CI time, measured: 1501 s of wall time and 7978 s of CPU (user and system, as `.ci/run`
prints them) for `.ci/run` on a clean clone on 8 cores, 2026-12-23, the extracted-core run
above: within the 30-minute aim but 1 s over 1500 s, the room kept for the model and the
flow still to come, and 67 minutes of CPU on a 2-core machine. The same commit's work varies by about a fifth in CPU time from run to
run on this machine (1408 to 1664 s and 7696 to 9281 s for an earlier commit with
identical figures; design notes, "CI time"). `signoff run signoff/improx.toml` took 1361 s
for its rows and 134 s for its planted fault (bench `gain` at tt, four CDS cycles);
`signoff/csa1_core.toml` ran beside it in under a minute. The benches that take longest,
seconds summed over their runs: `trim` 2157 (nine runs, three electrode values at three
corners; each a trim search of four to six readings after the first held sample, then two
cycles), `inl` 1932 (four runs of the search and 11 electrode steps, ~480 s each), `wakeup`
1471 (three runs: a search, a 20 µs sleep and a release from the power-down operating
point). Each is one ngspice session that stops and resumes; how the time was cut is in the
design notes, "CI time".

Plots: `docs/img/csa1_core_layout.png` (the drawn core, generated by `make layout`), and
from the extracted-core run above (`make plots` on its folder): `docs/img/transfer_tt.png`
(transfer and residual, bench inl at tt), `docs/img/trim_search.png` (the search's codes at
each corner, bench whole), `docs/img/noise_tt.png` (output noise densities of the held
phases).

## Files

| folder | what |
|---|---|
| `cells/` | one block a file: `csa1_core`, `balbank`, `csa2`, `dda`, `bias`, `drivers` (the leaves that signoff lists), `seq_logic` (the sequencer in d_cosim), `improx` (the top: `improx_core` and `improx`) |
| `rtl/`, `tb/` | the sequencer and its d_cosim top; its self-checking Icarus bench |
| `benches/` | one bench per figure: plain ngspice decks (stability, OTA1 operating point, noise) and Python command benches that drive one ngspice session of the whole circuit (whole, inl, wakeup, trim, offset, gain, power, pd); `crossings.py` (`make crossings`) |
| `layout/` | `csa1_core.py`, the klayout.db script of the drawn core (kit PCells and explicit wires) |
| `improx/` | measurements (gain, INL, offset, wake-up and ripple fits; noise integration; trim search), the ngspice session, the error budget |
| `signoff/` | `improx.toml` (kind models: the whole front end, csa1_core extracted), `csa1_core.toml` (kind analog: DRC, LVS, extraction and its row), the locked limits copies `improx.limits.toml` and `csa1_core.limits.toml`, `pending` |
| `tests/` | pytest of every measurement with known-answer signals; `faults/` planted faults |
| `docs/` | `error-budget.md` (generated by `make budget`), `crossings.md` (generated by `make crossings`), `design-notes.md`, `review.md` |

The error budget came first: `docs/error-budget.md`, generated by `improx/budget.py`
(allocations and design-value estimates, then the figures of the CI run beside them).
The CSA2 and DDA line measures 0.45 fF at tt and 0.51 fF at ss_cold against its 0.5 fF
allocation (extracted-core run above); the total, 0.58 fF, stays well inside the 2 fF row
and the 1 fF stretch.
