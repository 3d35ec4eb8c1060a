* IMPROX top level: the leaves joined, with the three loop-break port pairs closed by
* wires (SUM1-INN1, X-INN2, VOUT-FB). Not a listed cell: decks .include this file.
*
* improx_core: every analog leaf, the test bank and the switch drivers; the sequencer's
* logic outputs come in on the *I pins; TEST0-TEST2 are static levels like TRIM and RANGE.
* SUM1, OUT1, X, OUT2 and VCM are brought out for the noise and
* AC decks only (no pin of the IP).
.subckt improx_core VDDA VDDD VSS SENSE VOUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ RANGE0 RANGE1 TEST0 TEST1 TEST2 P1I P3I P24I S2I S4I AMPI R1I R2I S21I S22I PDAI VALIDI VALID
+ SUM1 OUT1 X OUT2 VCM
XDRV VDDD VSS P1I P3I P24I S2I S4I AMPI R1I R2I S21I S22I PDAI VALIDI
+ P1 P1B P3 P3B P24 P24B S2 S2B S4 S4B AMP AMPB R1 R1B R2 R2B S21 S21B S22 S22B PDA PDAB
+ VALID drivers
XBIAS VDDA VSS IBIAS VCM IB1 IB2 IB3 PDA PDAB bias
XBAL VDDA VDDD VSS BAL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RANGE0 RANGE1 balbank
XTST VDDA VDDD VSS SENSE TEST0 TEST1 TEST2 testbank
XCSA1 VDDA VSS SENSE BAL VCM SUM1 SUM1 OUT1 X IB1 PDA PDAB P1 P1B P3 P3B P24 P24B
+ R1 R1B S2 S2B S4 S4B AMP AMPB csa1_core
XCSA2 VDDA VSS X X OUT2 VCM IB2 PDA PDAB R2 R2B csa2
XDDA VDDA VSS OUT2 VOUT VOUT VCM IB3 PDA PDAB S21 S21B S22 S22B dda
* estimated wire loads between leaves (routing across the floor plan, ~100 um each)
XW1 SENSE VSS cparasitic c=60f
XW2 BAL VSS cparasitic c=60f
XW3 X VSS cparasitic c=15f
XW4 OUT2 VSS cparasitic c=20f
XW5 VOUT VSS cparasitic c=30f
XW6 VCM VSS cparasitic c=40f
.ends improx_core

* improx: the IP as a user sees it. The sequencer (rtl/sequencer.sv) acts through
* seq_logic (ngspice d_cosim with Icarus) ahead of the transistor-level drivers.
.include cells/seq_logic.spice
.subckt improx VDDA VDDD VSS SENSE VOUT IBIAS CLK RST_N PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ TRIM5 RANGE0 RANGE1 TEST0 TEST1 TEST2 VALID
XSEQ VDDD VSS CLK RST_N PD P1I P3I P24I S2I S4I AMPI R1I R2I S21I S22I PDAI VALIDI seq_logic
XCORE VDDA VDDD VSS SENSE VOUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RANGE0 RANGE1
+ TEST0 TEST1 TEST2 P1I P3I P24I S2I S4I AMPI R1I R2I S21I S22I PDAI VALIDI VALID SUM1 OUT1 X OUT2 VCM
+ improx_core
.ends improx
