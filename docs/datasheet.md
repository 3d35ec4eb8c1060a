# IMPROX datasheet

Capacitive proximity readout front end for IHP SG13G2, `sg13_lv` devices.

IMPROX reads one grounded electrode of 20 ± 3 pF and gives a held voltage proportional
to its change in capacitance: 0.20 mV/fF by design at typical, one held sample per 30 kHz
cycle, 2 fF rms input-referred noise required in a 500 Hz band (the average of 30 held
samples). It is made for on-body detection in a wrist or ear wearable, in short
duty-cycled bursts: power-down clears it without a clock, and the first held sample after
a release comes about 65 µs later.

The technique is correlated double sampling through an H-bridge. In Ph1 the electrode
charges to VDDA while a balancing bank empties to VSS; in Ph2 both share their charge into
a charge amplifier whose virtual ground is VDDA/2. Ph3 and Ph4 repeat this with the
polarities reversed. The held difference cancels the first amplifier's offset and flicker
noise ("A Capacitive Sensor Readout IC With Antenna-Integrated Sensor for Proximity
Detection in Handheld Mobile Devices", Section II-B).

Each figure here gives its view: **extracted macro** (the macro `improx_core` drawn whole
and extracted, capacitance only: every leaf, the drivers' kit cells and every join as
drawn; the view of every whole-circuit figure), **extracted leaf, bench stand-ins** (the
loop benches, which open loops that the macro joins inside: the leaf extracted, its
neighbours as bench stand-ins that carry the macro's top-level wiring), **extracted leaves**
(csa1_core, balbank, testbank, csa2, dda and bias drawn and extracted alone: the model's
block runs, and the earlier runs before the macro was drawn), **extracted core** (csa1_core
drawn and extracted, the other leaves schematic: an earlier run), **schematic** (every leaf
a transistor-level netlist with estimated wire loads) or **model** (the real-number model,
`rtl/improx_model.sv`, with its parameters fitted at each corner from block runs of the
same netlists). It also names the run that made it.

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

Design values of the gain: A is ratiometric to VDDA and inversely proportional to the MIM
corner, because C_X lies outside the IP. It is 0.200 mV/fF at tt (1.2 V), 0.173 at ss_cold
(1.14 V, MIM +10 %) and 0.233 at ff_hot (1.26 V, MIM −10 %), from the equation above (the
architecture, "Signal path"). The full scale for 1 pF is therefore 0.17 to 0.23 V above
VDDA/2. The measured gains are in "Figures".

## Pins

The IP as the benches simulate it is `improx` in `cells/improx.spice`: the macro
`improx_core` (the next section) and the sequencer. Its port order is VDDA VDDD VSS SENSE
VOUT IBIAS CLK RST_N PD TRIM0 … TRIM5 RANGE0 RANGE1 TEST0 TEST1 TEST2 VALID. The IP has no
pads and no ESD devices. The macro's own pins (the sequencer's outputs P1I … VALIDI among
them) are in "The macro: improx_core".

| pin | direction | domain | level, range | load or source on the bench | notes |
|---|---|---|---|---|---|
| VDDA | supply | analog | 1.14 … 1.26 V | ideal bench source | OTA1, CSA2, DDA, bias, the VCM divider and the bridge rails. The bridge charges the electrode and the bank from this pin, so its ripple reads as capacitance ("VDDA-step sensitivity") |
| VDDD | supply | digital | 1.14 … 1.26 V; every corner run has VDDD = VDDA | ideal bench source | sequencer, switch drivers (kit standard cells at transistor level), the bank's bit inverters |
| VSS | ground | — | 0 V | — | the electrode's grounded plate returns here; one ground, and every substrate tap is on it |
| SENSE | analog in/out | VDDA | driven to VDDA (Ph1), VSS (Ph3), VCM (Ph2, Ph4) | the electrode, C_X = 20 ± 3 pF to VSS plus the 0 … 1 pF change, behind 1 kΩ | the bridge's rail switches settle C_X through the 1 kΩ within each 6.25 µs phase. 21.9 fF of wiring inside the macro (its extraction; 9.7 fF of it the top level's join, the rest inside csa1_core and the test bank: design notes, "The macro", item 6), and 11.2 fF of the test bank when off (bench `testbank_caps` at tt). Pad and ESD capacitance outside the IP adds to C_X |
| VOUT | analog out | VDDA | VDDA/2 + A (C_X − C_bal); near VDDA/2 after trim, up to about VDDA/2 + 0.25 V at full scale with residual offsets (architecture, "Signal path") | 5 pF ∥ 1 MΩ | held: it changes once a cycle, while S21 conducts (ticks 58–60). Its zero is the internal VCM, which follows VDDA/2, so read it against VDDA/2 or ratiometric to VDDA |
| IBIAS | analog in | VDDA | 5 µA flowing into the pin | a kit PMOS mirror (4 µm / 2 µm) on a bench supply at VDDA | a self-biased cascode NMOS diode, behind a power-down switch. In power-down the IP pulls the pin up to VDDA, so a mirror from VDDA then carries nothing. The source must be one that can be powered down this way |
| CLK | digital in | VDDD | 1.92 MHz, 50 % duty cycle | 5 ns edges from the bench source (no pin load: CLK reaches only the sequencer's input) | 64 ticks per 30 kHz CDS cycle. In ngspice runs the sequencer is d_cosim with inputs at VDDD/2 (`cells/seq_logic.spice`). The routed sequencer (bench `seq_flow`) drives its clock tree from this pin; its input capacitance is not given here |
| RST_N | digital in, asynchronous, active low | VDDD | static | through 1 kΩ into 1 pF | low: the same as PD high (every state cleared, analog powered down) |
| PD | digital in, asynchronous, active high | VDDD | static | through 1 kΩ into 1 pF | power-down; acts without CLK ("Modes") |
| TRIM0 … TRIM5 | digital in, static | VDDD | bank code, binary 0.1 … 3.2 pF | through 1 kΩ into 1 pF | each drives one `sg13g2_inv_1` input and one transmission-gate NMOS gate in the bank. Change the code only between a held sample and the next Ph1 ("Trim") |
| RANGE0, RANGE1 | digital in, static | VDDD | bank code, 3.2 and 6.4 pF | through 1 kΩ into 1 pF | as TRIM; n = 32 · RANGE + TRIM |
| TEST0, TEST1, TEST2 | digital in, static | VDDD | test code k, binary 125, 250, 500 fF on SENSE; 0 in use | through 1 kΩ into 1 pF | each drives one `sg13g2_inv_1` input and one transmission-gate NMOS gate in the test bank. Change only between a held sample and the next Ph1, as TRIM ("Production test") |
| VALID | digital out | VDDD | 0 / VDDD from a kit `sg13g2_buf_2` | unloaded on the bench | high from tick 62 of the second cycle after a release; falls at once with PD or RST_N |

## The macro: improx_core

What a chip integrator places is the macro `improx_core` (`cells/improx_core.spice`, drawn by
`layout/improx_core.py`): every analog leaf, the test bank, the switch drivers (kit standard
cells in one row) and every join between them. The sequencer is not inside: it is a digital
block from the flow (`flow/`, bench `seq_flow`), placed beside the macro and joined to its
logic pins P1I … S22I, PDAI and VALIDI at the chip's top level (the sequencer's outputs, in
the order of the table in "Timing"); `improx` in `cells/improx.spice` is that pairing as the
benches simulate it.

