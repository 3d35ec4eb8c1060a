# IMPROX design notes

Each design failure met while building the front end: what was seen, in which run, its
cause and its fix. Attempts at a row still missed are recorded here too, numbered.

Runs named "scratch" were block decks in a working folder that is not kept in the
repository; runs named `signoff sim ... BENCH --corner C` are reproducible from the
committed benches. All figures here are schematic.

## csa1_core and balbank

1. **Tail at 40 uA instead of 25** (scratch operating point, first cut). The tail had 10 um
   fingers against a 4 um diode; the narrow-width Vth shift broke the ratio, the pair took
   all of the PMOS sources and the cascode branches carried 0.2 uA. Fix: every mirror built
   from equal fingers (NMOS 8/2 um, PMOS 5/1 um).
2. **Folding nodes at 0.72 V** (same run). The VCP self-cascode's top device (1/4 um) sat far
   in triode. Fix: 1.8/2 um (PMOS source VSD 0.17 V at ss_cold).
3. **Left mirror cascode in triode, VDS 0.05 V** (second cut). A long NMOS's VGS (0.21 V at tt)
   is below V(NL) + VDSAT. Fix: that cascode removed, the mirror a plain diode; its ~1 mV
   offset is removed by CDS.
4. **OTA1 gain 58-60 dB, 42-48 dB at OUT1 = VCM +- 0.25 V** (7.5 uA branches, L = 0.5 um
   cascodes). NMOS gm/gds is only 20-30 in this kit. Fix: 5 uA branches, L = 2 um NMOS cascode
   and sinks, L = 1 um PMOS cascodes, wider low-VDSAT PMOS: 64-65 dB, at least 56 dB over the
   swing (`signoff sim ... ota1_op`, all corners).
5. **Tail 28-31 uA across corners.** DIBL: the NMOS diode at VDS 0.2-0.27 V against the tail at
   0.35-0.43 V. Fix: L = 2 um NMOS mirror, 9 tail fingers for 25 uA at tt.
6. **Reset loop with a bare SUM1 at 24-45 deg, crossover 75-110 MHz** (scratch AC). The mirror
   and folding poles lie near 50-100 MHz. Fix: C_C = 2 pF on OUT1: 63-73 deg at ~18 MHz
   (`stab_csa1`, all corners).
7. **ota1_op at ss_cold: gmin and source stepping failed.** A1 and A2 have only capacitors
   with S2, S4 and AMP open. Fix: `.options rshunt=1e12` in the block's AC and DC benches.
8. **OUT1 drifted 0.7 mV/us in Ph2 at tt** (scratch CDS cycle, first cut). Rail gates and bank
   TGs at L = 0.3 um leak ~0.1 nA/um at VGS = 0 (3.6 nA/um at ff_hot) out of SUM1 through
   SENSE and BAL. Fix: minimum-length rail gates (1/0.13 um) and small minimum-length bank TGs:
   31 uV/us at tt, 0.28 mV/us at ff_hot (open item below).
9. **An 11.7 mV offset at ss_cold with the sensor equal to C_bal was the measurement**: C_bal
   read by a 100 kHz AC run at VCM was 67 fF below the charge the bank really moves. An ideal
   20 pF bank gave 0.0 mV. Fix: C_bal measured by charge in the block checks.
10. **stab_csa1 void at every corner**: `if $cfg = s2` is a vector expression in ngspice. Fix:
    a numeric configuration index.

Open: at ff_hot ~0.8 nA still leaves SUM1 in Ph2/Ph4 through the off bank bits and the
pull-downs of the on bits; CDS leaves 0.4 mV (~2 fF) at nominal timing (a T-switch per bit
would cut it). `stab_csa1` at ff_hot is 63.3 deg, little room for extraction.
`ota1_op.sat_margin_mv` reads the devices' own `vds` and `vdss` (PSP103 through OSDI,
`@n.xdut.xm1.nsg13_lv_nmos[vdss]`), which needs instance names: once csa1_core is
extracted the bench needs `--schematic` or its port-level figures (`cm_low_mv`,
`cm_high_mv`, kept as extra figures).

## csa2 and dda

1. **stab_csa2 57 deg at ff_hot** (first cut, Rz = rhigh 0.5/6 um). rhigh is 0.68x at bcs and
   70 C and gm falls, so the nulling zero moved above the second pole. Fix: Rz 0.5/13 um
   (~35 kohm): 73.4 deg (`signoff sim ... stab_csa2 --corner ff_hot`).
2. **The AC benches' operating point fell back to a transient one.** A1 floated on a 1e15 ohm
   resistor ("singular matrix"), and `method=gear reltol=1e-4` with a 1e12 ohm hold resistor
   made gmin and source stepping fail. Fix: 1e12 ohm, and no options line in the AC decks;
   stab_csa2 at ss_cold converges by source stepping (a real operating point).
3. **DDA offset sigma 4.0 mV** (scratch, 40 mismatch samples, loads 40/2 um, pairs 20/4 um).
   With degenerated pairs a load current error e is referred to the input as e*RS/2; the
   loads dominated. Tried: rhigh degeneration of the loads: sigma 1.9 mV, but the FB-side
   input device went into triode at the top of the range (gain 1.075, INL 12 %). Fix kept:
   loads 80/4 um, no load resistors: sigma 2.1 mV (100 samples), 3 sigma + mean 6.3 mV
   against the 8.5 mV allocation.
4. **Bias currents 20-45 % above design** (csa2 18.9 uA at tt). L = 2 um NMOS mirrors in weak
   inversion at unequal drain voltages (DIBL). Fix: widths set by simulation: csa2 15.7 uA.
5. **Held C_SP21 drooped 2 mV in 30 us at ff_hot, VOUT drifted 1.4 mV** (pairs 40/4 um). Gate
   tunnelling of the large input devices (0.84 nA each), larger on the higher input. Fix:
   pairs 20/2 um: VOUT drift 0.51 mV in 30 us at ff_hot (0.2 % FS, open item below).
   (The pairs are 20/1 um since: section "The held sample's memory mended (dda)"; their gate
   area, and so this tunnelling, is about half.)
6. **S21 and S22 sampled 1.3 mV apart at 0.25 V.** Transmission-gate injection depends on the
   level. Fix: S21/S22 0.5/0.5 um: 0.84 mV, nearly linear in the level (a gain term, not INL).

Open: the DDA's built-in offset moves with corner (-1.7 to +2.7 mV; its output stage is
biased from IB3 while the pair currents follow the resistors; the trim removes it). The DDA
draws 26.6 uA at ff_hot against ~20 uA planned (pair currents follow VDDA/R by design).

## Sequencer, drivers and bias

1. **Bench listed AMP and R1 as a break-before-make pair** (first run of tb/sequencer_tb.sv,
   17984 failures). The bench's pair list was wrong, not the RTL: CSA1 stays in reset while
   CSA2 amplifies, by the timing table. Fix: pair removed; the R1 rules that matter stay.
