* balbank: balancing capacitor bank on BAL, C_bal = 13.6 pF + n x 0.1 pF at BAL, n = 32*RANGE + TRIM (0..159)
*
* BAL            bank node, to the H-bridge in csa1_core (BAL-VSS on Ph1, BAL-VDDA on Ph3, BAL-SUM1 on Ph2/Ph4)
* TRIM5..TRIM0   binary 3.2 .. 0.1 pF     RANGE1, RANGE0   6.4, 3.2 pF     static logic levels on VDDD
*
* C_fix is always on BAL. Each switched bit is grounded cap_cmim (top plate on the bit node, bottom plate on
* VSS) behind a transmission gate to BAL; when the bit is off a pull-down holds its node at VSS, so an off
* bit carries no charge from phase to phase. Complements come from kit inverters on VDDD.
* Unit caps: TRIM bits are repeated 100 fF squares (8.11 um: 1.5 fF/um^2 x area + 0.08 fF/um x edge =
* 99.95 fF), TRIM0's one unit 7.79 um (92.3 fF: its MIM plus its wiring is half of TRIM1's); RANGE
* bits and C_fix are repeated 800 fF squares (23.04 um, 799.9 fF = 8 units), so a RANGE step equals
* 32 TRIM units over the MIM corners to ~0.1 % (the edge term does not scale): monotonic in n.
* Bit TGs: n = p width, minimum length. An off bit's NMOS sits at VGS = 0 with VCM across it in Ph2/Ph4
* and leaks out of SUM1 (L = 0.3 um: 3.6 nA/um at ff_hot; minimum length: 0.6 nA/um), so the gates are
* short and small. Worst R_on (at ~VCM, ss_cold) ~48 kohm um: widths give each bit tau <= 160 ns, which
* settles in a 6.25 us phase (0.01 % in 1.5 us).
* Drawn (layout/balbank.py): the extraction adds each bit's wiring, and a TRIM unit carries ~2.5x the
* wiring per fF of a RANGE unit (plate edge, strap and trunk over 100 fF, not 800 fF): bits 0-4 hold
* ~130 fF more than RANGE0. Each RANGE unit gets it back as wiring, a Metal4 plate under its bottom
* plate, so the RANGE carries hold at both MIM corners (bench bank_steps); the unit sizes stay as here.
* The complements are the kit's sg13g2_inv_1 cells, placed as drawn (LVS matches them).
*
.subckt balbank VDDA VDDD VSS BAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RANGE0 RANGE1

*** C_fix, always on BAL: 13.0 pF drawn = 16 x 800 fF + 2 x 100 fF. The drawn bank's own wiring adds ~0.55 pF
* at BAL with RANGE1 on (BAL's straps and trunks, the RANGE units' plates; whole circuit on the extracted bank:
* offset at n = 64 -554 fF with 17 x 800 fF), so C_bal at BAL stays 13.6 pF + n x 0.1 pF and n = 64 balances 20 pF.
XCF00 BAL VSS cap_cmim w=23.04u l=23.04u
XCF01 BAL VSS cap_cmim w=23.04u l=23.04u
XCF02 BAL VSS cap_cmim w=23.04u l=23.04u
XCF03 BAL VSS cap_cmim w=23.04u l=23.04u
XCF04 BAL VSS cap_cmim w=23.04u l=23.04u
XCF05 BAL VSS cap_cmim w=23.04u l=23.04u
XCF06 BAL VSS cap_cmim w=23.04u l=23.04u
XCF07 BAL VSS cap_cmim w=23.04u l=23.04u
XCF08 BAL VSS cap_cmim w=23.04u l=23.04u
XCF09 BAL VSS cap_cmim w=23.04u l=23.04u
XCF10 BAL VSS cap_cmim w=23.04u l=23.04u
XCF11 BAL VSS cap_cmim w=23.04u l=23.04u
XCF12 BAL VSS cap_cmim w=23.04u l=23.04u
XCF13 BAL VSS cap_cmim w=23.04u l=23.04u
XCF14 BAL VSS cap_cmim w=23.04u l=23.04u
XCF15 BAL VSS cap_cmim w=23.04u l=23.04u
XCF16 BAL VSS cap_cmim w=8.11u l=8.11u                   ; 100 fF units: two ring places of the TRIM array
XCF17 BAL VSS cap_cmim w=8.11u l=8.11u

