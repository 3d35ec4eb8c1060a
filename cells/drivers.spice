* drivers: switch drivers of IMPROX, kit standard cells at transistor level on VDDD.
*
* Each logic input XI (from the sequencer, 0 / VDDD) gives X = XI and XB = not XI for the
* transmission gates (X to the NMOS gates, XB to the PMOS gates), VALID is buffered out.
* A pair is: XI -> inv_1 -> a -> inv_N -> X, and a -> inv_1 -> b -> inv_N -> XB.
* X and XB leave equal inv_N cells, each driven by an equal inv_1, so their edges have
* the same slope. XB's path has one more light inv_1 (inverter chains cannot give a true
* and a complement output from the same number of stages); X's slower PMOS-driven rise
* takes up that delay, so X rising and XB falling cross within 0.1 ns. The complement is
* never taken from the loaded X line, which would lag by a whole loaded edge.
*
* Loads (per line, X or XB, to be confirmed by the blocks): bridge rail and bridge-to-SUM1
* switches (P1, P3, P24) two TGs of up to ~20 um per device, ~0.2-0.4 pF with wiring;
* sampling, reset and hold switches a few um, ~0.1-0.3 pF; PDA/PDAB the power-down
* switches of four blocks, ~0.2-0.3 pF of mostly wire.
* Power: 12 pulses per 30 kHz cycle on X and XB at ~0.3 pF each: 2 x 0.3 pF x VDDD^2 x 12
* x 30 kHz ~ 0.3 uW plus leakage, against a 5 uW budget (0.36-0.61 uW simulated over
* tt, ss_cold, ff_hot with 0.4 / 0.3 pF bench loads). Edges: inv_4 into 0.4 pF and inv_2
* into 0.3 pF give 0.4-1.3 ns (10-90 %), far inside the 521 ns tick between every pair;
* X/XB crossings within 0.1 ns.
*
* Ports: supplies VDDD VSS; inputs P1I P3I P24I S2I S4I AMPI R1I R2I S21I S22I PDAI
* VALIDI; outputs the pairs P1/P1B ... PDA/PDAB and VALID.

* One pair with inv_4 final stages: heavy gate loads (bridge switches, up to ~0.4 pF).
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

.subckt drivers VDDD VSS P1I P3I P24I S2I S4I AMPI R1I R2I S21I S22I PDAI VALIDI
+ P1 P1B P3 P3B P24 P24B S2 S2B S4 S4B AMP AMPB R1 R1B R2 R2B S21 S21B S22 S22B PDA PDAB VALID

* Bridge: rail switches and bridge to SUM1, the widest gates.
XDP1 VDDD VSS P1I P1 P1B drivers_pair4
XDP3 VDDD VSS P3I P3 P3B drivers_pair4
XDP24 VDDD VSS P24I P24 P24B drivers_pair4
* Samplers, AMP, resets and hold switches: a few um each.
XDS2 VDDD VSS S2I S2 S2B drivers_pair2
XDS4 VDDD VSS S4I S4 S4B drivers_pair2
XDAMP VDDD VSS AMPI AMP AMPB drivers_pair2
XDR1 VDDD VSS R1I R1 R1B drivers_pair2
XDR2 VDDD VSS R2I R2 R2B drivers_pair2
XDS21 VDDD VSS S21I S21 S21B drivers_pair2
XDS22 VDDD VSS S22I S22 S22B drivers_pair2
* Power-down: the small switches of four blocks and their wiring.
XDPDA VDDD VSS PDAI PDA PDAB drivers_pair2
* VALID to the digital side.
XUV VALID VALIDI VDDD VSS sg13g2_buf_2  ; buffered flag, one cell input on the sequencer

* Estimated wire loads of the lines from the drivers to the blocks.
XCW1 P1 VSS cparasitic c=20f
XCW2 P1B VSS cparasitic c=20f
XCW3 P3 VSS cparasitic c=20f
XCW4 P3B VSS cparasitic c=20f
XCW5 P24 VSS cparasitic c=20f
XCW6 P24B VSS cparasitic c=20f
XCW7 S2 VSS cparasitic c=20f
XCW8 S2B VSS cparasitic c=20f
XCW9 S4 VSS cparasitic c=20f
XCW10 S4B VSS cparasitic c=20f
XCW11 AMP VSS cparasitic c=20f
XCW12 AMPB VSS cparasitic c=20f
XCW13 R1 VSS cparasitic c=20f
XCW14 R1B VSS cparasitic c=20f
XCW15 R2 VSS cparasitic c=20f
XCW16 R2B VSS cparasitic c=20f
XCW17 S21 VSS cparasitic c=20f
XCW18 S21B VSS cparasitic c=20f
XCW19 S22 VSS cparasitic c=20f
XCW20 S22B VSS cparasitic c=20f
XCW21 PDA VSS cparasitic c=40f
XCW22 PDAB VSS cparasitic c=40f
XCW23 VALID VSS cparasitic c=20f

.ends drivers