2. **d_cosim could not find the built sequencer** ("Unable to open input file"), first under
   signoff and then from any project folder named with a capital. signoff replaces `$ROOT`
   only in a deck's own text, so the decks wrote `.model seq_rtl` with the absolute path.
   ngspice-45 lowercases that line, quoted path included: cloned into `IMPROX`, Icarus was
   asked for `.../improx/build/seq_cosim.vvp`. d_cosim then warned of 0 ports (3/0 inputs,
   12/0 outputs), every sequencer output stayed at 0, and `make sim` ran for 78 s before
   "S21 never opened after release". An unquoted path is parsed as an expression ("Undefined
   parameter [tmp]"), and a single-quoted one becomes braces; both fail. Only a code model's
   `file=` input keeps its case. **Fix:** cells/seq_logic.spice defines `seq_rtl` itself, with
   `sim_args=["seq_cosim.vvp"]` relative to ngspice's working folder, the run folder.
   improx/frontend.py copies build/seq_cosim.vvp there before ngspice starts, and
   `check_cosim` refuses a cell whose d_cosim file is missing from the run folder or has a
   name that is not lower case. If ngspice still prints the failure, improx/spice.py ends the
   run at that command. The first transient (power-down) must leave PDAI at VDDD, or the run
   ends with "the sequencer does not act". A whole-circuit bench whose sequencer is missing
   now fails in 12 s of wall time, against 78 s. The pytest tests/test_seq_cosim.py loads the
   cell and a sequencer compiled from rtl/ under a folder named IMPROX and runs a few ticks.
   From a copy of the project in /tmp/misc-helper/IMPROX: `whole` at tt gave span 197.1641 mV
   and `pd` at tt gave 15.723 nA, the same as the CI run of ca0c922.
3. **A single long-L NMOS mirror did not hold the sink current** (W/L = 10/8 at ss, -20 C:
   -2 % / +17 % from 0.3 V to 1.26 V). Fix: a self-biased cascode (4/8 under 24/1): within
   -1.2 / +2.3 % at every corner.
4. **VCM time constant 4.03 us at ss_cold with 2 x 500 kohm** (above its 4 us budget). rhigh
   wcs and cold with MIM wcs leave no room. Fix: 2 x 470 kohm, 10 pF kept for kT/C: 3.79 us.
5. **Deck traps**: `{vdd}` is not expanded inside `.control` (levels taken from a node after
   `op`); a control variable named like a vector breaks `$&`; `.param Ln` is read as ln().
6. **With its d_cosim file missing, ngspice sometimes hung instead of failing.** Icarus in
   ngspice (ivlng.so) deadlocked in `run_vvp` / `cr_yield_to_sim` (both threads in
   pthread_cond_wait, no output). This was seen in 4 of about 12 such runs (batch mode and
   pipe mode). **Fix:** the file is checked before ngspice starts (`check_cosim`). No bench or
   test now starts ngspice on a d_cosim file that is not there.
7. **Bench `pd` gives a figure with no sequencer acting.** With the sequencer not loaded,
   PDAI stayed at 0, the analog part was on, and `pd` read 82.7 µA at tt (15.7 nA with the
   sequencer). It failed its row only because the current was so large. **Fix:** the
   PDAI-at-VDDD check after the first power-down run (item 2) now stands in front of every
   command bench's figure.

## Whole circuit

1. **A 'singular matrix' warning ended a mismatch sample of `offset`** (sample 1 at tt,
   node inside the DDA's rhigh): improx/spice.py took the warning for an error, though
   ngspice's gmin stepping recovers from it. Fix: only errors, aborts and 'timestep too
   small' end a run.
2. **Larger transient steps did not speed the run up** (`offset` at tt without mismatch: with
   a 20 ns maximum step the run took about 4 minutes; with 100 ns and 300 ns it had not passed
   the 1 pF electrode step after 9 CPU minutes and was stopped). These runs used the stop
   condition `time = T` that item 5 found faulty, so the stall may have been that miss and
   not the step; 20 ns was kept and larger steps were not tried again.
3. **The noise deck read `{vddd}` inside `.control`** (not expanded) and wrote the density of
   the wrong plot. Fix: levels from v(vddd) after an operating point, kept in a control
   variable; plots destroyed between analyses so that each spectrum is `noise1`.
4. **A whole-circuit run at tt crawled for over ten minutes in one CDS cycle of the trim
   search** (`whole`, `inl` and `wakeup` at tt, each in the sixth cycle, code 65 after codes
   64, 80, 40, 60, 70; the same code from release ran at full speed, and so did the same
   sequence stopped every tick). Taken first for a node with no DC path: `rshunt = 1e12` ohm
   was added to the whole-circuit benches, and the same sequence then ran through at ~30 s
   a cycle. That cause was wrong: the stall came back with the shunt at ff_hot, and item 5
   found the real one, the stop condition. The shunt stays for another failure of the same
   run: a mismatch sample's first operating point failed ('timestep too small', `offset`
   sample 2), and with the shunt all ten samples ran in the next two full runs (0.6 pA at
   VCM; ~20 uV on a held 1 pF in a cycle).
5. **Runs still stalled in one cycle after the shunt fix** (full signoff run, `whole` and `inl`
   at ff_hot, both in the cycle that ends at 238.03 us; earlier the same cycle at tt). The
   stop was `stop when time = T`: when the time steps miss T by rounding, the condition never
   holds and the transient runs on towards its 5 ms end. Fix: `stop when time > T` after
   `delete all` (the old conditions removed), checked to land within 25 ns of T.
6. **Wake-up read 2.5 us at tt and 3.8 us at ss_cold** (full signoff run, `wakeup`, first
   form). The bench powered down for 20 us with the electrode unchanged: the held C_SP21
   and C_SP22 kept their samples through power-down, so VOUT came back as soon as the DDA's
   bias did, and the figure said nothing of the sequencer's warm-up or the first new sample.
   Fix (of the bench, not the circuit): the electrode moves by 1 pF during power-down, so the
   output has a full scale to travel after release, as when a wrist arrives while the IP
   sleeps.
7. **A noise-deck operating point fell back to a transient one at ss_cold** (full signoff
   run, `noise` at ss_cold, the Ph4 configuration: gmin and source stepping failed). With S2
   and AMP open, A2 has only C_SP12 and the 1e15 ohm shunt. Fix: `rshunt = 1e12` ohm, as in
   the block benches: every operating point then converges directly (`signoff sim` of
   `noise`: 0.53 fF at tt, 0.59 fF at ss_cold; before, 0.54 and 0.60).

8. **INL read 0.057 / 0.102 / 0.026 % FS at tt / ss_cold / ff_hot where the same held
   values without their +0 pF point gave 0.020 / 0.035 / 0.011** (`.ci/run` on a clean
   clone, 2026-12-23, extracted core, with the search's own cycle at the code found taken as
   the +0 pF sample to save a cycle). That cycle follows a code jump of up to seven codes,
   and a held sample still carries about 0.15 % of the change since the cycle before (after
   the 1 pF step the next cycle reads 0.28 mV higher at tt; traced in item 9), so the
   +0 pF point lay 0.09 to 0.26 mV off the line. Fix: `whole`, `inl` and `trim` read the
   +0 pF sample in a fresh cycle at the code found, as before; `wakeup` keeps the search's
   cycle for its full scale, which needs 1 %.
9. **A held sample carries 0.40 / 0.54 / 0.54 % of the previous cycle's change** at tt /
   ss_cold / ff_hot on the extracted leaves (bench `whole` in the clean-clone run of commit
   ca0c922, 2026-12-24: v2 − v1 after the 1 pF step, over the span: 0.792 / 0.912 / 1.239 mV
   over 197.16 / 169.47 / 230.27 mV; earlier read as "about 0.15 %" on the extracted core
   with the dda schematic). Cause: C_SP22 floats while
   S21 writes C_SP21 (ticks 58–60), and two couplings move it by a part of C_SP21's change;
   the next cycle's S22 (ticks 1–11) writes C_SP22 afresh, so the error lasts one cycle.
   (a) The drawn dda puts 3.43 fF between the top plates of C_SP21 and C_SP22 (`signoff
   extract signoff/dda.toml dda`: `Cw165 sp21 sp22 3.43068e-15`), about 0.3 % of the 1 pF
   plus its load. (b) The gate of pair 1's SP22 device (XM1A, 20/2 µm): when SP21 moves,
   pair 1's sources follow (S1A rose 7.1 mV, 3.6 % of a 197.6 mV step at tt; NA fell
   10.9 mV), and its gate charge moves C_SP22 by 0.10 to 0.28 %; this part is in the
   schematic too. (c) At ss_cold the DDA is still settling at the read: τ ≈ 0.40 µs after
   S21 opens, VOUT 0.37 mV (0.22 % of the step) short of its value a tick later.
   Runs (DDA alone, extracted dda, OUT2 from 10 kΩ, S22 1–11, S21 58–60, 0.5 ns edges,
   OUT2 at VCM with a 197 / 170 / 230 mV amplified level in ticks 53–62 from the fourth
   cycle on, VOUT joined to FB with 5 pF ∥ 1 MΩ; memory = change of the held VOUT − VCM in
   the cycle after the step, over the settled step; read two ticks after S21 opens, and
   at tick 64 for (c)):

   | dda netlist | tt | ss_cold | ff_hot | C_SP22's move while S21 writes (tt / ss_cold / ff_hot) |
   |---|---|---|---|---|
   | extracted, as it is | 0.46 % | 0.61 % (0.39 % at tick 64) | 0.58 % | 0.47 / 0.39 / 0.62 % |
   | extracted without Cw165 | 0.16 % | 0.33 % (0.12 % at tick 64) | 0.26 % | 0.16 / 0.10 / 0.27 % |
   | schematic | 0.16 % | 0.33 % (0.12 % at tick 64) | 0.26 % | 0.17 / 0.10 / 0.28 % |

   The DDA alone reads 0.04 to 0.07 % above the whole circuit (its OUT2 is a 10 kΩ source,
   not CSA2). Mended since (section "The held sample's memory mended (dda)"). What a mend had to reach: a VSS shield between the two top
   plates removes (a), 0.28 to 0.33 %; (b) alone still leaves 0.26 % at ff_hot
   and (c) 0.22 % at ss_cold, so the architecture's "at most 0.2 % at every corner" needs
   more than the shield: larger C_SP21/C_SP22 (2 pF halves (a) and (b)), or a DDA that is
   faster at ss_cold, or a read later than two ticks after S21 opens.
   The same memory shows in row inl at ss_cold: 0.063 % FS in the clean-clone run of commit
   ca0c922, against 0.024 % in that of f1370eb. The search there read code 47 last and then
   set 48, so the "fresh" +0 pF cycle is the first after a one-code change (−18 mV of
   output), and its sample lies about 0.1 mV high (the first of the eleven steps 16.87 mV,
   the others 17.04 to 17.06 mV). With the 20 ns step cap the same run gives 0.065 % FS and
   held values within 6 µV (`signoff sim signoff/improx.toml inl --corner ss_cold`,
   2026-12-24), so the cap is not the cause. Far inside the 1 % row; left as it is until the
   memory itself is mended and bounded (architecture, "Timing": at most 0.2 %).
   Since the mend, inl reads 0.025 / 0.021 / 0.014 % FS at tt / ss_cold / ff_hot (`.ci/run`
   on a clean clone of commit 6310f45, extracted macro).

## Tests and figures

- **The garbled-value case of tests/test_bank_steps.py tested nothing.** It replaced
  "1.360000000000e-11", which the table never holds: it holds charges and code numbers,
  not C_bal. The test passed only because of an appended duplicate row with a nan.
  **Fix:** separate cases. One garbles code 77's q2 field after checking the ideal value is
  there. One puts nan in code 5's q35. One reads a missing file. Each must raise with its own
  message ("garbled row", "a value that is not finite", "cannot read"). The first was checked
  against bank.py with the garbled-row error removed: it then fails. Note: the message match
  must not be a word of the pytest folder's name, which `holds codes` errors quote.
- **Figures printed tiny values as 0.000** (bias_start_ib at every corner). **Fix:**
  improx/figures.py prints the bias leaf's rows with three significant digits (m × 10^e under
  0.001). A non-zero figure that fixed decimals would print as zero gets two significant
  digits. A true zero stays 0.000.

## The held sample's memory mended (dda)

The memory of item 9 of "Whole circuit" came from three causes: (a) 3.43 fF between SP21 and
SP22 in the drawn dda, (b) pair 1's SP22 device carrying the move of its source S1A into the
floating C_SP22 while S21 writes C_SP21, and (c) at ss_cold the DDA still settling at the
read. Mended in the dda alone: the read stays at tick 63, C_SP21 and C_SP22 stay 1 pF.