*** TRIM0: 0.1 pF = 1 x 92.3 fF + its own switch, bus and trunk; TG 0.3u/0.3u: tau ~16 ns at ss_cold
XITRIM0 TRIM0B TRIM0 VDDD VSS sg13g2_inv_1               ; complement for the PMOS gate and the pull-down
XTTRIM0N BAL TRIM0  CTRIM0 VSS  sg13_lv_nmos w=0.3u l=0.13u
XTTRIM0P BAL TRIM0B CTRIM0 VDDA sg13_lv_pmos w=0.3u l=0.13u
XDTRIM0  CTRIM0 TRIM0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; pull-down when off (minimum length: leakage path)
XCTRIM0_00 CTRIM0 VSS cap_cmim w=7.79u l=7.79u   ; 92.3 fF, not 100: a switch, bus and trunk for one unit, not two, add 7.6 fF over half of TRIM1's

*** TRIM1: 0.2 pF = 2 x 100 fF; TG 0.3u/0.3u: tau ~32 ns at ss_cold
XITRIM1 TRIM1B TRIM1 VDDD VSS sg13g2_inv_1               ; complement for the PMOS gate and the pull-down
XTTRIM1N BAL TRIM1  CTRIM1 VSS  sg13_lv_nmos w=0.3u l=0.13u
XTTRIM1P BAL TRIM1B CTRIM1 VDDA sg13_lv_pmos w=0.3u l=0.13u
XDTRIM1  CTRIM1 TRIM1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; pull-down when off (minimum length: leakage path)
XCTRIM1_00 CTRIM1 VSS cap_cmim w=8.11u l=8.11u
XCTRIM1_01 CTRIM1 VSS cap_cmim w=8.11u l=8.11u

*** TRIM2: 0.4 pF = 4 x 100 fF; TG 0.3u/0.3u: tau ~64 ns at ss_cold
XITRIM2 TRIM2B TRIM2 VDDD VSS sg13g2_inv_1               ; complement for the PMOS gate and the pull-down
XTTRIM2N BAL TRIM2  CTRIM2 VSS  sg13_lv_nmos w=0.3u l=0.13u
XTTRIM2P BAL TRIM2B CTRIM2 VDDA sg13_lv_pmos w=0.3u l=0.13u
XDTRIM2  CTRIM2 TRIM2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; pull-down when off (minimum length: leakage path)
XCTRIM2_00 CTRIM2 VSS cap_cmim w=8.11u l=8.11u
XCTRIM2_01 CTRIM2 VSS cap_cmim w=8.11u l=8.11u
XCTRIM2_02 CTRIM2 VSS cap_cmim w=8.11u l=8.11u
XCTRIM2_03 CTRIM2 VSS cap_cmim w=8.11u l=8.11u

*** TRIM3: 0.8 pF = 8 x 100 fF; TG 0.3u/0.3u: tau ~128 ns at ss_cold
XITRIM3 TRIM3B TRIM3 VDDD VSS sg13g2_inv_1               ; complement for the PMOS gate and the pull-down
XTTRIM3N BAL TRIM3  CTRIM3 VSS  sg13_lv_nmos w=0.3u l=0.13u
XTTRIM3P BAL TRIM3B CTRIM3 VDDA sg13_lv_pmos w=0.3u l=0.13u
XDTRIM3  CTRIM3 TRIM3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; pull-down when off (minimum length: leakage path)
XCTRIM3_00 CTRIM3 VSS cap_cmim w=8.11u l=8.11u
XCTRIM3_01 CTRIM3 VSS cap_cmim w=8.11u l=8.11u
XCTRIM3_02 CTRIM3 VSS cap_cmim w=8.11u l=8.11u
XCTRIM3_03 CTRIM3 VSS cap_cmim w=8.11u l=8.11u
XCTRIM3_04 CTRIM3 VSS cap_cmim w=8.11u l=8.11u
XCTRIM3_05 CTRIM3 VSS cap_cmim w=8.11u l=8.11u
XCTRIM3_06 CTRIM3 VSS cap_cmim w=8.11u l=8.11u
XCTRIM3_07 CTRIM3 VSS cap_cmim w=8.11u l=8.11u

