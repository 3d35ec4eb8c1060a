* improx_core: the IMPROX front end as the one macro that a chip integrator places
* (layout/improx_core.py): every analog leaf, the test bank, the switch drivers and every
* join between them. No estimated wire loads: the joins are drawn, and the macro's
* extraction carries them.
*
* The sequencer (rtl/sequencer.sv, a digital block from flow/) sits outside the macro; its
* logic outputs come in on the *I pins, TEST0-2, TRIM0-5 and RANGE0-1 are static levels.
* The loop-break pairs of the leaves are joined here: SUM1-INN1 (csa1_core), X-INN2 (csa2),
* VOUT-FB (dda). SUM1, OUT1, X, OUT2 and VCM are ports for the noise and AC decks only:
* in the layout they are labels where the nets lie (test-only, not pins on the edge).
*
* Switch drivers: kit standard cells on VDDD in one row (drivers_pair4, drivers_pair2).
* Each logic input XI (from the sequencer, 0 / VDDD) gives X = XI and XB = not XI for the
* transmission gates (X to the NMOS gates, XB to the PMOS gates).
* A pair is: XI -> inv_1 -> a -> inv_N -> X, and a -> inv_1 -> b -> inv_N -> XB.
* X and XB leave equal inv_N cells, each driven by an equal inv_1, so their edges have
* the same slope. XB's path has one more light inv_1 (inverter chains cannot give a true
* and a complement output from the same number of stages); X's slower PMOS-driven rise
* takes up that delay, so X rising and XB falling cross within 0.1 ns. The complement is
* never taken from the loaded X line, which would lag by a whole loaded edge.
* Loads: bridge rail and bridge-to-SUM1 switches (P1, P3, P24) two TGs of up to ~20 um per
* device, ~0.2-0.4 pF with wiring; sampling, reset and hold switches a few um, ~0.1-0.3 pF;
* PDA/PDAB the power-down switches of four blocks and their lines. Edges: inv_4 into
* 0.4 pF and inv_2 into 0.3 pF give 0.4-1.3 ns (10-90 %), far inside the 521 ns tick
* between every pair. Power: 12 pulses per 30 kHz cycle on X and XB at ~0.3 pF each:
* 2 x 0.3 pF x VDDD^2 x 12 x 30 kHz ~ 0.3 uW plus leakage, against a 5 uW budget.

.subckt drivers_pair4 VDDD VSS XI X XB
XUA a XI VDDD VSS sg13g2_inv_1   ; input stage: one inv_1 load on the sequencer output
XUB b a VDDD VSS sg13g2_inv_1    ; complement pre-driver, same cell as the input stage
XUX X a VDDD VSS sg13g2_inv_4    ; X: 4.5/3.0 um devices, ~1 kohm into 0.4 pF at tt
XUXB XB b VDDD VSS sg13g2_inv_4  ; XB: same cell as X, so the edges match
.ends drivers_pair4

* One pair with inv_2 final stages: light gate loads (few-um switches, up to ~0.3 pF).
.subckt drivers_pair2 VDDD VSS XI X XB
XUA a XI VDDD VSS sg13g2_inv_1   ; input stage: one inv_1 load on the sequencer output
XUB b a VDDD VSS sg13g2_inv_1    ; complement pre-driver, same cell as the input stage
XUX X a VDDD VSS sg13g2_inv_2    ; X: 2.2/1.5 um devices, ~2 kohm into 0.3 pF at tt
XUXB XB b VDDD VSS sg13g2_inv_2  ; XB: same cell as X, so the edges match
.ends drivers_pair2

.subckt improx_core VDDA VDDD VSS SENSE VOUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ RANGE0 RANGE1 TEST0 TEST1 TEST2 P1I P3I P24I S2I S4I AMPI R1I R2I S21I S22I PDAI VALIDI VALID
+ SUM1 OUT1 X OUT2 VCM
* the drivers' row: bridge pairs with inv_4 final stages, the rest with inv_2
XDP1 VDDD VSS P1I P1 P1B drivers_pair4      ; bridge rail switches, Ph1
XDP3 VDDD VSS P3I P3 P3B drivers_pair4      ; bridge rail switches, Ph3
XDP24 VDDD VSS P24I P24 P24B drivers_pair4  ; bridge to SUM1, Ph2/Ph4
XDS2 VDDD VSS S2I S2 S2B drivers_pair2      ; sampler onto C_SP12
XDS4 VDDD VSS S4I S4 S4B drivers_pair2      ; sampler onto C_SP11
XDAMP VDDD VSS AMPI AMP AMPB drivers_pair2  ; amplification phase switch
XDR1 VDDD VSS R1I R1 R1B drivers_pair2      ; RST1
XDR2 VDDD VSS R2I R2 R2B drivers_pair2      ; RST2
XDS21 VDDD VSS S21I S21 S21B drivers_pair2  ; hold sampler S21
XDS22 VDDD VSS S22I S22 S22B drivers_pair2  ; OUT2 reset-level sampler S22
XDPDA VDDD VSS PDAI PDA PDAB drivers_pair2  ; power-down switches of four blocks
XUV VALID VALIDI VDDD VSS sg13g2_buf_2      ; VALID out: one cell input on the sequencer
* the leaves
XBIAS VDDA VSS IBIAS VCM IB1 IB2 IB3 PDA PDAB bias
XBAL VDDA VDDD VSS BAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RANGE0 RANGE1 balbank
XTST VDDA VDDD VSS SENSE TEST0 TEST1 TEST2 testbank
XCSA1 VDDA VSS SENSE BAL VCM SUM1 SUM1 OUT1 X IB1 PDA PDAB P1 P1B P3 P3B P24 P24B
+ R1 R1B S2 S2B S4 S4B AMP AMPB csa1_core
XCSA2 VDDA VSS X X OUT2 VCM IB2 PDA PDAB R2 R2B csa2
XDDA VDDA VSS OUT2 VOUT VOUT VCM IB3 PDA PDAB S21 S21B S22 S22B dda
.ends improx_core
