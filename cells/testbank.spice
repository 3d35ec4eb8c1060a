* testbank: production test capacitors on SENSE, C_T = k x 125 fF, k = 4 TEST2 + 2 TEST1 + TEST0 (0..875 fF of MIM;
* as drawn with its wiring C_T(7) - C_T(0) = 951.8 fF at tt, bench testbank_caps on the extracted bank)
*
* SENSE          the electrode node, to the SENSE half of the H-bridge in csa1_core
* TEST2..TEST0   binary 500, 250, 125 fF; static logic levels on VDDD, changed between a held sample and
*                the next Ph1, as TRIM is
*
* Each bit is the balancing bank's bit cell on the SENSE side: grounded cap_cmim (top plate on the bit node,
* bottom plate on VSS) behind a transmission gate to SENSE; a pull-down holds the node at VSS when the bit is
* off, so an off bit carries no charge from phase to phase. An enabled bit's node swings with SENSE, so its
* wiring and the TG's junctions add to C_T. An off bit adds its TG's junction and overlap capacitance to SENSE
* (a few fF, trimmed out with the electrode) and leaks SENSE to VSS equally in Ph2 and Ph4 (SENSE at VCM, the
* node at VSS), which the CDS difference cancels. No static current: the TGs and pull-downs are all off or
* carry no DC, the inverters are CMOS.
* Unit: 125 fF squares of 9.075 um (1.5 fF/um^2 x 82.36 um^2 + 0.04 fF/um x 36.3 um = 124.99 fF), the same
* shape for every bit so the ratios hold over the MIM corner.
* Bit TGs: n = p width, minimum length (an off TG is a leakage path from SENSE, as in the bank). Width in
* proportion to the bit's capacitance, 0.3 um per 125 fF: R_on at ~VCM and ss_cold ~48 kohm um gives
* tau ~20 ns per bit, settled to 1e-5 in 0.25 us of a 6.25 us phase, behind SENSE's own ~70 ns.
* The complements are the kit's sg13g2_inv_1 cells on VDDD, as in the balancing bank.
*
.subckt testbank VDDA VDDD VSS SENSE TEST0 TEST1 TEST2

*** TEST0: 125 fF = 1 unit; TG 0.3u/0.3u
XITEST0 TEST0B TEST0 VDDD VSS sg13g2_inv_1                  ; complement for the PMOS gate and the pull-down
XTTEST0N SENSE TEST0  CTEST0 VSS  sg13_lv_nmos w=0.3u l=0.13u   ; TG NMOS: 0.3 um per 125 fF, tau ~20 ns at ss_cold
XTTEST0P SENSE TEST0B CTEST0 VDDA sg13_lv_pmos w=0.3u l=0.13u   ; TG PMOS: 0.3 um per 125 fF, tau ~20 ns at ss_cold
XDTEST0  CTEST0 TEST0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; pull-down when off (minimum size: leakage path)
XCTEST0_0 CTEST0 VSS cap_cmim w=9.075u l=9.075u

*** TEST1: 250 fF = 2 units; TG 0.6u/0.6u
XITEST1 TEST1B TEST1 VDDD VSS sg13g2_inv_1                  ; complement for the PMOS gate and the pull-down
XTTEST1N SENSE TEST1  CTEST1 VSS  sg13_lv_nmos w=0.6u l=0.13u   ; TG NMOS: 0.3 um per 125 fF, tau ~20 ns at ss_cold
XTTEST1P SENSE TEST1B CTEST1 VDDA sg13_lv_pmos w=0.6u l=0.13u   ; TG PMOS: 0.3 um per 125 fF, tau ~20 ns at ss_cold
XDTEST1  CTEST1 TEST1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; pull-down when off (minimum size: leakage path)
XCTEST1_0 CTEST1 VSS cap_cmim w=9.075u l=9.075u
XCTEST1_1 CTEST1 VSS cap_cmim w=9.075u l=9.075u

*** TEST2: 500 fF = 4 units; TG 1.2u/1.2u
XITEST2 TEST2B TEST2 VDDD VSS sg13g2_inv_1                  ; complement for the PMOS gate and the pull-down
XTTEST2N SENSE TEST2  CTEST2 VSS  sg13_lv_nmos w=1.2u l=0.13u   ; TG NMOS: 0.3 um per 125 fF, tau ~20 ns at ss_cold
XTTEST2P SENSE TEST2B CTEST2 VDDA sg13_lv_pmos w=1.2u l=0.13u   ; TG PMOS: 0.3 um per 125 fF, tau ~20 ns at ss_cold
XDTEST2  CTEST2 TEST2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u    ; pull-down when off (minimum size: leakage path)
XCTEST2_0 CTEST2 VSS cap_cmim w=9.075u l=9.075u
XCTEST2_1 CTEST2 VSS cap_cmim w=9.075u l=9.075u
XCTEST2_2 CTEST2 VSS cap_cmim w=9.075u l=9.075u
XCTEST2_3 CTEST2 VSS cap_cmim w=9.075u l=9.075u

.ends testbank