*** TRIM4: 1.6 pF = 16 x 100 fF; TG 0.5u/0.5u: tau ~154 ns at ss_cold
XITRIM4 TRIM4B TRIM4 VDDD VSS sg13g2_inv_1               ; complement for the PMOS gate and the pull-down
XTTRIM4N BAL TRIM4  CTRIM4 VSS  sg13_lv_nmos w=0.5u l=0.13u
XTTRIM4P BAL TRIM4B CTRIM4 VDDA sg13_lv_pmos w=0.5u l=0.13u
XDTRIM4  CTRIM4 TRIM4B VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; pull-down when off (minimum length: leakage path)
XCTRIM4_00 CTRIM4 VSS cap_cmim w=8.11u l=8.11u
XCTRIM4_01 CTRIM4 VSS cap_cmim w=8.11u l=8.11u
XCTRIM4_02 CTRIM4 VSS cap_cmim w=8.11u l=8.11u
XCTRIM4_03 CTRIM4 VSS cap_cmim w=8.11u l=8.11u
XCTRIM4_04 CTRIM4 VSS cap_cmim w=8.11u l=8.11u
XCTRIM4_05 CTRIM4 VSS cap_cmim w=8.11u l=8.11u
XCTRIM4_06 CTRIM4 VSS cap_cmim w=8.11u l=8.11u
XCTRIM4_07 CTRIM4 VSS cap_cmim w=8.11u l=8.11u
XCTRIM4_08 CTRIM4 VSS cap_cmim w=8.11u l=8.11u
XCTRIM4_09 CTRIM4 VSS cap_cmim w=8.11u l=8.11u
XCTRIM4_10 CTRIM4 VSS cap_cmim w=8.11u l=8.11u
XCTRIM4_11 CTRIM4 VSS cap_cmim w=8.11u l=8.11u
XCTRIM4_12 CTRIM4 VSS cap_cmim w=8.11u l=8.11u
XCTRIM4_13 CTRIM4 VSS cap_cmim w=8.11u l=8.11u
XCTRIM4_14 CTRIM4 VSS cap_cmim w=8.11u l=8.11u
XCTRIM4_15 CTRIM4 VSS cap_cmim w=8.11u l=8.11u

*** TRIM5: 3.2 pF = 32 x 100 fF; TG 1u/1u: tau ~154 ns at ss_cold
XITRIM5 TRIM5B TRIM5 VDDD VSS sg13g2_inv_1               ; complement for the PMOS gate and the pull-down
XTTRIM5N BAL TRIM5  CTRIM5 VSS  sg13_lv_nmos w=1u l=0.13u
XTTRIM5P BAL TRIM5B CTRIM5 VDDA sg13_lv_pmos w=1u l=0.13u
XDTRIM5  CTRIM5 TRIM5B VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; pull-down when off (minimum length: leakage path)
XCTRIM5_00 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_01 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_02 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_03 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_04 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_05 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_06 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_07 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_08 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_09 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_10 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_11 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_12 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_13 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_14 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_15 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_16 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_17 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_18 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_19 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_20 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_21 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_22 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_23 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_24 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_25 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_26 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_27 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_28 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_29 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_30 CTRIM5 VSS cap_cmim w=8.11u l=8.11u
XCTRIM5_31 CTRIM5 VSS cap_cmim w=8.11u l=8.11u

*** RANGE0: 3.2 pF = 4 x 800 fF; TG 1u/1u: tau ~154 ns at ss_cold
XIRANGE0 RANGE0B RANGE0 VDDD VSS sg13g2_inv_1               ; complement for the PMOS gate and the pull-down
XTRANGE0N BAL RANGE0  CRANGE0 VSS  sg13_lv_nmos w=1u l=0.13u
XTRANGE0P BAL RANGE0B CRANGE0 VDDA sg13_lv_pmos w=1u l=0.13u
XDRANGE0  CRANGE0 RANGE0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; pull-down when off (minimum length: leakage path)
XCRANGE0_00 CRANGE0 VSS cap_cmim w=23.04u l=23.04u
XCRANGE0_01 CRANGE0 VSS cap_cmim w=23.04u l=23.04u
XCRANGE0_02 CRANGE0 VSS cap_cmim w=23.04u l=23.04u
XCRANGE0_03 CRANGE0 VSS cap_cmim w=23.04u l=23.04u

*** RANGE1: 6.4 pF = 8 x 800 fF; TG 2u/2u: tau ~154 ns at ss_cold
XIRANGE1 RANGE1B RANGE1 VDDD VSS sg13g2_inv_1               ; complement for the PMOS gate and the pull-down
XTRANGE1N BAL RANGE1  CRANGE1 VSS  sg13_lv_nmos w=2u l=0.13u
XTRANGE1P BAL RANGE1B CRANGE1 VDDA sg13_lv_pmos w=2u l=0.13u
XDRANGE1  CRANGE1 RANGE1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; pull-down when off (minimum length: leakage path)
XCRANGE1_00 CRANGE1 VSS cap_cmim w=23.04u l=23.04u
XCRANGE1_01 CRANGE1 VSS cap_cmim w=23.04u l=23.04u
XCRANGE1_02 CRANGE1 VSS cap_cmim w=23.04u l=23.04u
XCRANGE1_03 CRANGE1 VSS cap_cmim w=23.04u l=23.04u
XCRANGE1_04 CRANGE1 VSS cap_cmim w=23.04u l=23.04u
XCRANGE1_05 CRANGE1 VSS cap_cmim w=23.04u l=23.04u
XCRANGE1_06 CRANGE1 VSS cap_cmim w=23.04u l=23.04u
XCRANGE1_07 CRANGE1 VSS cap_cmim w=23.04u l=23.04u

.ends balbank