- (a) Where the 3.43 fF lay: with C_SP21 drawn 10 µm further from C_SP22 (a scratch cut,
  outline not kept) 2.39 fF remained, so the two top plates side by side took 1.0 fF and
  the rest was pair 1's gate bars: SP22's bar crossed XM1B 0.25 µm from SP21's bar along
  its whole width. Fix: pair 1's SP21 bar drawn lowest over XM1B alone, a VSS bar above it
  across the pair (tied to both dummies' gate bars), SP22's bar above that; SP21 taken down
  over XM1B; a VSS TopMetal1 shield (2 µm, TopVia1 to the grounded bottom plates' Metal5) in
  each of the three 4.8 µm gaps of the MIM row, so that C_SP21 and C_SP22 each have a MIM
  behind a shield on both sides. Extracted: 0.17 fF between SP21 and SP22 (`signoff
  extract signoff/dda.toml dda`); SP21 17.3 fF and SP22 21.1 fF of wiring in all (SP22's
  Metal4 to its plate is 5.4 µm longer).
- (b) Pair devices 20/2 µm → 20/1 µm (all four, so the pairs still match): at the same
  current the shorter device sits deeper in weak inversion, where its gate-source
  capacitance is a small part of Cox·W·L (DDA alone, schematic, memory at tick 63 at
  ff_hot: 20/2 µm 0.258 %, 10/2 µm 0.233 %, 10/1 µm 0.050 %, 20/1 µm 0.046 %, 20/0.5 µm
  −0.012 %). 20/1 µm kept: 0.02 to 0.05 % at the three corners; L = 0.5 µm was not taken
  for its Vth roll-off and mismatch. The supply current is unchanged (21.1 / 16.6 / 28.6 µA
  at tt / ss_cold / ff_hot, operating point, against 21.0 / 16.6 / 28.1 µA), and so is the
  DDA alone's INL over −50 … +300 mV (0.008 / 0.004 / 0.017 % of 250 mV against 0.009 /
  0.004 / 0.021 %).
- (c) C_C 2.2 pF → 1.6 pF (32.6 µm square) and RZ 0.5/14 µm → 0.5/18 µm (about 49 kΩ):
  loop unity gain 0.61 / 0.88 / 1.24 MHz at ss_cold / tt / ff_hot against 0.45 / 0.64 /
  0.95 MHz (DDA alone, extracted), phase margin 89.7 / 79.0 / 63.7° (row dda_stability,
  `signoff run signoff/dda.toml`). The 5.4 µm freed in the MIM row hold the shields; C_C
  keeps its top edge and right edge.

Result (DDA alone, extracted dda, memory at tick 63): 0.030 / 0.059 / 0.046 % at tt /
ss_cold / ff_hot, against 0.37 / 0.53 / 0.48 % on the first drawn dda in the same deck.
Whole circuit, bench `whole` (memory_pct, magnitude): 0.0011 / 0.0246 / 0.0274 % at tt /
ss_cold / ff_hot, against 0.41 / 0.54 / 0.54 %; ripple_pct_fs (row vout_hold) 0.257 /
0.226 / 0.363 % against 0.41 / 0.54 / 0.56; span 197.95 / 170.42 / 231.79 mV against
197.16 / 169.47 / 230.27 mV.

First sample after a long sleep (bench `wakeup`, long sleep now with the electrode at
+1 pF throughout, first held sample against the mean of the third and fourth):
−0.090 / −0.153 / −0.137 mV, 0.046 / 0.090 / 0.059 % FS at tt / ss_cold / ff_hot, against
−1.96 / −3.12 / −2.06 mV (1.84 % FS at ss_cold) before. The plates' power-down level was
not changed: with the coupling gone, the swing from it no longer reaches the held output.
t_wake 64.8 / 65.7 / 64.7 µs.

Attempts that failed, each with its cause and fix:

1. **Narrower pair devices alone did not cut (b)** (DDA alone, schematic, ff_hot: 10/2 µm
   gave 0.233 % against 0.258 %). Halving W at the same current moves the device towards
   moderate inversion, where Cgs is a larger part of its smaller Cox·W·L, and S1A moves
   more (lower gm). Fix: the shorter device, 20/1 µm (0.046 %).
2. **C_C 1.6 pF with RZ unchanged left 62.0° at ff_hot** (DDA alone, schematic, stab_dda
   deck), 2° above the row. A larger RZ (0.5/22 µm, about 60 kΩ) gave 68.7°, but its zero
   fell below the unity gain and the doublet left a slow tail at ss_cold: 0.086 % at tick
   63 against 0.025 % with 0.5/14 µm. Fix: 0.5/18 µm, 65.6° (schematic) and 0.050 %; 63.7°
   and 0.059 % extracted.
3. **C_C's top plate open in LVS** (first cut of the new MIM row: "unmatched nets ...
   cap_cmim top plate"). The cmim PCell insets its TopMetal1 0.55 µm at 32.6 µm, and
   `prims.mim`'s strap stops 0.5 µm onto the plate (the same as bias, item 3 of "Drawn
   front end"). Fix in `layout/dda.py`: its own TopMetal1 piece 1.2 µm onto C_C's plate.

Open: the stab_dda operating point at ff_hot still converges only through ngspice's
transient fallback (signoff's note; before this change it did so at all three corners).
Not run: the DDA's offset with mismatch (the pair devices' σVth grows about √2, to about
0.85 mV each, against the load mirror's larger term), `inl`, `offset`, `trim`, `noise` and
the rest of `signoff/improx.toml`.

## Open against the error budget (no row missed)

- CSA2 and DDA noise, 0.457 fF at tt and 0.534 fF at ss_cold (`noise` in the clean-clone run
  of commit ca0c922, extracted leaves; 0.45 and 0.51 fF on the extracted core), is over its
  0.5 fF allocation at ss_cold (the generated budget says so in its row), against a first
  estimate of 0.18 fF: the DDA's degenerated pairs (rhigh of 160 and 320 kohm) make more
  noise than the estimate's 200 uV. The total, 0.61 fF at ss_cold, meets the 2 fF row and
  the 1 fF stretch.
- The noise measured for the held difference (0.25 to 0.27 fF) holds OTA1, VCM, switches
  and C_SP11/12 together, against 0.5 + 0.4 fF allocated to OTA1 and VCM.

## csa1_core layout

The layout script (`make layout`) draws the leaf with the kit's nmos, pmos and cmim PCells
and explicit wires: M1 gate bars and taps, M2 device buses, M3 vertical, M4 horizontal, M5
and TopMetal1 only in the MIMs. Devices drawn with another finger count than the schematic
keep its total W and L (LVS merges parallel fingers): M3/M4 as one interdigitated 28-finger
row, MB0 as two halves at that row's ends, M10 and M8 as one device sharing NR, the pair as
two 4-finger rows (2 + 2 fingers of each), XRSP, XSA2P and XBA2P as 2 x 4 um. Sign-off
(`signoff run signoff/csa1_core.toml`): DRC 0, LVS match, `csa1_stability` 67.4 / 72.1 /
62.6 deg at tt / ss_cold / ff_hot on the extracted core (63.3 deg at ff_hot on the schematic
with its estimated wire loads), the planted pair fault caught by LVS. Extracted wiring
capacitance: SUM1 31 fF, OUT1 61 fF (most of it C_AMP1's bottom plate), FL 20 fF, FR 20 fF,
MIR 20 fF, NR 2 fF, against 50 fF allowed on each internal node.

1. **Gate contacts not covered by Metal1 on minimum-length fingers** (first full script,
   `signoff run signoff/csa1_core.toml --only drc`: Cnt.h, M1.c, M1.c1, 11 each; LVS lost one
   P1 and one P3 gate). A bar over a single 0.13 um finger was only as wide as the finger,
   narrower than its 0.16 um contact. Fix: every gate bar reaches 0.155 um beyond the
   contact's centre on both sides.
2. **pSD.b at the four corners of the pair's ptap ring** (same run). The ring was four tap
   boxes with 0.3 um gaps, so their pSD left 0.24 um notches. Fix: pSD drawn over each full
   side of the ring.
3. **M2.d and an open FL/FR finger in the pair** (same run, and `signoff extract`: a net of
   one source/drain at the pair). Where a net has a single strip in a row (FL in the lower
   row, FR in the upper) its bus was 0.4 um long (0.12 um^2) and did not reach the M3
   vertical. Fix: those buses carried to the verticals. The INN1 and VCM bars of the row
   whose fingers of that net are inner ones did not reach their verticals either (an open
   gate): carried to them as well.
4. **Two gates of the BAL half unconnected** (`signoff extract`: P1 and P3 each lacked one
   nmos gate). The control lines ended at x = 197 um, short of the mirrored verticals at
   197.6 and 198.4 um. Fix: the lines run past the last vertical.
5. **SUM1 carried 42 fF of wiring with the bridge halves at the cell's edges** (first floor
   plan, `signoff extract`): 63 um verticals from each half up to the SUM1 rail and a rail
   across the whole cell. Fix: both halves moved up beside RST1, just under the rail, as
   mirror images about the axis: 31 fF, with the phase lines on the halves' outer sides.
6. **C_C's bottom plate reached VSS only through the substrate** (found by reading the
   script, not by a check: a small ptap under its contact, tied to nothing else on metal,
   passed LVS because extraction joins every substrate tap). Fix: the contact lands on the
   RST1/S2/S4 cluster's ptap, which is wired to the VSS rail.

7. **16 gates over the kit's antenna ratio** (the kit's antenna deck,
   `benches/antenna.py csa1_core`: 66 items of Ant.b over Metal3 to TopMetal2, 16 gates of
   P1, P1B, P3, P3B, S2, S4, AMP, PDA and PDAB; PDAB at 229 on Metal1-Metal3 alone). The
   deck sums the metal connected to a gate, layer by layer, over the gate area, against
   200 where the net holds no diffusion and 20,000 where it does. The control lines ran
   150 um on Metal4 whatever their last gate, and each rises about 70 um on Metal3 to its
   gates; the gates are 0.065 to 0.3 um^2, so 13 to 60 um^2 of metal is allowed, less than
   the Metal3 rise alone (21 um^2).
   - Attempt 1: each line ends at its last gate (46 items, 11 gates left: P1 to P24B still
     span both halves of the bridge, 140 um), and one kit antenna diode (dantenna, 0.78 x
     0.78 um) under each line's first rise: DRC 0, LVS match, antenna 0, but the whole
     circuit's transient stalled (bench `gain` at tt past 15 minutes, 111 s before). The
     diodes were taken out again.
   - Attempt 2, the stall traced (`signoff sim signoff/improx.toml gain --corner tt
     --schematic` on copies of the schematic, three at once): without diodes 83 s; a
     dantenna on all sixteen lines, on PDA and PDAB alone, on P1 and P1B alone, or on P1
     alone: each past 400 s and stopped; a dantenna on VCM (a quiet node): 75 s; a kit
     dpantenna (p+ in NWell on VDDA) on P1, or on all sixteen lines: 73 s and 78 s; a gated-off
     NMOS drain on all sixteen lines: 82 s; gain 0.19823-0.19824 mV/fF in every run that
     ended. So the dantenna model stalls on a switching line only. What inside the model
     does it was not traced: its area and perimeter diodes carry a 0.7 us transit time and
     megohm series resistances (the dpantenna's 1 ps), which a line's undershoot on its
     edges would bring into play; the lines' undershoot was not measured. The kit's
     own tracker reports transient trouble with its antenna diodes on I/O cells (IHP Open
     PDK issue 921). Cause of the remaining 46 items: no diffusion on the lines inside the
     leaf.
   - Fix: one gated-off NMOS per line (XAD*, 2 x 1 um fingers at 0.13 um, G = S = B = VSS),
     its drain strip the n+/p-substrate junction the deck asks for, all sixteen in one
     32-finger device under the VSS rail (x 72-90, y 20-21.5), each drain dropping on Metal3
     to its track; no well to bias, unlike the dpantenna (VDDA is 70 um away). `signoff run
     signoff/csa1_core.toml`: DRC 0, LVS match, antenna 0, csa1_stability 68.0 / 72.8 / 63.2
     deg at tt / ss_cold / ff_hot.
8. **The bridge halves took VDDA and VSS from opposite ends** (a reading of the layout at
   the drawn core's review: pins at the left end, the OTA's current on the rails between the
   halves; about 260 uV apart at tt on an RC extraction, some 4 fF of offset that no row
   sees). Fix: VDDA and VSS pins on the axis; each half has its own line, Metal5 for VDDA and
   Metal4 for VSS, mirror images about the axis that join the OTA's rails on the axis only,
   so the OTA's current flows in neither. Not measured on an RC extraction after the fix
   (capacitance only is extracted here); symmetric by construction.
9. **The SUM1-INN1 join was not extracted** (same review): INN1's pin was the pair's gate
   vertical in the middle of the OTA, so the top level's wire to SUM1 was an ideal one.
   Fix: INN1 drawn up on Metal3 to a pin 0.9 um below SUM1's on its rail; INN1 now carries
   14 fF of extracted wiring (SUM1 31 fF, as before).

10. **The antenna diodes' drains sat 5.5 µm from OTA1's bias diodes.** These are the XAD*
   row: 32 fingers at x 72-88.6, y 20.5-21.5. Only the VSS rail's ptap (y 23.4-24.2) lay
   between them and MB2, MB4 and MB6 (y 27). Every control-line edge pushes charge through
   an n+ drain junction into the substrate there.

   Fix: a ptap ring closes around the row.
   - Bottom strip: y 18.7-19.3.
   - Side strips: x 70.8-71.4 and 89.2-89.8.
   - The VSS rail is the top side.
   - Every pin and the outline are unchanged.

   Failure on the way: DRC M1.b (Metal1 notch, 4 places). tap() insets its Metal1 0.02 µm
   from the active, which left 0.04 µm notches where the side strips meet the bottom strip
   and the rail. Fix: one Metal1 bar along each side from the bottom strip to the rail.

   The cell's comment said the diodes' leakage "goes nowhere". In fact each one conducts
   subthreshold current to VSS whenever its line is high, and the line's driver draws it
   from VDDD:
   - 2.10 nA at ff_hot (VD = 1.26 V, 70 °C) and 53 pA at tt.
   - 2.08 nA of the 2.10 nA leaves by the source. The body takes 0.1 pA and the gate 15 pA.
   - One device (w = 2 µm, l = 0.13 µm, ng = 2) was simulated alone in a plain ngspice
     deck, operating point, with the kit's mos_ff and mos_tt models.
   - One line of each of the 8 complementary pairs is always high, power-down included.
     That is about 17 nA of VDDD at ff_hot, which is not in any row (pd_current is VDDA).
   - The ring does not change this current. A longer gate would reduce it, but it would
     also widen the row past the VSS drop on the axis.

## Drawn front end: csa2, dda and bias

Each drawn with the kit's PCells and the shared primitives (`layout/prims.py`), judged in
its own analog configuration (`signoff run signoff/NAME.toml`, extracted, capacitance
only). Runs of their first cuts, in working folders that are not kept:

- csa2 (5,506 um^2): SIGNOFF PASS; csa2_stability 88.4 / 101.5 / 73.2 deg at tt / ss_cold /
  ff_hot (reset; amp 95.3 / 130.3 / 75.7), against 88.7 / 101.8 / 73.4 before with the
  dda schematic as CSA2's load and 88.5 / 101.7 / 73.2 with its bench stand-in on the
  schematic; X 10.8 fF and INN2 4.3 fF of wiring (30 fF allowed each).
- dda (10,615 um^2, over the plan's ~8,000: the resistor row is 97 x 31 um and the MIM row
  104 x 38.6 um): SIGNOFF PASS; dda_stability 82.9 / 91.4 / 69.7 deg (83.6 / 91.8 / 70.9
  on the schematic); SP21 21.2 fF and SP22 20.9 fF of wiring, 3.43 fF between SP21 and SP22
  (`signoff extract signoff/dda.toml dda`: 1.0 fF of it between the two top plates, the rest
  along pair 1's gate bars; about 0.4 % of a sample step, and only when SP21 changes between
  cycles; shielded and cut to 0.17 fF since, section "The held sample's memory mended"). The
  six rhigh are in one row D RT1A RT1B RS1 | RS2 RT2B RT2A D, mirrored rather than
  interleaved: under a linear gradient the two pairs' tail errors then cancel at the
  output.
- bias (11,078 um^2, over the plan's ~9,000: two MIM plates and one row of L = 8 um
  fingers): SIGNOFF PASS; bias_start 0.0005 / 0.051 / 0.000001 mV for VCM and under
  0.00001 % for the three currents at 30 us after release, the discharged start the
  worse; VCM 30.4 fF of wiring (100 fF allowed).

1. **bias_start missed at ss_cold with 2 x 470 kohm** (`signoff sim signoff/bias.toml
   bias_start --corner ss_cold`, schematic): 0.296 mV against 0.25. VCM's time constant
   there was 4.0 us with the 0.5 pF of gates on VCM, and the row asks 570 mV x
   exp(-30 us / tau) <= 0.25 mV, tau <= 3.9 us. Fix: 2 x 400 kohm (tau 2.0 us at tt, 3.2 us
   at ss_cold): 0.051 mV; the divider draws 1.5 uA instead of 1.3.
2. **The 10 pF VCM capacitor as one MIM broke MIM.g** (6,667 um^2; the kit allows 5,625 um^2
   a device). Fix: two 5 pF plates in parallel, in the schematic too.
3. **VCM's top plate open in LVS.** The cmim PCell insets its TopMetal1 by 0.505 um at these
   sizes, and `prims.mim`'s strap stops 0.5 um onto the plate. Fix in `layout/bias.py`: its
   own strap, 0.7 um onto the plate. `prims.mim` keeps 0.5 um (enough for csa1_core's
   sizes); a larger MIM drawn with it needs the same care.
4. **Rhigh drawn 0.18 um apart in dda** (Rhi.d, Sal.e, Rhi.a, Rhi.f: one resistor's
   salicide block over its neighbour's heads). Fix: 0.82 um apart. An added nSD box over a
   body broke Rhi.b; the PCell's own nSD and EXTBlock shapes are repeated instead.
5. **Rhigh length in LVS**: netgen compares a bent rhigh as (b + 1) l + b (2 w + ps), so the
   dda schematic carries the PCell's stripe l and b (RT l = 26.74 um, RS l = 27.185 um,
   b = 7), set so the model length stays 230 and 226 um; a wrong l failed LVS.
6. Smaller DRC slips in the first cuts of dda (ptap pieces doubled at the ring, a dummy's
   pSD 0.27 um from the ring, a dummy MIM's TopMetal1 stub under 1.64 um, a Metal2 notch at
   a source drop, XMN7 overlapped by pair 2 after the resistor row grew): each mended in
   the script before the runs quoted above.

## Drawn bank: balbank

`layout/balbank.py`: the TRIM array 7 x 9 units of 8.11 um in common centroid (TRIM0 at
the centre, TRIM5's 32 units outside) in a full dummy ring; the large array 5 x 6 units of
23.04 um in columns C_fix | RANGE | C_fix | RANGE | C_fix, mirrored about its axis, in a
dummy ring 8.11 um deep; the bottom plates on a Metal5 sheet on VSS; one slice per bit in
bit order with the kit's `sg13g2_inv_1` on its own VDDD well (LVS matches the placed kit
cell). 42,717 um^2. `signoff run signoff/balbank.toml` (commit of the drawn bank,
2026-12-23, extracted): SIGNOFF PASS; bank_steps 0.149 / 0.136 / 0.164 LSB largest step
error and least step 0.851 / 0.864 / 0.836 LSB at tt / ss_cold / ff_hot (the TRIM4 carries
the worst), antenna 0; BAL 193 fF of wiring (0.2 pF allowed); extraction took seconds, not
the ~90 s expected. In the whole configuration since the core's antenna mend (its layout
key in `signoff/improx.toml`).