![improx_core layout](img/improx_core_layout.png)

- Size: 428.0 × 300.5 µm (128,600 µm²; signoff's `improx_core.area_um2`), within 5 % of the
  packing planned for it (a 164 µm column of csa2 and the test bank over csa1_core over the
  drivers, a 237 µm column of balbank and bias with dda, about 130,000 µm² with channels;
  here balbank sits at the bottom of its column, under dda and bias, so that its TRIM and
  RANGE lines reach the lower edge directly).
- Deliverables built from the sources: the GDS (`make layout`: `build/layout/improx_core.gds`)
  and its LEF abstract (`build/layout/improx_core.lef`, written by Magic from that GDS: each
  pin on its metal, all other metal as obstruction; signoff's `lef` check). Neither is
  committed.
- Checks on the macro (`signoff/improx_core.toml`): the kit's DRC deck 0, LVS of every leaf
  and every kit cell in one flat match, the kit's antenna deck 0 (bench `antenna`), each
  layer's density under the kit's maximum, and the macro's own row `core_step`: four CDS
  cycles of the macro alone from bench phase sources (the sequencer's levels as
  `rtl/sequencer.sv` gives them in Icarus), at a fixed code for the corner, the held
  output's change for 0 → 1 pF within ±3 % of A there ("Figures").
- Fill: the macro is delivered unfilled and the chip's fill runs around it. The kit's fill
  scripts fill only inside a seal ring, and over a macro that is mostly MIM no fill could
  bring Activ to its 35 % minimum. Over what matches or is sensitive the macro carries the
  kit's fill exclusion: NoMetFiller (which the kit's filler takes on every metal, Metal1 to
  TopMetal2) over OTA1's input pair, csa1_core's MIM row (C_SP11, C_SP12, C_AMP1) and its
  SUM1 and OUT1 rails, csa2's C_AMP2 with X and INN2, the dda's MIM row (C_SP21, C_SP22),
  both bank arrays, the bias's VCM capacitor and the joins X, BAL, SENSE and VCM; the
  Activ and GatPoly nofill layers over the same where no transistor lies. The per-metal
  nofill layers are not drawn (design notes, "The macro", item 3). Each layer's density over
  the macro, from the kit's density deck, is in "Figures" (bench `density`).
- Logic pins and antennas: every logic, TRIM, RANGE and TEST line inside the macro is short
  (the driver row, balbank and the test bank sit at the macro's edges), and the kit's
  antenna deck finds nothing on the macro. The LEF gives each input's gate area
  (ANTENNAGATEAREA) for the chip's own antenna check of its longer wires.
- Supplies: VDDA and VSS on TopMetal2, VDDD on TopMetal1, each one pin on the lower edge. VSS
  is the one substrate ground; the driver row has its own VSS strap, joined to the analog
  ground only at the pin. VDDD reaches only the drivers and the two banks' inverters.

Pins of the macro (from its LEF):

<!-- lef:begin -->
Generated by `python3 -m improx.lefpins` from the LEF that `make layout` writes with Magic from the macro's GDS (not committed); do not edit by hand.

Macro `improx_core`: 428.000 × 300.500 µm (128,614 µm²), LEF CLASS BLOCK.

| pin | metal | edge | rectangle (µm) | note |
|---|---|---|---|---|
| AMPI | Metal2 | bottom | 111.67, 0.00 – 111.97, 3.58 |  |
| IBIAS | Metal4 | right | 299.23, 194.28 – 428.00, 194.58 |  |
| P1I | Metal2 | bottom | 72.31, 0.00 – 72.62, 3.58 |  |
| P24I | Metal2 | bottom | 89.59, 0.00 – 89.89, 3.58 |  |
| P3I | Metal2 | bottom | 80.95, 0.00 – 81.25, 3.58 |  |
| PDAI | Metal2 | bottom | 125.11, 0.00 – 125.42, 3.58 |  |
| R1I | Metal2 | bottom | 118.39, 0.00 – 118.69, 3.58 |  |
| R2I | Metal2 | bottom | 131.84, 0.00 – 132.13, 3.58 |  |
| RANGE0 | Metal3 | bottom | 258.82, 0.00 – 259.12, 4.67 |  |
| RANGE1 | Metal3 | bottom | 270.02, 0.00 – 270.32, 4.67 |  |
| S21I | Metal2 | bottom | 138.56, 0.00 – 138.85, 3.58 |  |
| S22I | Metal2 | bottom | 145.28, 0.00 – 145.57, 3.58 |  |
| S2I | Metal2 | bottom | 98.23, 0.00 – 98.53, 3.58 |  |
| S4I | Metal2 | bottom | 104.95, 0.00 – 105.25, 3.58 |  |
| SENSE | Metal4 | left | 0.00, 149.70 – 1.00, 150.30 |  |
| TEST0 | Metal2 | left | 0.00, 172.45 – 41.21, 172.75 |  |
| TEST1 | Metal2 | left | 0.00, 173.05 – 54.98, 173.35 |  |
| TEST2 | Metal2 | left | 0.00, 173.65 – 27.43, 173.95 |  |
| TRIM0 | Metal3 | bottom | 191.62, 0.00 – 191.92, 4.67 |  |
| TRIM1 | Metal3 | bottom | 202.82, 0.00 – 203.12, 4.67 |  |
| TRIM2 | Metal3 | bottom | 214.02, 0.00 – 214.32, 4.67 |  |
| TRIM3 | Metal3 | bottom | 225.22, 0.00 – 225.52, 4.67 |  |
| TRIM4 | Metal3 | bottom | 236.42, 0.00 – 236.72, 4.67 |  |
| TRIM5 | Metal3 | bottom | 247.62, 0.00 – 247.92, 4.67 |  |
| VALID | Metal2 | bottom | 152.63, 0.00 – 152.94, 2.80 |  |
| VALIDI | Metal2 | bottom | 153.48, 0.00 – 153.78, 3.58 |  |
| VDDA | TopMetal2 | bottom | 187.10, 0.00 – 189.50, 22.05 |  |
| VDDD | TopMetal1 | bottom | 161.05, 0.00 – 162.95, 2.00 |  |
| VOUT | TopMetal2 | right | 301.95, 198.03 – 428.00, 200.03 |  |
| VSS | TopMetal2 | bottom | 9.00, 0.00 – 12.00, 299.00 |  |
| OUT1 | Metal4 | inside | 56.62, 120.14 – 118.92, 120.44 | test-only: a label where the net lies, for the noise and AC decks |
| OUT2 | Metal4 | inside | 142.43, 219.50 – 142.63, 219.70 | test-only: a label where the net lies, for the noise and AC decks |
| OUT2 | Metal5 | inside | 142.43, 219.50 – 142.63, 219.70 | test-only: a label where the net lies, for the noise and AC decks |
| SUM1 | Metal3 | inside | 98.32, 117.00 – 98.52, 117.19 | test-only: a label where the net lies, for the noise and AC decks |
| SUM1 | Metal4 | inside | 98.32, 117.00 – 98.52, 117.19 | test-only: a label where the net lies, for the noise and AC decks |
| VCM | Metal4 | inside | 360.13, 207.48 – 363.53, 207.78 | test-only: a label where the net lies, for the noise and AC decks |
| X | TopMetal1 | inside | 135.58, 215.65 – 137.48, 217.55 | test-only: a label where the net lies, for the noise and AC decks |
| X | TopMetal2 | inside | 135.58, 215.65 – 137.48, 217.55 | test-only: a label where the net lies, for the noise and AC decks |
<!-- lef:end -->

## Operating conditions

| quantity | min | typ | max | unit | note |
|---|---|---|---|---|---|
| VDDA | 1.14 | 1.20 | 1.26 | V | CI corners: 1.14 V at ss_cold, 1.2 V at tt, 1.26 V at ff_hot (crossings outside CI also run 1.26 V slow and cold, and 1.14 V fast and hot) |
| VDDD | 1.14 | 1.20 | 1.26 | V | a separate pin, anywhere in its range whatever VDDA is: the front end met every row that benches `whole` and `pd` judge with VDDA and VDDD 120 mV apart either way (crossings ff_hot_a126_d114 and ff_hot_a114_d126, extracted macro). For the power-down stretch (200 nA), keep VDDD ≥ VDDA − 60 mV ("Power") |
| temperature | −20 | 27 | 70 | °C | |
| electrode offset capacitance C_X | 17 | 20 | 23 | pF | grounded plate on VSS. The bank covers 17–23 pF at both MIM corners (architecture, "Blocks") |
| electrode change | 0 | | 1 | pF | the linear range after trim |
| electrode series resistance | | 1 | | kΩ | the bench value; the rail switches add about 2 kΩ (`cells/csa1_core.spice`) |
| IBIAS | | 5 | | µA | into the pin, from a source at VDDA |
| CLK frequency | | 1.92 | | MHz | 30 kHz CDS rate; every figure is at 1.92 MHz |
| bank code n | 0 | 64 | 159 | | design: C_bal = 13.6 pF + n · 0.1 pF at typical MIM. Drawn, by charge at BAL (bench `bank_steps`, balbank alone, extracted, the run of "Figures"): C_bal(0) 13.20 / 14.49 / 11.91 pF, mean step 105.1 / 115.0 / 95.2 fF, C_bal(159) 29.92 / 32.78 / 27.05 pF at tt / ss_cold / ff_hot; with the bridge's own capacitance at BAL, 64 balances about 20 pF at tt |

## Timing

Both diagrams are drawn from `rtl/sequencer.sv` itself, run in Icarus by
`python3 -m improx.timing`. A small driver holds PD high, releases it between two CLK
edges, runs three cycles and raises PD again in Ph3 of the fourth. Every level drawn is one that the RTL
took in that run.

![One CDS cycle, drawn from the RTL run in Icarus](img/timing_cycle.png)

Ticks are numbered 1 … 64. A signal "a–b" is high during ticks a … b of every cycle:

| signal | high in ticks | what it does |
|---|---|---|
| P1 (Ph1) | 1–12 | rail switches: SENSE to VDDA, BAL to VSS |
| P24 (Ph2) | 14–25 | bridge to SUM1; S2 14–24 samples OUT1 on C_SP12 |
| P3 (Ph3) | 27–38 | rail switches: SENSE to VSS, BAL to VDDA |
| P24 (Ph4) | 40–51 | bridge to SUM1; S4 40–50 samples OUT1 on C_SP11 (X held by RST2) |
| R1 (RST1) | all but 13–26 and 39–52 | CSA1 integrates around each bridge phase |
| R2 (RST2) | all but 52–62 | CSA2 amplifies |
| AMP | 53–61 | C_SP11's plate A1 joined to A2 |
| S21 | 58–60 | OUT2's amplified level onto C_SP21, after OUT2 has settled: VOUT changes here |
| S22 | 1–11 | OUT2's reset level onto C_SP22 |
| VALID | from tick 62 of cycle 2 | held output valid |

Every break-before-make pair is at least one whole tick (521 ns) apart at the sequencer.
The self-checking bench `tb/sequencer_tb.sv` (bench `seq_tb`) holds the RTL to this table.

![Power-down and release, drawn from the RTL run in Icarus](img/timing_pd.png)

Release, at 1.92 MHz, in the Icarus run of `python3 -m improx.timing`:

- PD (or RST_N) clears every state at once, without CLK: PDA = 1, the bridge and
  samplers open, R1 and R2 closed, VALID = 0.
- The release passes a two-flop synchroniser: PDA falls at the second rising CLK edge
  after PD falls, 1 to 2 ticks later (0.625 µs in the drawn run).
- Then come 64 warm-up ticks (33.3 µs), with R1 and R2 closed and the bridge and
  samplers open, while the bias and VCM settle. Cycle 1 begins with Ph1 (33.958 µs after
  release in the drawn run).
- The first held sample is ready when S21 opens at the end of tick 60 of cycle 1,
  about 65 µs after release.
- VALID rises at tick 62 of cycle 2, 189 ticks after PDA falls (99.063 µs after release in
  the drawn run).

## Modes and what a host does

**Power-down (PD = 1, or RST_N = 0).** The bias is off. IBIAS is pulled to VDDA. The VCM
divider is cut at both ends, so VCM floats on its 10 pF. The integrating capacitors are
shorted (their summing nodes cannot drift on leakage through a long sleep, and they wake
up empty) and every bridge and sampling switch is open. VALID is low and VOUT is not held.
CLK may stop. The bank code pins keep their levels and may change freely. The VDDA current
in power-down is the row `pd_current` ("Figures"). The held capacitors keep some charge
through a sleep, and the output needs a whole sample to recover ("Wake-up").

**Warm-up.** After PD falls, the host keeps CLK running and waits. Nothing in the
first 2 + 64 ticks produces a sample.

**Running.** One held sample per 64-tick cycle (30 kHz). VOUT changes while S21
conducts (ticks 58–60) and holds through the rest of the cycle. The row `vout_hold`
bounds its peak-to-peak over a cycle with a constant input. The benches read VOUT at
tick 63, two ticks after S21 opens. A host can time the same read from VALID: one tick
after VALID rises, then every 64 ticks. The 500 Hz band of the noise row is the average of
30 consecutive held samples (1 ms).

**Production test (TEST ≠ 0).** TEST[2:0] = k adds k · 125 fF (plus the bank's own wiring)
to SENSE beside the electrode, as a static level like TRIM; in use TEST stays 0 ("Production
test").

**Trim.** The bank code n sets C_bal to balance the electrode. The same search serves at
power-up and whenever the electrode's rest value may have moved ("Trim procedure").

## Trim procedure

The search that every bench uses (`improx/trim.py`; the architecture, "Budgets": trim
search) is one a host can run as it stands. It decides on the sign of VOUT − VDDA/2
alone until a positive and a negative reading lie within the linear range of each other,
and only then uses their size.

1. With PD high, set n = 64 (RANGE = 2, TRIM = 0), the nominal code for 20 pF. Have the
   electrode at its rest value, with no target near it.
2. Release PD and keep CLK running. Read VOUT − VDDA/2 two ticks after S21 opens in
   cycle 1 (tick 63, about 66 µs after release). The benches take this first sample as
   the search's first decision.
3. Each reading decides one side: at or above zero, C_X ≥ C_bal and the answer is n or
   above; below zero, the answer is below n. Set the next code at once after the
   reading, before tick 1 of the next cycle. The next cycle's held sample is the reading
   at the new code. One reading is one cycle, 33.3 µs.
4. Halve the interval of codes 0 … 159 on the sign alone. A clipped output is not
   monotonic in the imbalance, so never jump on the size of a reading far from balance.
5. Once a positive and a negative reading lie within 10 codes of each other (1.0 pF at
   typical MIM, 1.1 pF at +10 %, inside the linear range), take the next code from the
   straight line between them. Each reading still moves only one end of the interval.
6. When the interval is down to one code, n, read n and n + 1 and keep the one with the
   smaller |VOUT − VDDA/2|.
7. Leave the code static from then on. The first cycle after a code change carries a
   trace of the change since the cycle before: the held sample's memory, at most 0.2 % by
   the row `memory` ("Figures"; it was 0.40 to 0.54 % before the DDA was mended: design
   notes, "The held sample's memory mended"). The benches `whole`, `inl` and `trim` still
   read the trimmed zero in a fresh cycle at the final code.

<!-- trim-length:begin -->
In the nine runs of bench `trim` in the run of "Figures", the search took 4 to 6 readings after the first sample.
<!-- trim-length:end -->

The residual offset
after trim is the row `offset_trimmed` ("Figures"). The search leaves at most half the
drawn bank's largest step: 57.4 / 62.7 / 52.1 fF at tt / ss_cold / ff_hot (its largest step
114.8 / 125.4 / 104.2 fF, at 131 → 132; over the codes 0 … 127 that cover 17 to 23 pF,
56.8 / 62.1 / 51.5 fF), inside the row's ±80 fF (bench `bank_steps` on the drawn balbank
alone, extracted, in the run of "Figures": design notes, "Drawn bank: balbank", items 7 and 8).

## Production test

A tester has no moving electrode, and a wearable cannot move its own. The test bank
(`cells/testbank.spice`, drawn as `layout/testbank.py`) puts a known capacitance on SENSE:
C_T = k · 125 fF by design, k = TEST[2:0] = 0 … 7, each bit a grounded MIM capacitor behind a
transmission gate to SENSE, with a pull-down that holds the bit's node at VSS while it is
off. An enabled bit is in parallel with the electrode and is charged by the SENSE half of
the bridge, so the held output moves by

    ΔVOUT(k) = VDDA · C_T(k) / (2 C_AMP1) · C_SP / C_AMP2 = A · C_T(k)

C_T, C_AMP1 and the C_SP pair are all MIM capacitors on the chip, so ΔVOUT(7)/VDDA is close
to a ratio of on-chip capacitors. As drawn, C_T(7) − C_T(0) = 951.8 fF at typical MIM (bench
`testbank_caps` on the extracted bank alone, `signoff/testbank.toml`): seven 125 fF units
(874.9 fF of MIM) plus 76.8 fF of the enabled bits' wiring and switch junctions, which swing
with SENSE. That part does not follow the MIM corner (1038.0 fF at MIM +10 %, 865.5 fF at
−10 %), so the design value of ΔVOUT(7)/VDDA is taken at the MIM corner:

| MIM corner | typical | +10 % (ss_cold) | −10 % (ff_hot) |
|---|---|---|---|
| C_T(7) − C_T(0), drawn (fF) | 951.8 | 1038.0 | 865.5 |
| ΔVOUT(7)/VDDA, design | 0.1586 | 0.1575 | 0.1601 |
| ΔVOUT(7) at the corner's VDDA (mV) | 190.4 | 179.5 | 201.7 |

The drawn bank's eight capacitances lie within 0.03 fF of their straight line at every
corner (row `testbank_line`, at most 10 fF): a grounded VSS mesh between its units and its
bit wires keeps one bit's node from coupling to another's, which would count only while
exactly one of the two is on (design notes, "Test bank"). The bank is 65.38 × 90.46 µm,
its seven units in common centroid inside a ring of dummies.

The off bank adds 11.2 fF to SENSE at typical (trimmed out with the electrode) and leaks
SENSE to VSS through its off switches equally in Ph2 and Ph4 (SENSE at VCM, each off bit's
node at VSS), so the CDS difference cancels the leak. Every row of "Figures" other than the
three test rows runs with the bank present and off (TEST = 0).

**The procedure** (as bench `trim` runs it at 20 pF, less the 1 pF step that follows the
sweep there):

1. Load board: a capacitor of 17 … 23 pF from SENSE to VSS, in the place of the electrode
   (a low-loss, low-voltage-coefficient dielectric; its value needs no precision, since
   the trim balances it). Its series resistance and the SENSE wiring should stay near the
   electrode's 1 kΩ or below, so the bridge settles as it does on the electrode.
2. TEST = 0. Release PD with CLK running at 1.92 MHz, and run the trim search ("Trim
   procedure") from the first held sample (tick 63 of cycle 1, about 66 µs after release).
3. Read the held output v(0) in a fresh cycle at the code found; then set k = 1, 2, … 7, one
   cycle each, changing TEST between a held sample and the next Ph1, as TRIM, and read
   v(1) … v(7) at tick 63 of each cycle. Upward one code a cycle, every sample from k = 1
   carries the same small memory of the change before it (the row `memory`, at most 0.2 %
   of one code), which leaves the line straight.
4. Step: (v(7) − v(0)) / VDDA against its design value at the part's MIM corner (0.1586
   at typical; a tester that does not know the corner takes 0.1586, which the corners move
   by −0.7 / +0.9 %), within ±3 % (row `test_step`). Linearity: the
   eight held outputs against their least-squares line; the largest residual within 1 % of
   the 1 pF full scale (row `test_inl`). A tester that has no 1 pF step takes the full scale
   from the test step itself, (v(7) − v(0)) · 1000 fF / 951.8 fF; the two differ by the
   step's own error, within 3 %.
5. Noise screen: set TEST = 0, let one cycle pass (it still carries a small part of the
   −7 code change), then read 30 held samples. Their standard deviation over the measured
   gain A = (v(7) − v(0)) / 951.8 fF is the per-sample input-referred noise σ_s; for the
   white noise that CDS leaves, the 500 Hz figure is σ_s / √30. The limit of 2 fF rms in
   500 Hz is σ_s ≤ 10.9 fF. The `.noise` estimate gives 0.53 fF in 500 Hz at tt ("Figures",
   row `noise`), about 2.9 fF per sample, so the screen rejects a part with several times
   its expected noise; 30 samples estimate σ_s to about ±13 % (one sigma), and the tester's
   own noise adds. This screen was not simulated on transistors (ngspice's devices are
   silent in a transient); the model's one-second record shows the same per-sample spread.
6. The trim code found, with the load-board capacitor's value, also screens the bank: the
   code must lie where C_bal(n) meets the capacitor at the part's MIM corner.

Rows (project's own, every corner, from the TEST sweep inside bench `trim` at 20 pF after
its search): `test_step` and `test_inl`; and `test_inl_typical`, the same sweep at the
nominal code without a search on the short bench `gain` at tt, where the planted fault
(the TEST bits wired in reverse order at the top level) is aimed. Their figures are in
"Figures".

**Test time** at 1.92 MHz (one held sample per 33.3 µs cycle): release to the first sample
about 66 µs; the search's further readings, 4 to 6 in the benches' runs and at most 10 (eight
halvings and the two end codes); the sweep 8 cycles; the noise screen 31 cycles. In all
about 66 µs + 45 × 33.3 µs = 1.57 ms with six search readings, 1.70 ms at most.

**In the field** a wearable can test its own chain the same way, with the electrode in
place of the load-board capacitor and no target near it: the test step then adds to the
electrode's own change, and together they must stay within the linear range (about 1.1 pF
from balance at MIM +10 %), so the full sweep is for a trimmed front end with nothing near
the electrode; a smaller code (k ≤ 3, 0.4 pF) leaves room for a target.

## VDDA-step sensitivity

`.noise` sees no supply, but the bridge charges its capacitors from VDDA itself. The
electrode takes VDDA in Ph1 and the bank takes it in Ph3, so any difference of VDDA
between the two rail phases arrives as charge. With the Ph3 rail at VDDA + dV and
C_tot = C_X + C_bal, the charge at SUM1 gives

    Ph2:  V2 = VCM (1 + C_tot/C_AMP1) − C_X VDDA / C_AMP1
    Ph4:  V4 = VCM (1 + C_tot/C_AMP1) − C_bal (VDDA + dV) / C_AMP1
    V4 − V2 = [VDDA (C_X − C_bal) − C_bal dV] / C_AMP1

A step on Ph3 alone moves the bank's charge by C_bal · dV (the electrode is on VSS then),
which is 20 fC per mV at balance. The signal is VDDA times the imbalance, so the step
reads as an electrode change of −C_bal · dV / VDDA: −16.7 fF/mV at 1.2 V by this first
estimate, negative. A step on Ph1 moves the electrode's charge instead, with the other
sign. VCM follows VDDA/2 through its divider, two 400 kΩ rhigh with 10 pF on VCM: 200 kΩ
and τ = 2.0 µs at tt, 3.2 µs at ss_cold with the gates on VCM (`cells/bias.spice`). That
adds two terms. First, VCM has not wholly come back when S2 or S4 opens after the step,
which takes a few per cent off. Second, VCM is the level that S22 samples as OUT2's reset
level in ticks 1 … 11, inside the Ph1 window, so the Ph1 figure is smaller. The
architecture's "Budgets" puts this at C_X · ΔV, 1 mV → 20 fF. As a charge that is right
(20 fC). Referred to the input it is divided by VDDA, and its sign depends on which rail
phase moves. So the Ph1 and Ph3 figures are not equal and opposite, and a step that spans
both windows does not cancel either; only a VDDA that is the same through a whole cycle
cancels at balance, as the transfer is ratiometric.

Bench `vstep` measures this on the whole circuit, with the sequencer acting, at the code
that balances 20 pF at the corner's MIM scale (64 at tt, 46 at cap wcs, 86 at cap bcs),
without a trim search. After release (the first held sample dropped), one cycle each:
+0 pF with VDDA constant; VDDA raised by 2 mV from a quarter into tick 26 to a quarter
into tick 39, around Ph3 (ticks 27–38), in the gap ticks where no rail switch conducts;
the same lowered by 2 mV; VDDA raised by 2 mV from tick 64 of the cycle before to tick 13,
around Ph1; and +1 pF for the run's own gain. Each window is checked against the
sequencer's own P3 or P1 edges in that cycle, and VDDA over the phase against the
intended level. Each sensitivity is the held-output change from the +0 pF cycle divided
by the gain and by the step (fF per mV, signed).

`make vstep` runs it at tt, ss_cold and ff_hot and writes the IMPROX VDDA-step record
(its first line names the runs, the commit, the date and the view), whose table stands
here:

<!-- vstep:begin -->
From the VDDA-step record (`python3 -m improx.vstep_record` (make vstep) from build/vstep/tt, build/vstep/ss_cold, build/vstep/ff_hot: `signoff sim signoff/improx.toml vstep --corner C -j1 --out build/vstep/C` at each corner, commit 434bebc, 2026-12-24. View: extracted macro.)

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| code (bank code for 20 pF at the corner's MIM scale) | 64 | 46 | 86 |  |
| dv_mv (VDDA step) | 2.000 | 2.000 | 2.000 | mV |
| gain_mv_per_ff (gain of this run, +1 pF) | 0.19811 | 0.17056 | 0.23195 | mV/fF |
| sens_up_ff_per_mv (Ph3, +step) | −15.609 | −14.732 | −15.799 | fF/mV |
| sens_dn_ff_per_mv (Ph3, −step) | −15.674 | −14.763 | −15.805 | fF/mV |
| sens_ff_per_mv (Ph3, through both steps) | −15.642 | −14.748 | −15.802 | fF/mV |
| sens_ph1_ff_per_mv (Ph1, +step) | +13.291 | +12.505 | +13.543 | fF/mV |
| v0_v (held VOUT, VDDA constant) | 0.609537 | 0.597809 | 0.600309 | V |
| vup_v (held VOUT, Ph3 +step) | 0.603352 | 0.592783 | 0.592980 | V |
| vdn_v (held VOUT, Ph3 −step) | 0.615747 | 0.602845 | 0.607641 | V |
| vph1_v (held VOUT, Ph1 +step) | 0.614803 | 0.602074 | 0.606592 | V |
| v1_v (held VOUT, +1 pF) | 0.807646 | 0.768366 | 0.832261 | V |
<!-- vstep:end -->

In the record the +2 mV and −2 mV steps on Ph3 agree within 0.06 / 0.03 / 0.17 fF/mV at
tt / ss_cold / ff_hot, so the response is linear at this size. The magnitude falls below
C_bal/VDDA most at ss_cold (14.7 against 17.6 fF/mV at 1.14 V), where VCM's time constant
is longest, and least at ff_hot (15.7 against 15.9 fF/mV at 1.26 V).

What it means for supply noise in the 500 Hz band. The numbers below are derived from
the tt figures; they are not simulations.

- Each held sample reads about |S| · (V_Ph3 − V_Ph1), with |S| ≈ 12.6 to 15.8 fF/mV over
  the corners, plus smaller terms from the VCM lag. A VDDA that stays equal through a
  whole cycle cancels at balance, because the transfer is ratiometric. Its only effect is
  then a gain change of dV/VDDA (0.083 % per mV).
- Slow ripple in the band moves VDDA between Ph1 and Ph3, 26 ticks (13.5 µs) apart, by
  2π f · 13.5 µs of its amplitude. At 500 Hz that is 0.042, so about 0.6 fF per mV of
  ripple amplitude.
- Ripple within 500 Hz of a multiple of 30 kHz folds into the band at full weight:
  2 |sin(π f · 13.5 µs)| is 1.9 at 30 kHz and 1.1 at 60 kHz. Near 30 kHz that is about
  29 fF per mV of amplitude, so a tone there must stay below about 0.07 mV amplitude to
  keep its in-band error under 2 fF peak. Supply noise in those bands also counts. Keep the VDDA regulator's noise and any
  switching ripple away from 30 kHz and its multiples, or decouple VDDA heavily at those
  frequencies.
- VOUT's zero is VCM, which follows VDDA/2. A host that digitises VOUT against a fixed
  reference also sees 0.5 mV per mV of VDDA at the read instant, 2.5 fF per mV at
  0.198 mV/fF. Digitise ratiometric to VDDA.

## Wake-up

![VOUT after power-down release, bench wakeup at tt](img/wakeup_tt.png)

Bench `wakeup` releases the IP twice. The first release follows a 20 µs sleep, during
which the electrode goes back from +1 pF to +0 pF, so the output has a whole full scale to
travel. The second starts from the power-down operating point, with the electrode at +1 pF
through the sleep, so the held capacitors swing the whole way from their power-down level.
In each case the bench takes the time until VOUT stays within 1 % of full scale of its
final value. In both curves VOUT holds the old difference of C_SP21 and C_SP22 until the
first S21 of cycle 1 (about 65 µs). In the second, C_SP22's first new reset sample (ticks
1–11 of cycle 1) moves it at about 34 µs. After the long sleep the first held sample lies
0.067 / 0.078 / 0.106 mV low against the third and fourth at tt / ss_cold / ff_hot, 0.034 /
0.046 / 0.046 % FS (row `first_sample`, at most 1 % FS), so the first held sample is the
wake-up. From the run of "Figures", bench wakeup at tt, extracted macro: t_wake_short_us =
64.607, t_wake_long_us = 64.765, fs_mv = 198.194. Drawn by `make plots` on that run's folder
(`python3 -m improx.plots --run <run folder>/spec --view "extracted macro"`).
The row at every corner is in "Figures".

## Power

Active power from VDDA (with the IBIAS current counted at VDDA) and VDDD is the row
`power`, at tt. Power-down current at the VDDA pin is the row `pd_current` ("Figures").

**Split supplies.** The PMOS switches whose sources sit on VDDA (bank and bridge
transmission gates, power-down switches) take their gates from VDDD levels. When VDDD is below
VDDA, an "off" gate leaves VSG = VDDA − VDDD and the VDDA pin's power-down current rises. Bench
`pd` at ff, 70 °C, bcs, VDDA = 1.26 V (extracted macro; the split columns from `make crossings`, 2026-12-24, `docs/crossings.md`):

| VDDA − VDDD (mV) | 0 | +60 | +90 | +120 | −120 (VDDA 1.14 V, VDDD 1.26 V) |
|---|---|---|---|---|---|
| VDDA pin in power-down (nA) | 160.9 | 184.8 | 212.3 | 251.3 | 147.8 |
| VDDD pin in power-down (nA) | 179.9 | 169.3 | 164.4 | 159.8 | 179.1 |

The 1000 nA limit holds over the whole supply range in both directions. The 200 nA stretch
holds up to about 75 mV of VDDA − VDDD (by linear interpolation between +60 and +90 mV). The
stated allowance is **VDDA − VDDD ≤ 60 mV** (184.8 nA measured, 15 nA of margin). VDDD above VDDA
lowers the VDDA pin's current and is allowed over the full range. The 0 mV column is the CI run
at ff_hot; the other columns are `make crossings` points.

With the full split, whole-circuit figures from bench `whole` (trim search at 20 pF, then the
1 pF step), ff, 70 °C, bcs, extracted macro (`make crossings`, 2026-12-24), compared with ff_hot at equal supplies:

| crossing | VDDA / VDDD (V) | span (mV) | offset after search, 20 pF (fF) | VOUT ripple (% FS) | code |
|---|---|---|---|---|---|
| ff_hot_a126_d114 | 1.26 / 1.14 | 231.98 | −30.8 | 0.511 | 85 |
| ff_hot_a114_d126 | 1.14 / 1.26 | 209.30 | −34.9 | 0.320 | 85 |

For comparison, CI at ff_hot (1.26 / 1.26 V, the run of "Figures") gives span 231.9 mV and −33.3 fF at
20 pF from bench `trim`. The span follows VDDA (A = VDDA/C_AMP1 · C_SP/(2 C_AMP2)) and not VDDD. The offset after
the search is (v0 − VDDA/2)/gain from whole's held samples, read as bench `trim` reads it.

The sequencer's own power comes from the OpenROAD flow of `rtl/sequencer.sv` (bench
`seq_flow`: synthesis to detailed routing with sg13g2_stdcell, then OpenSTA's report_power
at the typical library corner, 1.20 V, 25 °C, CLK at 1.92 MHz, RST_N and PD held, every
other net at a switching activity of 0.1 a clock period): the row "(seq_flow) sequencer
power" in "Figures", against its 5 µW allocation (architecture, "Blocks"). It sits on VDDD
and is not in the row `power`, whose runs act through d_cosim (the sequencer there is
ideal logic; the drivers are transistors).

