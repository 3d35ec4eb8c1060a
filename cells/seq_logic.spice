* seq_logic: the sequencer's logic in ngspice runs.
* rtl/sequencer.sv, compiled by Icarus (make rtl: build/seq_cosim.vvp, top
* rtl/seq_cosim.sv), runs inside ngspice's d_cosim (simulation "ivlng"). Inputs cross
* at half of VDDD (adc_bridge); outputs are 0 / VDDD levels with 1 ns edges
* (dac_bridge), the same logic levels that the sequencer's flops give the drivers.
* The d_cosim model seq_rtl names the built file relative to ngspice's working folder,
* the run folder, where the bench puts a copy of build/seq_cosim.vvp (improx/frontend.py).
* ngspice lowercases a .model line, quoted strings too, so an absolute path fails from a
* project folder named with a capital; a lower-case name in the run folder does not. The
* bench checks that the copy is there before ngspice starts (a file that does not open can
* hang Icarus inside ngspice), ends a run that prints "Unable to open input file", and
* checks that PDA reads VDDD after its first power-down run (improx/spice.py, frontend.py).
* Ports: inputs CLK RST_N PD, outputs P1I..VALIDI, supplies VDDD VSS (VDDD sets the
* levels through the parameter vddd; the dac_bridge outputs are referred to ground).

.subckt seq_logic VDDD VSS CLK RST_N PD P1I P3I P24I S2I S4I AMPI R1I R2I S21I S22I PDAI VALIDI

* Input threshold at half of VDDD, as a CMOS input of the flow's standard cells.
A_in [%vd(CLK VSS) %vd(RST_N VSS) %vd(PD VSS)] [clk_d rstn_d pd_d] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* Icarus runs build/seq_cosim.vvp, copied into the run folder under this name (see above).
.model seq_rtl d_cosim simulation="ivlng" sim_args=["seq_cosim.vvp"]

* The sequencer: one input vector [CLK RST_N PD], one output vector in port order.
A_seq [clk_d rstn_d pd_d] [p1_d p3_d p24_d s2_d s4_d amp_d r1_d r2_d s21_d s22_d pda_d valid_d] seq_rtl

* Output levels 0 / VDDD with 1 ns edges.
A_out [p1_d p3_d p24_d s2_d s4_d amp_d r1_d r2_d s21_d s22_d pda_d valid_d]
+ [P1I P3I P24I S2I S4I AMPI R1I R2I S21I S22I PDAI VALIDI] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n

.ends seq_logic