1. **RANGE carries at -1.3 LSB, not monotonic at 31/32** (first cut, bank_steps on the
   extracted bank). A TRIM unit carries about 2.5 times the extracted wiring per fF of a
   RANGE unit (the TopMetal1 plate edge, 66 aF/um, its strap and trunk). Larger RANGE units
   mended tt but left 0.15 LSB between the capacitor corners, since wiring does not follow
   the MIM corner. Fix: a Metal4 plate under each RANGE unit adds the same kind of wiring
   capacitance, so the ratio holds at every corner; the units stay 23.04 um.
2. **TRIM4's step moved 0.34 LSB with TRIM5** (21.5 fF between the two bits). Fix: the gap
   1.2 -> 2.2 um, and an order of trunks and buses with no TRIM4 trunk beside TRIM5's.
3. **BAL at 280 fF of wiring.** Fix: each C_fix column one TopMetal1 chain with one trunk,
   a 1.2 um strap, 2 um to the RANGE columns: 193 fF.
4. **95/96 0.19 LSB off 31/32** (10 fF RANGE0-RANGE1). Fix: slots in the plates over the
   other bit's trunk and a VSS shield between the RANGE buses.
5. DRC: ptap contacts on the inverter cells' own taps (CntB, Cnt), off-grid TopVia1 and
   Metal5 where units were centred; mended in the script.
6. **offset_pretrim -579.6 ... -528.7 fF at tt on the extracted bank** (`.ci/run` on a
   clean clone of commit e0d0924, the first whole run with the bank's layout key; -109.0 ...
   -7.3 fF in the extracted-core run, on the bank's schematic with its estimated 50 fF on
   BAL). The drawn bank's own wiring at BAL (193 fF on BAL, the
   RANGE plates, each bit's straps and trunks) made C_bal(64) about 0.55 pF more than the
   20.0 pF of its schematic, so the nominal code no longer balanced the typical electrode:
   the trim search found codes 59 / 42 / 79 at 20 pF at tt / ss_cold / ff_hot, where the
   schematic bank balances 20 pF at 64 / 46 / 86. Fix: C_fix 17 x 800 fF -> 16 x 800 fF + 2 x 100 fF (13.0 pF drawn): the large
   array's centre column gives a second spare dummy, and two places of the TRIM array's
   bottom ring row, mirror images about its axis, hold the 100 fF units, wired down to
   BAL's strap. `signoff run signoff/balbank.toml`: SIGNOFF PASS, C_bal(0) 13.20 pF and
   105.3 fF a step at tt by charge, so C_bal(64) 19.94 pF; bank_steps unchanged (0.148 /
   0.135 / 0.163 LSB).

7. **Every even-to-odd step was the bank's largest.** TRIM0 measured 1.117 / 1.107 /
   1.130 mean steps at tt / ss_cold / ff_hot, so the trimmed residual reached half of it.
   The 20.03 pF case gave −53.2 fF at tt; at ss_cold up to 63.8 fF was possible.

   Cause: TRIM0 has its own switch, Metal4 bus and Metal3 trunk, all for one unit, while
   TRIM1 shares them between two units. At 8.11 µm TRIM0 held 117.7 fF against half of
   TRIM1's 220.1 fF at tt (C_bal(1) − C_bal(0) against (C_bal(2) − C_bal(0)) / 2).

   Fix: TRIM0's MIM is drawn at 7.79 µm, about the same centre. The centroid stays at the
   array's centre, and the strap and trunk stay in place. Its MIM plus its wiring is now
   half of TRIM1's: 110.1 / 110.0 fF at tt, 119.2 / 119.9 at ss_cold and 101.1 / 100.2 at
   ff_hot.

   TRIM0's step, C_bal(1) − C_bal(0), is now 1.047 / 1.037 / 1.061 mean steps. Averaged
   over every even-to-odd step it is 0.990 / 0.984 / 0.998.

   Figures, from `signoff run signoff/balbank.toml`:
   - bank_step_err 0.092 / 0.091 / 0.129 LSB; it was 0.148 / 0.135 / 0.163.
   - bank_monotonic 0.912 / 0.913 / 0.871 LSB.
   - largest step 114.8 / 125.4 / 104.2 fF. At tt it was 117.7 fF (single run of the
     bench before the change).

8. **The smaller TRIM0 alone moved the largest step to the RANGE carries** (first attempt,
   bank_steps on the extracted bank). The carries 31 → 32 and 63 → 64 rose to 1.106 and
   1.091 mean steps at tt, and to 1.127 and 1.113 at ss_cold (129.8 fF). The largest step
   at tt fell only from 117.7 to 116.4 fF.

   Cause: bits 0-4 together lost 7.5 fF. The RANGE plates had been set to balance the old
   bits 0-4, so each RANGE bit gained the 7.5 fF relative to them.

   Fix: the Metal4 plates were set again. The plate heights go from 20.8 / 20.4 µm to
   19.55 / 19.3 µm under a RANGE0 / RANGE1 unit, which is 5.4 fF/µm on RANGE0 and
   12.3 fF/µm on RANGE1. The carries 31 → 32, 63 → 64, 95 → 96 and 127 → 128 are now:
   - tt: 1.040 / 1.028 / 0.916 / 1.035
   - ss_cold: 1.067 / 1.056 / 0.954 / 1.039
   - ff_hot: 1.007 / 0.993 / 0.871 / 1.031

   No carry is the bank's largest step.

   What now sets the largest step is the coupling between bit nodes:
   - ctrim0 has 1.3 to 2.0 fF to each of ctrim1, ctrim3, ctrim4 and ctrim5. This comes from
     the Metal4 buses 1.0 µm apart (order 4, 1, 5, 0, 3, 2) and the trunks of column 3.
   - ctrim1 has 1.8 to 2.8 fF to each of ctrim2, ctrim4 and ctrim5.

   Each such coupling counts only while one of its two bits is on. That makes the
   odd-to-even steps 9 → 10, 41 → 42 and 73 → 74 (TRIM1 on, TRIM0 off, TRIM3 on) 1.08 mean
   steps, and 131 → 132 (TRIM2 on with TRIM5 on) 1.09 mean steps.

   Estimates from the extracted couplings (open):
   - A TRIM0 about 1.8 fF larger would balance these steps against TRIM0's own. The largest
     step would be about 1.07 mean steps.
   - A VSS line between the TRIM buses would remove the bus couplings. The largest step
     would be about 1.06 to 1.07.

   Either would take about 1 fF off the residual bound.

**The RANGE plates sit in a dielectric that no corner moves.** Item 1 places a Metal4
plate under each RANGE unit. The plate restores the wiring per fF that a TRIM unit has
and a RANGE unit lacks. The plates hold about 105 fF on RANGE0 (4 units, 19.55 µm
plates, 5.4 fF/µm) and about 237 fF on RANGE1 (8 units, 19.3 µm, 12.3 fF/µm). All of it
is Metal4 to the Metal5 sheet, in one dielectric.

