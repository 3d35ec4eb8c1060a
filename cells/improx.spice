* IMPROX top level: the macro improx_core (cells/improx_core.spice, drawn as
* layout/improx_core.py) and the sequencer. Not a listed cell: decks .include this file after
* the netlist of improx_core that signoff gives them (its flat extraction, or with
* --schematic its schematic and the leaves').
*
* improx: the IP as a user sees it. The sequencer (rtl/sequencer.sv, a digital block from
* flow/, outside the macro) acts through seq_logic (ngspice d_cosim with Icarus) on the
* macro's logic pins P1I .. VALIDI. SUM1, OUT1, X, OUT2 and VCM are the macro's test-only
* pins (labels where the nets lie), left open here.
.include cells/seq_logic.spice
.subckt improx VDDA VDDD VSS SENSE VOUT IBIAS CLK RST_N PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ TRIM5 RANGE0 RANGE1 TEST0 TEST1 TEST2 VALID
XSEQ VDDD VSS CLK RST_N PD P1I P3I P24I S2I S4I AMPI R1I R2I S21I S22I PDAI VALIDI seq_logic
XCORE VDDA VDDD VSS SENSE VOUT IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 RANGE0 RANGE1
+ TEST0 TEST1 TEST2 P1I P3I P24I S2I S4I AMPI R1I R2I S21I S22I PDAI VALIDI VALID SUM1 OUT1 X OUT2 VCM
+ improx_core
.ends improx