## Figures

Every row of the specification and the project's own rows, from one run; views: **extracted
macro** (the macro `improx_core` drawn whole and extracted, capacitance only), **extracted
leaf, bench stand-ins** (the loop benches), **extracted leaves** (the model's block runs),
**model**, **flow** (the routed sequencer), **layout** (the macro or a drawn leaf alone,
`signoff/NAME.toml`). Rows marked (model), (seq_flow), (density) are figures printed beside
the rows, with no limit of their own. The earlier table on the extracted core alone follows
it, as its run made it.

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

## How the figures are measured

Each bench is one file under `benches/`: a plain ngspice deck, or a Python command bench
that runs one ngspice session of the whole circuit with the sequencer acting.

| bench | what it simulates | figures |
|---|---|---|
| `stab_csa1` | csa1_core in reset (β = 1, the worst), loop broken between SUM1 and INN1 by a series probe (INN1 is a gate); three held configurations: Ph2 with S2 closed, Ph4 with S4 closed, Ph1 on the rails with SUM1 bare (least load, highest crossover); a 20 pF stand-in for the bank | pm_deg, the least of the three margins |
| `stab_csa2` | csa2 alone, loop broken between X and INN2; reset (RST2 and S22 on) and amp (C_AMP2 feedback, A1 on C_SP12, S21 on), with stand-ins for the DDA's input side | pm_deg, the lower of the two |
| `stab_dda` | dda alone, loop broken between VOUT and FB; OUT2 from 10 kΩ, S21 on, 5 pF ∥ 1 MΩ on VOUT; at V(SP21) − V(SP22) = 0 and 0.25 V (top of the range) | pm_deg, the lower of the two |
| `ota1_op` | OTA1 in unity feedback (RST1 on); PSP103's VDS − VDSAT of the pair and tail read on bench replicas at the nets' voltages; open-loop gain at 1 Hz at VDDA/2 and with OUT1 at VDDA/2 ± 0.25 V; + input swept for the −3 dB common-mode edges | sat_margin_mv, a0_db, a0_swing_db, cm_low_mv, cm_high_mv |
| `noise` | `.noise` of the whole core in each held phase (Ph2, Ph4, AMP, CSA2 reset, hold), switches held, 1 TH inductors giving the held nodes a DC path invisible above 1 Hz; the post checks each operating point, integrates from 1 Hz, applies the CDS difference and the 30-sample average and refers the result to the input with A; the bridge's kT/C is added from its formula, 4 kT (C_X + C_bal) | noise_ff_est (an estimate), and its parts for the error budget |
| `bias_start` | bias alone with its loads' diodes and 0.5 pF on VCM; a discharged start (VCM at 0 V, release at 5 µs) and a held one (20 µs sleep, release at 170 µs), each read 30 µs after release against the active operating point; a run that did not reach that point prints 999 | vcm_err_mv, ib_err_pct, the worse start |
| `bank_steps` | the bank alone, every code n = 0 … 159; BAL driven from VSS to VDDA through 100 Ω, its charge integrated on an ideal 1 pF meter and read before, 2 µs and 3.5 µs after the step (the last two give the off switches' leakage, removed) | step_err_lsb, min_step_lsb |
| `pd` | whole circuit with PD high from t = 0 and CLK running, a transient (a failed operating point silently becomes a transient one); VDDA current averaged over 40 … 60 µs | i_pd_na |
| `power` | whole circuit at the nominal code, 20 pF, two whole cycles in steady operation; IBIAS's bench current counted at VDDA | p_active_uw |
| `offset` | whole circuit at the nominal code, 20 pF, one mismatch sample; the second held sample after release as +0 pF, then +1 pF for the gain | offset_ff (signed) |
| `inl` | trim search at 20 pF, then the electrode through 0 … 1 pF in 11 steps, one cycle each, the +0 pF sample in a fresh cycle; least-squares line | inl_pct_fs, gain_mv_per_ff |
| `wakeup` | two releases: after a 20 µs sleep in which the electrode goes from +1 pF to +0 pF, and from the power-down operating point with the electrode at +1 pF; time until VOUT stays within 1 % FS of its final value (the mean of the last 2 % of a 5-cycle record); the long sleep's first held sample against the third and fourth | t_wake_us, the worse; first_err_pct_fs |
| `whole` | trim search at 20 pF, a fresh cycle, then the 1 pF step and two cycles | span_mv, ripple_pct_fs, memory_pct (\|v2 − v1\| over the span) |
| `core_step` | the macro alone (`signoff/improx_core.toml`), its logic inputs from the sequencer's levels in Icarus played as bench sources, a fixed code for the corner, 20 pF then +1 pF, four CDS cycles | gain_err_pct against A at the corner |
| `antenna`, `density` | the kit's antenna deck and density deck on the drawn macro or leaf | violations; each layer's density |
| `vstep` | "VDDA-step sensitivity" | sens_ff_per_mv, sens_ph1_ff_per_mv |
| `crossings.py` | the block benches, `noise`, `pd` and `whole` at six corners beyond the CI corners (`make crossings`); it judges nothing for the sign-off | the generated crossings report |

## The real-number model

`rtl/improx_model.sv` is a real-number SystemVerilog model of the front end for a user's system
simulation (Icarus Verilog, `iverilog -g2012`; not for synthesis), driven by the sequencer's own
outputs. It reads like the per-cycle equations of "Block diagram", with each block's static transfer
in place of its linear gain:

| stage | the model |
|---|---|
| power-down | PDA = 1: OUT1 = OUT2 = VOUT = VCM = 0, every sample cleared |
| VCM | vcm · (1 − e^(−t/tau_vcm)), t since PDA fell |
| bridge | Ph1: C_X + C_T(k) to VDDA, C_bal to VSS (polarity +); Ph3 the reverse (−) |
| charge into SUM1 | at each Ph2/Ph4 closing with RST1 open: dq = pol · VDDA/2 · (C_X + C_T(k) − C_bal), plus the bridge's kT/C, √(2kT (C_X + C_T(k) + C_bal)) · N; with RST1 closed it goes into the reset |
| banks | C_bal = cbal0 + n · cbal_lsb, n = 32 · RANGE + TRIM; C_T(k) = ct_k, k = TEST[2:0], one value a code |
| OUT1 | RST1 closed: VCM + o1_rst; open: VCM + o1_rst + a1 q + a2 q² + a3 q³ (q in pC), clipped to [out1_lo, out1_hi]; settles with tau1 |
| S2, S4 opening | V2, V4 = OUT1 + x(t), x the sum of OTA1's Ornstein-Uhlenbeck noise components (fl_tau_K, fl_sig_K) |
| OUT2 | RST2 closed: VCM + o2_rst; AMP with RST2 open: VCM + o2_rst + b0 + b1 d + b2 d² + b3 d³, d = V4 − V2; settles with tau2; otherwise it holds |
| S22, S21 opening | V22 = OUT2 + sig_rst · N; V21 = OUT2 + sig_amp · N |
| VOUT | VCM + c0 + c1 u + c2 u² + c3 u³, u = V21 − V22, plus sig_hold · N drawn at each S21 opening; settles with tau3; a sampler that is closed reads its source, so VOUT follows OUT2 while S21 is closed |
| a closed bridge pair | Ph1 or Ph3 with Ph2/Ph4, or Ph1 with Ph3: OUT1 pinned at out1_lo until RST1 next closes |

Each state advances exactly from the last input edge (first-order settling toward a target that
changes only at edges, VCM rising in closed form), so VOUT is current at every input edge, where the
held sample is read (two ticks after S21 opens). N is a Gaussian real draw (Box-Muller on a seeded
xorshift64*). TRIM, RANGE and TEST are static levels, changed between a held sample and the next
Ph1. Parameters come from a text file, one `name value` a line, `#` a comment (`PARAMS` or
`+params=FILE`); a missing, unknown or repeated name, or a value that does not parse whole or is out
of range, ends the run.

Bench `model` makes the parameters at each corner and writes them as `model_params.txt` in its run
folder:

| parameters | from |
|---|---|
| a1, a2, a3, o1_rst, tau1 | csa1_core alone, 13 levels of charge over ±0.75 pC (`model_csa1.sp`) |
| out1_lo, out1_hi | the same run, OUT1 at ±2.5 pC, where it stops: 0.018 / 1.144 V at tt (0.022 / 1.088 V at ss_cold, 0.014 / 1.200 V at ff_hot). These are the ends of OTA1's output when it is overdriven, not its linear range; between ±0.75 pC and those ends the fitted cubic is extrapolated, and no figure of the model reaches there |
| b0 … b3, o2_rst, tau2 | the AMP path: C_SP11/C_SP12, S2, S4, AMP (csa1_core) into csa2 (`model_amp.sp`) |
| c0 … c3, tau3 | dda alone with S21/S22 (`model_dda.sp`) |
| vcm, tau_vcm | bias alone (`model_vcm.sp`) |
| cbal0, cbal_lsb | balbank alone, AC at 10 kHz (`model_bank.sp`) |
| ct_0 … ct_7 | the test bank alone, by charge: its own deck (`testbank_caps.sp`); each code as measured, so a bank whose bits slip is modelled as it is |
| sig_amp, sig_rst, sig_hold, fl_* | **not a block run**: the `.noise` densities of the whole core's held phases (`noise.sp`, improx_core with its top-level joins), the same densities that row noise integrates; the bridge's kT/C from its formula |

The one-second noise record (row model_noise) restates these inputs. The OU components are scaled to
the `.noise` CDS-weighted variance and every other term is an integrated density, so the record's
rms follows from the parameter file alone: bench model prints it as `noise_ff_pred` next to
`noise_ff_1s`, and at tt / ss_cold / ff_hot (the run of "Figures") it predicts 0.569 / 0.655 /
0.540 fF and reads 0.583 / 0.643 / 0.523 fF. The record shows how the model samples, differences and averages those
terms in time. It does not give a second estimate independent of `.noise`: row noise's estimate
(0.562 / 0.643 / 0.533 fF in the same run) remains the noise figure.

The model's gain is judged against the whole circuit's at the same code (row model_gain, ±3 %).
The bench also prints the model's TEST sweep, made as bench trim makes it (one cycle a code), as
`test_step_model`, `test_step_err_pct_model` and `test_inl_pct_fs_model` (view model, judged by no
row), in the run of "Figures": 0.15666 / 0.15421 / 0.15903 (−1.24 / −2.07 / −0.64 % against the
design value at the corner), INL of the eight codes 0.009 / 0.024 / 0.005 % FS.

A user runs the model through `tb/model_run.sv`:

    iverilog -g2012 -s model_run -o model_run.vvp rtl/sequencer.sv rtl/improx_model.sv tb/model_run.sv
    vvp -n model_run.vvp +params=model_params.txt +code=N +mode=M +out=FILE [+cx0=20e-12] [+test=K] [+n=30000] [+cx_list=C1,C2,...]

| mode | record |
|---|---|
| sweep | noise off; cx = cx0 + k · 1 fF for k = 0 … 1000, one cycle each, set as Ph1 closes; a line `k cx vout` a held sample |
| noise | noise on, cx = cx0; `+n` held samples from the first after VALID; one `vout` a line |
| points | noise off; each value of `+cx_list` for two cycles; a line `cx vout` (the second cycle's) |
| test | noise off; settled at TEST = 0, then TEST = 1 … 7, each code set just after a held sample and read at the next; a line `k vout` |

Each held sample is read two ticks after S21 opens, with VALID high; the runner prints `model_run
done N` (N lines written), and any error ends it with `$fatal`. `+code` sets RANGE = min(N/32, 3),
TRIM = N − 32 · RANGE; `+test` sets TEST for the other modes (default 0).

Records longer than CI holds (ten-second noise records, sweeps at 17, 20 and 23 pF) come from
`make model-long` and are in `docs/model-long.md`.

## Curves

| image | what | view | run |
|---|---|---|---|
| `img/transfer_tt.png` | held output against electrode change, and the residual from the least-squares line (bench `inl`, tt) | extracted macro | the run of "Figures", drawn by `make plots` |
| `img/noise_tt.png` | left: output noise densities of the held phases (bench `noise`, tt), a `.noise` estimate; right: the spectrum of the model's 1 s record of held samples (bench `model`, tt), input-referred, against the `.noise` estimate as a white level | extracted macro; model | the same run |
| `img/trim_search.png` | the trim search's codes, cycle by cycle, at each corner (bench `whole`) | extracted macro | the same run |
| `img/wakeup_tt.png` | VOUT after power-down release, both starts (bench `wakeup`, tt) | extracted macro | the same run |
| `img/timing_cycle.png`, `img/timing_pd.png` | the sequencer's timing | RTL in Icarus | `python3 -m improx.timing` |
| `img/improx_core_layout.png`, `img/csa1_core_layout.png`, `img/balbank_layout.png`, `img/testbank_layout.png`, `img/csa2_layout.png`, `img/dda_layout.png`, `img/bias_layout.png` | the drawn macro and leaves | layout | `make layout` |

![Transfer and residual, bench inl at tt](img/transfer_tt.png)

![Noise: .noise densities, and the model's one-second record](img/noise_tt.png)

![Trim search at each corner, bench whole](img/trim_search.png)

![csa1_core as drawn](img/csa1_core_layout.png)

![balbank as drawn](img/balbank_layout.png)

![testbank as drawn](img/testbank_layout.png)

![csa2 as drawn](img/csa2_layout.png)

![dda as drawn](img/dda_layout.png)

![bias as drawn](img/bias_layout.png)