signoff extracts the bank once, on the kit's typical stack. The CI corners move the MIM
(±10 %) but not this dielectric. A ±10 % spread of the Metal4-Metal5 capacitance would
move the carries as follows:
- 31 → 32 and 95 → 96: about ±0.10 LSB (RANGE0's plates)
- 63 → 64: about ±0.13 LSB (RANGE1's less RANGE0's)

The bank stays monotonic: the least carry is 0.87 at ff_hot, so 0.74 at worst. But at
ss_cold, 31 → 32 could reach about 1.17 mean steps (134 fF), above the TRIM-array steps
(1.09). That would raise the trimmed-residual bound from 62.7 to about 67 fF there.
Neither the kit's extraction corners nor a spread of the Metal4-Metal5 dielectric was
simulated.

## Test bank (production test mode)

The bank (`cells/testbank.spice`, `layout/testbank.py`) and its configuration
`signoff/testbank.toml` (row `testbank_line`: the eight capacitances by charge within 10 fF of
their line). Runs: `signoff run -j 2 signoff/testbank.toml` and `signoff sim
signoff/testbank.toml testbank_caps --corner C`, 2026-12-24, layout, extracted.

1. **Floor plan.** The seven units as a 3 × 3 in common centroid inside a ring of dummies, as
   the balancing bank's TRIM array: TEST0 in the centre, TEST1 above and below, TEST2 on the
   corners; the two spare places of the 3 × 3 are dummies. The switch row under the array in
   bit order, so that the leaf is 55 µm wide and fits the 86 µm slot beside csa2 with room;
   the row and the wiring scheme (straps, islands in the Metal5 sheet, Metal3 trunks, Metal4
   buses) are the balancing bank's, one slice per bit.
2. **TM1.b at the 9.075 µm unit (design failure).** The first layout, with the balancing
   bank's 3.3 µm channel under each row, failed the kit's DRC with 20 × TM1.b (TopMetal1 space
   1.64 µm): each unit's strap ended 1.59 µm from the TopMetal1 of the unit below. Cause: the
   kit's cmim PCell insets its TopMetal1 by 0.275 µm at 8.11 µm but by only 0.125 µm at
   9.075 µm, so the channel that is clean for the 100 fF unit is 0.15 µm short for the 125 fF
   one. Fix: a 3.4 µm channel (1.69 µm of space); DRC clean.
3. **The switch row centred under the array.** With the row at the array's left edge, TEST0's
   slice lay 20 µm from its trunk in the middle column, and the extracted TEST0 node carried
   9.55 fF to VSS for one unit (TEST1 12.17 fF for two). Centred, TEST0's slice sits under the
   middle column: 8.32 fF to VSS. The line was not measured on the first placement.
4. **What set the line error (first cut).** The first cut's line error was 3.95 fF at k = 5,
   the same at every corner.
   - Cause: coupling between the bit nodes, not their wiring to ground. An enabled bit's node
     swings with SENSE, so a capacitance between two bit nodes counts only while exactly one
     of them is on. This gives a term −2 C_ab for each pair of bits a, b that are both on.
   - Extracted: TEST0–TEST1 1.30 fF, TEST1–TEST2 2.27 fF, TEST0–TEST2 0.26 fF. Most of it is
     the facing TopMetal1 edges of neighbouring units, which are 2.45 µm apart. The rest is the
     Metal4 buses side by side 1.0 µm apart under the bottom dummy row, and the trunks that
     crossed other bits' buses.
   - SENSE's coupling to the bit nodes (1.69, 1.32, 1.86 fF) is linear in the code, since it
     counts while its bit is off. It comes from the bit-node risers, which ran beside and
     crossed the SENSE risers and strap.
5. **Dummies tied, not floating.** signoff's LVS drops a device whose terminals share one net,
   so a floating or signal-tied dummy would pass LVS unseen. Each dummy's strap lands through
   TopVia1 on the VSS sheet itself; the extracted netlist holds the 18 dummies as
   `cap_cmim VSS VSS` and the 7 active units on ctest0 (1), ctest1 (2), ctest2 (4).
6. **The bit nodes isolated (redraw).** The wiring was redrawn so that no bit node faces
   another:
   - a VSS TopMetal1 mesh in every gap of the array;
   - the two middle-column trunks with a VSS Metal3 line between them;
   - TEST2's bus above the other trunks and TEST1's jog below them, so that nothing crosses;
   - SENSE leaving each slice downwards to a strap at the foot, while the bit node leaves
     upwards.

   Bit-node pairs extracted, layout:

   | pair | first cut (fF) | redraw (fF) |
   |---|---|---|
   | TEST0–TEST1 | 1.30 | 0.0014 |
   | TEST1–TEST2 | 2.27 | none |
   | TEST0–TEST2 | 0.26 | none |
   | SENSE–bit nodes | 1.69, 1.32, 1.86 | 0.47, 0.51, 0.56 |

   - Line error at tt: 3.95 fF → 0.58 fF (k = 5), with C_T(k) now the exact sum of its bits'
     steps (to 0.003 fF).
   - Cost: the gaps needed for TopMetal1 rules. A shield 1.64 µm wide (TM1.a) sits 1.64 µm
     (TM1.b) from plates that the PCell insets only 0.125 µm, and in the channel it also sits
     1.64 µm below the straps. This takes 4.7 µm between columns and 6.65 µm between rows,
     against 2.2 and 3.4 µm before.
   - The bank grew from 55.38 × 80.33 µm to 65.38 × 90.46 µm.
   - The mesh also adds fringe to VSS on every plate: the slope rose from 132.4 to 136.0 fF a
     code.

7. **The rest was the ratio of the bits' own wiring.** With the couplings gone, the 0.58 fF
   was the steps themselves: D1 − 2 D0 = −1.42 fF and D2 − 4 D0 = −1.56 fF at tt.
   - Cause: TEST0's slice, riser and pull-down junction are the same for every bit, and are a
     larger share of TEST0's single unit. The pull-down is one size for all bits, which is also
     the schematic's 0.21 fF.
   - Fix: a 1 µm Metal4 stub under the VSS sheet on TEST1's jog (6.9 µm, +1.42 fF) and on
     TEST2's bus (7.15 µm, +1.56 fF). The stub extracts at about 0.21 fF/µm to VSS.
   - Result: line error 0.031 / 0.032 / 0.031 fF at tt / ss_cold / ff_hot. This is below the
     schematic's 0.209 fF, because the pads also make up the pull-down's share.
   - The pads trim the wiring as Magic's extraction models it. An error of 20 % in that wire
     model would leave about 0.3 fF.

8. **TV1.a on the shield mesh (design failure).** The first redraw failed the kit's DRC with
   4 × TV1.a (TopVia1 width 0.42 µm).
   - Cause: the TopVia1 cuts on the vertical shield lines sat at a centre off the 5 nm grid
     (y = 38.2625 µm), and each edge was snapped on its own, so the cut was drawn 0.415 or
     0.425 µm wide.
   - Fix: snap the centre first. DRC is clean.

Attempts on the line error (layout, extracted; at tt unless noted):

| # | change | TEST0–1 / 1–2 / 0–2 (fF) | line (fF) |
|---|---|---|---|
| 0 | first cut (as found) | 1.30 / 2.27 / 0.26 | 3.949 (all corners) |
| 1 | TopMetal1 VSS mesh (gaps 4.7 / 6.65 µm), VSS Metal3 line between the middle trunks, TEST2 bus at the top, TEST1 jog at the bottom, slices at the column pitch, SENSE strap at the foot, bit-node riser between pull-down and TG | 0.0014 / 0 / 0 | 0.579 (k = 5); DRC failed, TV1.a (item 8) |
| 2 | Metal4 ratio pads, 8 µm each (calibration) | 0.0014 / 0 / 0 | not simulated; +1.65 / +1.74 fF to VSS |
| 3 | pads 6.9 µm (TEST1) and 7.15 µm (TEST2); TV1 centres on the grid | 0.0014 / 0 / 0 | 0.031 / 0.032 / 0.031 at tt / ss_cold / ff_hot; SIGNOFF PASS |

### Extracted wiring after the redraw (capacitance only, from signoff's pex; 96.21 fF in all)

| net | total (fF) | to VSS | to VDDA | to SENSE | to the other bit nodes | other |
|---|---|---|---|---|---|---|
| SENSE | 8.19 | 3.93 | 1.28 | — | ctest0 0.47, ctest1 0.51, ctest2 0.56 | VDDD 0.87, TEST0/1/2 0.18/0.19/0.02, TEST0B/1B/2B 0.07/0.07/0.04 |
| ctest0 (1 unit) | 11.03 | 9.82 | 0.52 | 0.47 | ctest1 0.0014 | TEST0B 0.16, TEST0 0.04, VDDD 0.02 |
| ctest1 (2 units) | 21.54 | 20.15 (incl. pad) | 0.65 | 0.51 | ctest0 0.0014 | TEST1B 0.16, TEST1 0.04, VDDD 0.02 |
| ctest2 (4 units) | 42.35 | 41.06 (incl. pad) | 0.48 | 0.56 | — | TEST2B 0.17, TEST2 0.06, VDDD 0.02 |

- Before the pads, the bit nodes' capacitance to VSS was 9.82, 18.73 and 39.50 fF, that is
  9.82, 9.37 and 9.87 fF a unit.
- SENSE–VDDD (0.87 fF) is the SENSE strap over the VDDD rail: a static net, so it is part of
  C_T(0) and is trimmed out.
- The TGs' and pull-downs' junction capacitances are in the extracted devices (ad/as/pd/ps),
  not in this table.

Whole circuit and rows:

9. **The test rows from the trim runs, the fault from the short bench.** The TEST sweep rides
   in bench `trim` at 20 pF only, seven cycles a corner, against three more whole-circuit
   runs with searches of their own: after the fresh +0 pF sample at the code found (k = 0),
   TEST 1 … 7 upward, one code a cycle, then TEST back to 0 with the 1 pF step. Upward, each
   sample from k = 1 carries the same memory of one code's change (item 9 of "Whole circuit":
   0.4 to 0.5 % of it, about 0.1 mV), and none of the 1 pF step. A downward sweep after the
   1 pF step was tried, so that bench `gain` could stop after two samples on a falling gain:
   k = 7 then follows a smaller change (−1 pF + C_T(7)) than k = 6 … 1 do, and the unequal
   memory bowed the eight codes (`trim` at tt, 20 pF: test_inl 0.076 % FS against 0.014 %
   upward in the clean-clone run of commit 8c1aeda); it was not kept. The planted
   test-bank fault (TEST bits wired in reverse at the top level) keeps code 7 at seven units,
   so `test_step` cannot see it; `test_inl` would, but a fault reruns its row at every
   corner, three trim runs with searches (about 1,100 s of CPU). It is aimed instead at
   `test_inl_typical`, the same sweep on bench `gain` at the nominal code at tt (one run,
   seven more cycles in the bench that `gain_typical` already runs).
10. **The whole circuit's TEST INL was 0.40 % FS on the first drawn bank** (`signoff sim
    signoff/improx.toml trim --corner tt --at cx=20p`, 2026-12-24, extracted leaves, first
    cut of the bank: test_inl 0.4025 % FS, test_step −1.06 %; the same run on the schematic:
    0.0207 % FS and −0.04 %). Cause: the bank's own 3.95 fF from its line (item 4), 0.39 %
    of the 1 pF full scale. Fix: the redraw of items 6 and 7; the rows' figures are in the
    datasheet's "Figures".
11. **The test step's design value follows the MIM corner only in part.** The drawn C_T(7)
    is 874.9 fF of MIM and 76.8 fF of wiring and junctions that no MIM corner moves
    (C_T(7) − C_T(0) = 951.8 / 1038.0 / 865.5 fF at tt / ss_cold / ff_hot on the bank alone).
    A fixed design ratio would carry that −0.8 / +0.9 % into `test_step` on top of the
    chain's own gain error (about −1.9 % at ss_cold, where the whole circuit's gain is
    169.5 against 172.7 mV/pF from A), leaving 0.3 % of the ±3 % row. The design value is
    therefore taken at the run's MIM corner from the two parts (`improx/fit.py`,
    `test_step_design`: 0.1586 / 0.1575 / 0.1601).
12. **The pre-trim offset's spread grew with the test bank in the netlist** (row
    offset_pretrim, 10 samples at tt: 11.8 … 87.9 fF at mean ± 3σ in the clean-clone run of
    commit ca0c922, against 17.1 … 67.9 fF in that of f1370eb; σ 12.7 against 8.5 fF). The
    bank's own devices are off in that run, but they take their place in the order of the
    mismatch draws, so every later device draws anew and the ten samples are another ten.
    The mean moved by +7 fF: the off bank adds 11.2 fF to SENSE, and the mean of ten draws
    itself moves by about σ/√10 = 4 fF. The 100 ns step cap is not the cause: the same ten samples with the 20 ns
    cap (`signoff sim signoff/improx.toml offset --corner tt --samples 10`, 2026-12-24) read
    11.78 … 87.88 fF. Inside the ±150 fF row; no change.

## The macro: improx_core drawn whole

The macro (`layout/improx_core.py`) places the six leaves' GDS as `make layout` builds them,
the drivers as kit cells in one row, and draws every join. Runs: `signoff run
signoff/improx_core.toml --only drc,lvs` after each change of the script (16 to 23 s);
`python3 benches/antenna.py improx_core` (6 s).

1. **Floor plan.** The plan's packing put balbank on top of its column; it went to the
   bottom instead, under dda and bias, so that its TRIM and RANGE lines (Metal3 stubs on
   its lower edge) reach the macro's lower edge in 10 µm, with no long logic line on a
   gate; the test bank's TEST lines run 12 to 55 µm to the left edge. The drivers' row sits
   under csa1_core, whose control lines run along its lower edge: each line is met from
   below at its first tap by a Metal3 rise from a channel of Metal2 levels, one a line.
   Outline 428.0 × 300.5 µm (128,614 µm², `improx_core.area_um2`), within 5 % of the
   plan's 130,000 µm².
2. **Where a join may land on a leaf.** The leaves were drawn alone, with their ports
   labelled where the nets lie, most of them inside. Each join ends on a shape of its net
   inside the leaf, at a point where a via stack up to the join's metal clears every
   other shape of the leaf by the kit's spacing; the points were found on the leaves' GDS
   with a scratch script (not kept: it chooses nothing at build time) and are written in
   the macro's script in leaf coordinates. Failures on the way, each from LVS or DRC of the
   macro:
   - X at csa1_core: the first TopVia1 stood at x 90 under C_SP11, where only the MIM's own
     plate lies, not its bottom plate's tab (LVS: "port X lacks ... cap_cmim bottom
     plate"). The bounding box of the merged Metal5 had been taken for the tab. Fix: on
     the tab itself, x 94.5.
   - X at csa2: the TopVia2 stood beside the strap of C_AMP2's top plate (the merged
     TopMetal1's box again). Fix: on the strap, x 45.5.
   - OUT2 at csa2: the stack stood below the OUT2 rail. Fix: on the rail's rise to C_AMP2's
     bottom plate.
   - IB2 at csa2: the stack's Metal3 pad overlapped a drain's Metal3 (LVS: IB2 and PDAB
     split and merged). Fix: x 20.5.
   - In the drivers' row, the input via on each pair's first inverter's A pin and the via
     on its Y pin lay 0.11 µm apart on Metal2 (DRC M2.b, 22 places). Fix: the net from its
     Y pin to the next cell's A pin on Metal1 across the cells' joint.
   - The row's VSS stacks first stood on cells, where the input rises on Metal2 (LVS: P1I
     and VALIDI on the substrate). Fix: the rails drawn out beyond the row's ends, the
     stacks there.
   - After the leaves changed (the dda's pair and MIM row, TRIM0, csa1_core's antenna
     ring), only the dda's FB gate bar had moved under a join (it ends at x 80.23, not
     84.23); the FB–VOUT join now starts at 80.
3. **The kit's per-metal nofill layers corrupt Magic's extraction.** With the nofill
   datatypes of Activ, GatPoly and every metal drawn over the matched parts, LVS first
   found 13 extra NMOS in balbank's switch row: Magic reads Activ.nofill (1/23) as an
   obstruction on the active plane, and devices under it are extracted wrongly. With
   Activ and GatPoly nofill kept off the transistors, LVS matched, but the joins' capacitance
   fell: X 13.95 fF in the macro against 48.81 fF without the layers, OUT2 19.98 against
   35.33 fF, BAL 31.6 against 217.7 fF (Magic takes each metal's nofill as an obstruction on
   that metal's plane, which shields what lies below it). Fix: NoMetFiller (160/0), which
   the kit's filler takes as exclusion on every metal (`sg13g2_filler_Metal.lym`,
   `sg13g2_filler_TopMetal.lym`), and Magic reads as a fill block with no part in
   extraction; with it, every join's capacitance equals that of the macro with no fill
   exclusion at all (X 48.81 fF, OUT2 35.33 fF). Activ and GatPoly nofill stay, only where
   no transistor lies.
4. **Top-level wiring** (`python3 -m improx.wiring`: each join's capacitance in the macro's
   flat extraction less the leaves' own, Magic's capacitance only): the first draw gave X
   15.33 fF against its 15 fF budget. Of it, 3.0 fF was X's TopMetal2 over C_SP11's top
   plate, 2.6 fF over csa2's C_C plate, and 2.6 fF to VDDA, whose TopMetal2 to csa2 ran
   beside X's. Fix: X crosses the gap above csa1_core and rises over C_AMP2, whose top
   plate is X itself and shields its bottom plate; csa2's VDDA comes from above; the test
   bank's VDDA no longer runs in that gap. The first VOUT route ran on TopMetal2 over the
   bias's VCM capacitor (10.3 fF between VOUT and VCM); it now runs over the bias's
   devices, clear of the capacitor. The final table is item 6.
5. **Timing of the macro, before the rest** (2026-12-24, this machine, other runs beside):
   `signoff extract signoff/improx_core.toml improx_core` took 4.1 s (3.8 s of CPU; 1271
   capacitors and 682 devices in the flat netlist, against 940 and 573 in the leaves'
   extractions with the drivers as kit subcircuits). Bench `whole` at tt, the same
   trim search and samples (338 µs simulated) on both at once: 285.6 s of CPU on the
   extracted leaves (commit 8550592), 324.1 s on the extracted macro, 13.5 % more a CDS
   cycle. The macro's own row, `core_step` (the macro alone, no sequencer, 5.25 CDS cycles
   from release): 54 s of CPU at tt, about 10 s a cycle against about 30 s in `whole`,
   where the bench clock's edges set most time points (item 19 of "CI time").
6. **Top-level wiring as drawn** (`python3 -m improx.wiring` on the extractions of the
   leaves and the macro as `make layout` builds them at commit bf7c5ba, `signoff extract`,
   capacitance only; the stand-ins of `stab_csa2` and `stab_dda` carry X, OUT2 and VOUT from
   this table):

   | join | top level (fF) | macro (fF) | leaves (fF) | budget (fF) |
   |---|---|---|---|---|
   | X | 11.81 | 45.28 | 33.48 | 15 |
   | OUT2 | 8.64 | 34.91 | 26.27 | 30 |
   | VCM | 107.94 | 158.27 | 50.33 | 150 |
   | VOUT | 18.21 | 33.77 | 15.57 | - |
   | SENSE | 9.72 | 21.89 | 12.17 | - |
   | BAL | 20.93 | 217.78 | 196.85 | - |

   VCM's 108 fF is mostly its TopMetal1 run over csa2 and its Metal5 runs along the channels
   to three leaves; it is a 200 kΩ source with 10 pF on it, so this moves its time constant
   by 1 %. The VCM branches run beside no phase line over their length, but they are not
   shielded on both sides as the plan asked (the channels left room for one line each):
   not done, stated here.
7. **The view of the whole-circuit rows.** Every whole-circuit bench lists `improx_core`
   alone; the run folder of `signoff sim signoff/improx.toml whole --corner tt` holds
   `cells.spice` with one subcircuit, `improx_core`, headed "extracted by Magic" (1977
   lines), and signoff reads the rows "met", not "met on the schematic".

## CI time

The aim: `.ci/run` on a clean clone in at most 1500 s of wall time on 8 cores and 9000 s of
CPU, against 1936 to 2186 s and 10,346 s of CPU for the schematic alone. The whole-circuit
transients take almost all of it (about 30 s of CPU a CDS cycle at tt with gear and
reltol = 1e-4, over 400 cycles in all benches and corners). Each attempt, measured:

1. **The transient step cap** (bench `steptrial`, a scratch command bench: code 63 set at tt,
   release, three held samples at +0 pF and two at +1 pF, 7.2 cycles; schematic): a cap of
   20, 50, 100 and 200 ns took 211, 200, 193 and 199 s, with the same held values to 1 uV.
   The cap is not what limits the step: 71 % of the time points lie within 3 % of a tick of
   a bench clock edge (about 33 points an edge, rising or falling), whatever the cap. Kept
   at 20 ns; no time gained.
2. **A smoother bench clock** (scratch deck of the same bench, 140 us from release, gear,
   reltol = 1e-3): 20 ns clock edges took 106 s against 79 s with 5 ns (cause not
   measured); a sine clock with no breakpoints took 66 s with 2.4 times fewer points, each
   costing more. Not kept: the bench clock keeps its real 5 ns edges, for 17 % at most.
3. **The integration tolerance** (same scratch deck; held VOUT at 138 us against gear and
   reltol = 1e-4): gear 1e-4 131 s; gear 5e-4 87 s (-5 uV); gear 1e-3 79 s (-15 uV); trap
   1e-4 102 s; trap 1e-3 68 s (-21 uV); tighter abstol, vntol and chgtol 154 s; trtol = 14
   103 s. Then `steptrial` at every corner (codes 63, 45, 86 at tt, ss_cold, ff_hot):
   gear 1e-4 211 / 226 / 220 s, gear 1e-3 145 / 168 / 156 s, trap 1e-3 127 / 142 / 149 s,
   each span within 0.02 mV of the others (198.31, 170.87, 232.0 mV). Kept: gear with
   reltol = 1e-3 (ngspice's default), 1.35 to 1.46 times faster; trap was faster still but
   gear is what has kept SG13G2's devices out of 'timestep too small' here.
4. **The planted fault aimed at a short bench**: `s2_s4_swapped` reran `whole` at tt (trim
   search, 16 cycles, 452 s). It now fails the project's row `gain_typical` (bench `gain`:
   the nominal code at tt, release and two held samples, four cycles), where the swap shows
   as a negative gain.
5. **Wake-up records of 5 cycles** (167 us after release, past the 150 us limit) in place of
   8, for both releases of `wakeup`.
6. **The two configurations side by side** (`make signoff`): `signoff/csa1_core.toml` (DRC,
   LVS, extraction, its row and the layout fault, under a minute) runs beside
   `signoff/improx.toml`, each into its own log; neither skips the other when it fails.
7. **A trim search that finishes on a line** (`improx/trim.py`): the sign-only binary
   search took 8 readings and one or two more near the end; it now decides on signs until a
   positive and a negative reading lie within 10 codes (every code between them inside the
   linear range), then takes the next code from the line between them: 6 readings in each
   of the 9 `trim` runs of the first clean-clone run below (5 to 6 in the pytest cases).
   A reading's size alone is never trusted: a clipped output is not monotonic (`trim` at
   ss_cold, cx = 17 pF: code 80, 6.8 pF out of balance, read -424 mV; code 40, 2.4 pF out,
   -450 mV).
8. **Measured, first clean-clone run** (`.ci/run`, 2026-12-23, 8 cores, extracted core, with
   items 1 to 7 and the +0 pF sample taken from the search's cycle): 1310 s of wall time,
   7530 s of CPU (user and system); `signoff/improx.toml` spec 1207 s, its fault 98 s.
   Seconds of each bench summed over its runs (from the run folders' file times): trim 1999,
   inl 1679 (four runs with the row inl_ff_low_supply), wakeup 1423, offset 1250, whole 694,
   power 121, pd 114, gain 101, the decks 51. The +0 pF sample is read in a fresh cycle
   again ("Whole circuit", item 8), one cycle more in 15 runs.
9. **Measured, second clean-clone run** (the same with that fresh cycle, 2026-12-23):
   1421 s of wall time, 8162 s of CPU; spec 1310 s, fault 105 s; trim 2188, inl 1926,
   wakeup 1475, offset 1201, whole 879, power 126, pd 114, gain 92, the decks 59. Within
   the 1500 s and 9000 s aimed at, with little room.
10. **The same commit's figures, another day's speed**: two more clean-clone runs with only
    comments and docs changed gave 1408 s / 7696 s and then 1664 s / 9281 s, every figure
    identical and every bench about 20 % slower in the second (trim 2594, inl 2118, wakeup
    1618, offset 1396, whole 967): the machine's speed moves the CPU time by a fifth, so the
    9000 s aim needs room below it.
11. **About one reading fewer a search and one cycle fewer an offset sample**: the trim search takes the
    first held sample after release (at the nominal code, 64) as its first decision instead
    of reading code 80 (pytest cases: 4 to 6 readings after it, against 5 to 6); `offset`
    takes the second cycle after release as its +0 pF sample instead of the third (the two
    differed by 3 uV at tt in `steptrial`, 0.015 fF).
12. **Measured, last clean-clone run** (with item 11, 2026-12-23): 1501 s of wall time,
    7978 s of CPU; spec 1361 s, fault 134 s; trim 2157 (4 to 6 readings after the first
    sample in the nine runs), inl 1932, wakeup 1471, offset 1101, whole 771, power 130, pd
    122, gain 103, the decks 50. At the 1500 s aim and within the 9000 s one, on a day when
    the fault's bench took 134 s against 105 s before (item 10).
13. **With the model, the flow and their faults** (aims now 30 minutes of wall time and
    10,800 s of CPU on 8 cores): `.ci/run` on a clean clone of commit 8cad94d, 2026-12-23:
    1750 s of wall time, 8421 s of CPU; spec 1282 s, faults 462 s. The faults were the
    longest step after the rows: signoff ran the model fault's three corners two at a time,
    each a whole bench `model` (about 210 s: block runs 50 s, the model in Icarus 45 s, the
    whole circuit's four cycles about 100 s, one after another). Attempt: the whole
    circuit's transient in its own ngspice process beside the block runs and the model
    (`signoff sim ... model --corner tt`: 118 s of wall time against about 210 s, 219 s of
    CPU, figures unchanged). Measured, `.ci/run` on a clean clone of commit 350e3a0,
    2026-12-23: 1445 s of wall time, 7938 s of CPU; spec 1235 s, faults 205 s (the model
    fault's three corners about 105 s each); every printed figure equal to the run before.

14. **The extracted csa2, dda and bias slowed every whole-circuit transient about 2.3
    times** (`.ci/run` on a clean clone of commit 921bd7d, 8 cores, the machine shared
    with other runs: bench inl over 15 minutes of CPU a run, against about 7 on the
    extracted core; the run had not finished after 35 minutes). That run still held the
    kit antenna diodes of the core ("csa1_core layout", item 7), which stall a transient.
15. **Measured without them, every leaf extracted** (`.ci/run` on a clean clone of commit
    e0d0924, 2026-12-23, 8 cores): about 2420 s of wall time to its end, where it failed
    on offset_pretrim ("Drawn bank: balbank", item 6), so the script stopped before it
    printed its CPU time; `signoff/improx.toml` spec 2036 s, faults 354 s.
    Each whole-circuit run took about 1.7 times its time on the extracted core alone
    (`whole` about 450 s, `inl` 760 s, `wakeup` 725 s a run), and the fourth `inl` run
    (the row inl_ff_low_supply) started last and ran alone for its last ten minutes.
    Where the time goes, bench `whole` at tt, six runs at once, each with one leaf back on
    its schematic (`signoff sim` of copies of `signoff/improx.toml`, user CPU): every leaf
    extracted 378 s; csa1_core schematic 292 s, balbank 326 s, bias 343 s, dda 338 s, csa2
    360 s. So the extracted leaves cost 86, 52, 35, 40 and 18 s, no one leaf the cause;
    the extra time points come with every leaf's coupling capacitance. The floating nets
    in the extracted dda, bias and csa2 (Rfloat, 1e15 ohm) are the bodies of the rhigh
    resistors (49 fF to VSS in the DDA's degeneration): not a slip of the drawing.
16. **ngspice ran every whole-circuit transient at trtol = 1** (its log: "Reducing trtol to
    1 for xspice 'A' devices"): with any XSPICE device in the circuit, here the sequencer's
    d_cosim, ngspice lowers the truncation-error tolerance of the whole analog circuit from
    its default 7 to 1, so every `.options trtol` of item 3 was overridden and had no
    effect. The control variable `xtrtol` keeps the analog default ("Override trtol to 7").
    Bench `whole` at tt, every leaf extracted, two runs at once beside a running CI: trtol
    1 382 s of user CPU, xtrtol = 7 276 s (28 % less); held v0 0.606759 / 0.606770 V, v1
    0.803908 / 0.803902 V, span 197.150 / 197.132 mV (0.09 fF apart), ripple 0.4128 /
    0.4131 % FS. Kept: `set xtrtol=7` before each whole-circuit transient
    (`improx/frontend.py`).
17. **Measured, both ways, on clean clones** (`.ci/run`, 2026-12-23, 8 cores, every leaf
    extracted, all six configurations SIGNOFF PASS): commit efcf59b (trtol 1) 2315 s of
    wall time, 12,766 s of CPU, spec 2038 s, faults 261 s; commit f1370eb (xtrtol = 7)
    1562 s, 8605 s of CPU, spec 1310 s, faults 235 s. Every figure of the two runs, row by
    row and corner by corner, agrees within 0.02 mV of span, 0.07 fF of offset (trimmed and
    pre-trim), 0.005 % FS of INL (inl_ff_low_supply 0.0427 / 0.0474), 0.006 % FS of ripple,
    0.003 us of wake-up and 0.001 % of model gain; the drawn leaves' own rows are equal.
    Seconds of each bench summed over its runs (f1370eb): trim 2180, inl 1724, wakeup 1223,
    offset 898, whole 766, model 506, gain 123, power 113, pd 108. Within the 30-minute and
    10,800 s aims.
18. **The production test mode took CI past both aims** (`.ci/run` on a clean clone of
    commit 8c1aeda, 2026-12-24, 8 cores, all seven configurations SIGNOFF PASS: 1848 s of wall
    time, 11,105 s of CPU; spec 1545 s, faults 283 s). Added: the TEST sweep in the three
    trim runs at 20 pF (506 / 470 / 503 s against 273 / 265 / 262 s at 17 pF), seven cycles
    in bench `gain` and in both faults that rerun it (306 s), the test bank's block run in
    bench `model`. The wall time's tail is `inl_ff_low_supply` (494 s), a project row that
    starts only once every row of the lock has been dispatched (at 1040 s). One CDS cycle
    of the whole circuit cost about 25 s of CPU, nearly all of it in the transient (a
    replay of bench `gain`'s ngspice commands with each command timed: 0.3 s a tick; `meas`
    and `alter` under 0.01 s). Its time points: about 61 a tick, about 35 of them at the two
    clock edges (each pulse corner is a breakpoint, after which the step restarts small) and
    about 26 between them, where the step sat at the 20 ns cap: with ngspice's analog trtol
    restored (item 16), the cap, not the truncation error, set the step there, unlike in
    the trials of item 3. Tried: (a) KLU (`.options klu`), bench `gain` at tt: 308 s against
    288 s, no gain, not kept; (b) a 100 ns cap: bench `gain` at tt 247 s against 301 s
    (held v0 0.60896 / 0.60896 V, v1 0.80603 / 0.80601 V, test INL 0.052 / 0.051 % FS), bench
    `trim` at tt, 20 pF, 349 s against 427 s (offset 44.98 / 45.07 fF, gain 0.19716 /
    0.19713 mV/fF, the eight test codes within 0.02 mV), kept (`improx/frontend.py`); (c) the
    TEST sweep downward after the 1 pF step, so that `gain` stops after two samples on a
    falling gain: it bowed the eight codes (section "Test bank", item 9), not kept.

19. **The macro adds 13.5 % a CDS cycle** (item 5 of "The macro"). A digital bench clock
    was tried to take it back: CLK reaches only the sequencer, a digital block outside the
    macro, so the bench gave d_cosim its clock from an XSPICE d_osc, with RST_N and PD still
    through adc_bridge. Bench `whole` at tt on the extracted macro took 94 s of CPU against
    324 s (2.4 % of the span apart: 198.13 against 197.33 mV from a search that ended one code
    away), but at ss_cold two runs of `whole` out of two ended in ngspice's "Error: time
    reversal (7.2656e-05->7.264557119e-05) in Icarus Shim VPI!", once with CI's settings and
    once with reltol 1e-4 and trtol 1: XSPICE evaluates d_cosim at an event on a time point
    that the analog step may later reject, and Icarus cannot go back. The bench clock's
    analog edges put a time point just before each event, where the steps are small; no
    CI run has met that error with them. Not kept: the bench keeps its analog clock.

20. **The bench clock's pin load set a third of the time points.** CLK reached the
    sequencer's adc_bridge through the bench's 1 kΩ into 1 pF, as the other logic inputs do:
    after each of the pulse's four corners a tick the solver followed that 1 ns time constant
    from a small step up. CLK reaches nothing but the sequencer's input, so the bench now
    drives it straight from its 5 ns-edge source (`improx/frontend.py`). Bench `whole` at tt
    on the extracted macro, both at once: 290 s of CPU with the pin load, 193 s without (33 %
    less), the held values the same within 10 µV (v0 0.60955 / 0.60955 V, v1 0.80766 /
    0.80765 V, span 198.12 / 198.11 mV, memory 0 / 0.0019 %). Kept.

21. **CI's numerical settings against tight ones, on the macro** (bench `whole` at ss_cold,
    extracted macro, commit bf7c5ba, both at once): CI's settings (gear, reltol 1e-3, the
    analog trtol 7 through xtrtol, step cap 100 ns) took 173 s of CPU; reltol 1e-4 and trtol 1
    (xtrtol 1) took 319 s. The same search (code 47 at the end), and the held values equal to
    10 µV: v0 0.57883 / 0.57883 V, v1 0.74943 / 0.74943 V, v2 0.74945 / 0.74945 V, span
    170.59 / 170.59 mV; memory 0.015 / 0.016 %; VOUT's ripple over a cycle, a peak-to-peak of
    the waveform between samples, 0.222 / 0.241 % FS (its row's limit is 1 %). Kept: CI's
    settings.

## Crossings (outside CI)

`make crossings` runs `stab_csa1`, `stab_csa2`, `stab_dda`, `ota1_op`, `pd`, `noise` and
`whole` at six crossings of the specified ranges beyond the CI corners: ss at 1.26 V and
-20 C with wcs passives, ff at 1.14 V and 70 C with bcs, and ss with bcs and ff with wcs,
each at both ends of supply and temperature (headroom is least at 1.14 V and -20 C; gm,
leakage and the resistors' shift go the other way). In the run of 2026-12-23 (csa1_core
extracted, the other cells schematic; table in the generated report "Crossings") every
row that judges those benches was met at every crossing, before and after the one mend
below (item 1: a weakness that no row judged).

1. **OTA1's open-loop gain at OUT1 = VCM -+ 0.25 V fell to 44.6 dB at ff, 1.14 V, 70 C,
   bcs** (`ota1_op` at crossing ff_hot_lv, figure a0_swing_db; 56.2 dB at ff_hot, 58.6 dB at
   ss_cold). No row judges it; the INL it brings was 0.14 % FS (scratch `signoff sim` of
   `inl` at ff_hot_lv on the schematic, against 0.040 % at ff_hot), inside the 1 % row.
   Cause: the self-cascode replicas set the sinks' and sources' drain voltages too high when
   hot: V(NR), the VDS of M10, is 0.27-0.30 V at 70 C (0.22 V at -20 C: the triode bottom
   MB5's resistance rises with temperature) and M4's VSD is 0.23 V, so at 1.14 V the NMOS
   cascode M8 keeps 52 mV at OUT1 = 0.32 V and the PMOS cascode M6 96 mV at OUT1 = 0.82 V.
   Fix: MB5 0.7/4 -> 1.2/4 um and MB8 1.8/2 -> 3/2 um (tried first in a scratch copy of the
   schematic: `inl` at ff_hot_lv 0.031 % FS), in the schematic and the layout script
   (`signoff run signoff/csa1_core.toml`: DRC 0, LVS match). On the extracted core
   (`signoff sim` of `ota1_op`): least swing gain 54.6 dB at ff_hot_lv, 61.3 / 60.2 / 61.5 dB
   at tt / ss_cold / ff_hot (57.8 / 58.6 / 56.2 before); sat_margin_mv 230.1 / 156.3 /
   301.9 mV; `stab_csa1` 68.0 / 72.7 / 63.1 deg. The case stays as the project's row
   `inl_ff_low_supply` (row inl at ff_hot narrowed to 1.14 V).

Split supplies: `make crossings` also runs `whole` and `pd` with VDDA and VDDD 120 mV apart in
both directions at ff, 70 °C, bcs (ff_hot_a126_d114, ff_hot_a114_d126). It also runs `pd`
alone with VDDA 60 and 90 mV above VDDD (ff_hot_a126_d120, ff_hot_a126_d117). Figures are in
the datasheet's "Power-down". With VDDA 120 mV above VDDD, power-down current is 251.8 nA,
which misses the 200 nA stretch only; every other row that those benches judge was met. The
allowance VDDA − VDDD ≤ 60 mV comes from 185.1 nA at +60 mV. `benches/crossings.py --only A,B`
runs some crossings alone into OUT/only.md without touching docs/crossings.md. `--jobs` and
`--out` set the runs at once and the folder.

## Real-number model

The model (`rtl/improx_model.sv`) and its parameters from the block runs of bench `model`
(`benches/model.py`; the fits in `improx/model.py`). Development runs: `signoff sim
signoff/improx.toml model --corner C -j1`, 2026-12-23, extracted core. Items 3 to 5 were
met while building the model, its runner and the self-checking bench around it.

1. **The model's INL at ff_hot read 0.054 % FS at the 11 points of bench inl, against the
   transistors' 0.013 %** (first form of the CSA1 fit: nine levels of charge over -+0.9 pC,
   the cubic forced through OUT1 = OUT1(q = 0)). Two causes, both in the fit and not in the
   circuit: (a) at ff_hot OUT1 drifts by -3.4 mV over the 5 us integration with no charge
   (SUM1's leakage at 70 C), and the fit without a constant took that drift for a bow, a2 =
   -0.0062 against -0.0005 V/pC^2 with a constant term (a drift common to Ph2 and Ph4
   cancels in the held difference, and so do even terms); (b) the levels reached OUT1 =
   VCM -+ 0.33 V, where the folded cascode compresses, and the cubic carried that
   compression into the range of use (a3 = 0.0020 V/pC^3). Fix: the fit has a constant term,
   which goes into o1_rst (OUT1's level at the reading with no charge), and the deck's 13
   levels span -+0.75 pC, what a phase delivers for 1 pF plus a trimmed offset at ff_hot:
   a3 = 0.0007 V/pC^3; the model's INL at ff_hot 0.020 % at the 11 points (0.025 % over the
   1001), gain error +0.111 %.
2. **The model's one-second record restates its inputs** (bench model at tt / ss_cold / ff_hot,
   2026-12-24, on the extracted leaves: record 0.549 / 0.604 / 0.498 fF rms; predicted from the
   parameter file alone, 0.540 / 0.620 / 0.514 fF; row noise's `.noise` estimate of the same
   densities, 0.534 / 0.609 / 0.507 fF). Cause: it is built that way. The OU components are scaled
   to the `.noise` CDS-weighted variance, sig_amp, sig_rst and sig_hold are the integrated densities,
   and the kT/C term is a formula, so the record's rms is a function of the parameter file
   (`record_noise_predicted` in improx/model.py: the white terms over 30, the OU part with its
   correlation from sample to sample). The noise terms are not block runs either: they come from the
   whole core's `.noise` (improx_core with its top-level joins). Said plainly: the record shows the
   model's sampling, CDS and averaging, and nothing independent of the estimate. What holds it to
   its terms: a doubled term moves the record by what the prediction says. Scratch records of 30,000
   held samples from the tt parameter file, one term's variance doubled at a time (noise_ff_1s,
   base 0.549 fF): sig_hold² ×2 gives 0.601 fF (+0.051; predicted +0.048), sig_amp² ×2 gives 0.609
   (+0.060; +0.061), sig_rst² ×2 gives 0.634 (+0.084; +0.079), and every fl_sig² ×2 gives 0.598
   (+0.049; +0.054). tests/test_model.py checks the Python that builds the terms (`noise_params`,
   `record_noise_predicted`): each doubled term raises the predicted variance by exactly its share.
   The OTA1 part is one Ornstein-Uhlenbeck process a decade from 1 Hz to 100 MHz (non-negative
   least squares), scaled to the density's CDS-weighted variance (item 7).
3. **Icarus 13 and SystemVerilog strings and `$isunknown`**: `$isunknown` on a concatenation
   of ports returned 1 with every input known (in a function or an initial block), so the
   model stopped at PDA's fall; fix: reduction XOR against 1'bx. `getc` is not supported
   (index the string), "\r" compared equal to "r" (which cut the name o1_rst; compare bytes
   10 and 13), `case` on a string stopped the run with a %cmp/u width error (if/else), and
   `.len()` on an element of a string array was wrong (names from a function).
4. **The 30,000-sample noise run took 53 s at first**, 32 s of it the sequencer and its
   clock; VCM advanced as a state (one exp an edge) brought it to 42 s on an idle machine
   (44 to 55 s in the development runs beside other work).
5. **The held sample two ticks after S21 opens is 1.7e-4 of a step short in the first cycle
   after it** (tau3 = 0.3 us in the bench's design values): VOUT follows OUT2 while S21 is
   closed, and OUT2 is itself still settling at tick 58. Model behaviour, as in the
   transistors (a held sample carries 0.4 to 0.5 % of the change since the cycle before,
   "Whole circuit", item 9); the self-checking bench's tolerance is built from these terms.
6. **The planted fault that moves the model** is a driver-pair slip at the top level (AMP's
   true drive on both gates of its transmission gate). The model's block runs drive
   csa1_core's pins from the bench and never see it; on the whole circuit the AMP gate is
   on through its PMOS while S2 and S4 sample, and the gain falls to 0.00012 mV/fF at tt
   (scratch `signoff sim` of `gain` in a patched copy), so `model_gain` leaves its band.

7. **The model fault gave no value at tt and ss_cold instead of failing its row** (`.ci/run`
   on a clean clone, 2026-12-23, first run with the model: "ou fit: CDS variance 2.37e-07
   against 2.65e-07 V^2"). The fault also reaches the noise deck, which runs on improx_core
   with its top-level joins: with A1 and A2 joined while S2 and S4 sample, OUT1's density
   changed shape, and the OU fit in relative error missed the CDS-weighted variance by 11 %,
   over the 10 % the fit allowed, so the bench stopped. At ff_hot it ran and failed the row
   (gain_err_pct +116,544 %). Cause: a fit in relative error spends itself on the decades
   that carry no variance. Fix: the fit weighs each point's share of the CDS-weighted
   variance (with a light relative term for the shape), then scales the components to the
   density's CDS variance, and refuses a fit more than 30 % off before the scale (the
   development runs' densities: 0.96 to 1.03 before the scale; the faulted one 0.995).
8. **The logic fault gave no value instead of failing seq_bench** (same run): with failures
   counted, both Icarus benches ended on `$fatal`, and signoff took the "FATAL" line for a
   crash of the bench, though benches/seq_tb.sh printed "failures = 4084". Fix: the benches
   end on `$finish` after printing their count (the count is the figure); `$fatal` is left
   for what stops a bench itself (a missing parameter file, an unknown input).
9. **The model's INL stands above the transistors' at ss_cold and ff_hot** (same run, 11
   points: model 0.010 / 0.041 / 0.020 % FS against bench inl's 0.018 / 0.021 / 0.013 % FS;
   both far inside 1 %). At ss_cold the model's bow comes mostly from the DDA's fitted
   curvature (c2 = -0.014 1/V against +0.002 at tt); whether the DDA block run, read 1.04 us
   after S21 opens with OUT2 from a 10 kohm source, bows more than the DDA does in the whole
   circuit was not traced. Left as it is: the rows hold both, and the figures stand side by
   side in the datasheet.
10. **OUT1's clip levels were design values (VCM ∓ 0.3 V)**, though the csa1 block run has OUT1's own
    swing. The run's ±0.75 pC stays inside the range of use (VCM ∓ 0.25 V at typical C_AMP1) and
    never reaches clipping. Fix: `model_csa1.sp` gains two periods at +2.5 and −2.5 pC, where OUT1
    stops; out1_lo and out1_hi are OUT1 read there. The fit refuses levels that still follow the
    charge (more than 0.9 of a1 · 2.5 pC from the reset level) or that lie inside the fitted levels.
    Read: 0.018 / 1.144 V at tt, 0.022 / 1.088 V at ss_cold, 0.014 / 1.200 V at ff_hot. These are the
    ends of an overdriven folded cascode, close to the rails, not the end of its linear range. Between
    ±0.75 pC and those levels the model extrapolates the cubic. Nothing the model prints goes there
    (the 1 fF sweep and the TEST sweep at k = 7 stay within the fitted ±0.75 pC).
11. **The fits' tests passed a slip of a factor 2 or a sign in several parameters.** tau2 ×2,
    tau3 ×2, cbal0 ×2, a flipped c0 or a3, `model_gain` without its factor 2, and `estimate()` with
    G_AMP = 1 or the kT/C variance ×4 all passed. Cause: those values had no known-answer check (tau2,
    tau3, c0, a3, model_gain and estimate() were never compared with a number), or only a loose one.
    Fix: every fitted parameter, `model_gain` and `estimate()` has a known-answer test, in both signs
    where a sign can slip. Each slip was put into a scratch copy of improx/ by hand, and pytest was
    run on tests/test_model.py and tests/test_noise.py; no slip was left in the tree. Each of these
    33 slips is caught:
    tau1, tau2, tau3, a1, b1, c1, vcm, tau_vcm, cbal0, cbal_lsb, out1_lo, out1_hi, ct_k, the test
    bank's unit, sig_*, the OU components ×2; a2, a3, o1_rst, b0, b2, b3, o2_rst, c0, c2, c3 with
    the sign flipped; `model_gain` without its 2; `estimate()` with G_AMP = 1, with the kT/C
    variance ×4, with Ph2 and Ph4 summed rather than averaged, or over 15 samples rather than 30;
    and `record_noise_predicted` with the kT/C ×4 or without b1 on the OU part.
12. **pytest's `approx` passed any capacitance, however wrong.** The first mutation run passed
    cbal_lsb ×2, the test bank's unit ×2 and the prediction's kT/C ×4. Cause: `pytest.approx` adds an
    absolute tolerance of 1e-12 by default, and that tolerance is larger than every capacitance in
    F and every noise figure in F rms. The older `input_referred` test compared 9e-17 F with that
    margin as well. Fix: both test files use `approx` with no absolute tolerance unless a test
    gives one.
13. **Test bank in the model.** The model takes C_X + C_T(k), with ct_0 … ct_7 taken code by code
    from the test bank's own deck on the bank alone, by charge. They are not reduced to an offset
    and a unit: a bank whose bits slip is modelled as measured. With TEST0 and TEST2 exchanged in a
    scratch copy of the tt parameter file (the first drawn bank's), the model's TEST INL goes from
    0.399 % to 36.8 % FS and its step stays as it was. From the bank's block run in the
    clean-clone run of commit ca0c922 (the bank as redrawn): C_T(0) = 11.2 fF (the off bank on
    SENSE), C_T(7) − C_T(0) = 951.8 / 1038.0 / 865.5 fF and largest distance from the line 0.031 /
    0.032 / 0.031 fF at tt / ss_cold / ff_hot; the model's TEST sweep 0.008 / 0.031 / 0.011 % FS
    of INL and −1.30 / −1.90 / −0.69 % of step against the design value. The sequencer-and-model bench runs TEST 0 … 7
    and back to 0 at design values (k × 125 fF), one cycle a code. Each code is checked against
    VCM + A (C_X + C_T(k) − C_bal), with the bench's settling tolerance. Two model slips made in
    scratch copies each gave four or more counted failures: the TEST bits indexed in reverse, and
    TEST not added to SENSE.

## VDDA-step sensitivity (bench vstep, outside CI)

1. **The held output moves by -15.1 fF per mV of VDDA step on Ph3 at tt, not the plan's
   "about 20 fF per mV"** (`signoff sim signoff/improx.toml vstep --corner C -j1`,
   2026-12-23, extracted core: -15.1 / -14.0 / -15.5 fF/mV at tt / ss_cold / ff_hot; +12.7
   / +11.9 / +13.4 fF/mV for a step on Ph1). Causes: the plan's C_X dV is right as a charge
   (20 fC per mV), but the signal is VDDA times the imbalance, so referred to the input it
   is C_bal dV / VDDA = 16.7 fF/mV at 1.2 V; a step on Ph3 moves the bank's charge while the
   electrode sits on VSS, so it reads negative, and one on Ph1 positive; VCM follows VDDA/2
   with its time constant (2.4 us at tt with the 2 x 470 kohm divider of that run) and has
   not come back when S4 opens (0.041 dV) or is still high when S22 opens inside Ph1
   (0.456 dV, a scratch run reading VCM, not kept): with those the charge estimate gives
   -15.3 and +12.9 fF/mV, within 2 % of the bench. No change to the
   circuit; the datasheet gives the figure and what it means for supply ripple.
2. **bench wakeup's two records overwrote one waveform file** (FrontEnd.waveform writes by
   vector name): no figure depended on it; the bench writes both records into its own
   wakeup_vout.csv for the plot.
3. **The datasheet quoted figures that no kept record held, and described the divider
   before it was redrawn** (2 × 470 kΩ, 235 kΩ, τ 2.4 µs; the drawn bias has 2 × 400 kΩ,
   τ 2.0 µs at tt). `make vstep` ran its three corners with no exit code kept and wrote
   nothing. Fix: the target keeps each run's exit code, stops if one failed, and ends
   with `python3 -m improx.vstep_record`, which writes the VDDA-step record (its first line
   names the run folders, the commit, the date and the view read from the netlist that the
   run simulated) and the same table into the datasheet between its vstep markers; a
   missing, doubled or unreadable figure, or a corner missing, stops it.

## Sequencer through the OpenROAD flow (bench seq_flow)

Met while building `flow/`:

1. At the fast corner the flow's hold repair inserted one hold buffer on the path from the
   state flop cyc to S21 (17 repair buffers in all); final hold slack 0.13 ns, which sets
   both slack figures (the worst setup slack, ~260 ns, is set by the loose budget on the
   asynchronous inputs). Without the 5 % derate the fast hold slack was 0.138 ns, so the
   derate is applied.
2. With only the inputs' activity set, OpenSTA gave the logic no switching (2.63 uW, clock
   and flops alone); the power figure uses a global activity of 0.1 a clock period with
   RST_N and PD held.
3. A number check in the first script used `expr STRING : REGEX` with a group, which
   returns the group's text, so an integer slack was refused; fixed (grep -Ex) before any
   figure was kept. The flow's DRC report is empty when routing is clean, so the count is
   read only after the report exists and the routing log says routing completed.
4. **Reports that gave a figure without being read** (a review of the bench: a routing DRC
   report with a line the script did not count, e.g. `Short: Metal2 ...`, gave
   route_violations = 0; a SPEF cut to 1 of its 145 nets and an SDC naming a port that does
   not exist both gave passing slack). Fix: every line of the DRC report must be a
   `violation type:` entry or one of its indented srcs, comment and bbox lines; each timing
   session runs `report_parasitic_annotation -report_unannotated` and fails on any
   unannotated or partly annotated driver but outputs with no net (the three clock-tree
   dummy loads clkload0-2, whose outputs the flow leaves unconnected); any line with
   "warning" in a timing log fails. Each of the three cases above was run by hand on a
   copy of the script that reuses a finished flow (not kept as a test): "unparsed line 1"
   and a failure; "144 unannotated" drivers and a failure; `[WARNING STA-0366] port 'NOPORT'
   not found` and a failure. The real flow gives the same five figures as before.

