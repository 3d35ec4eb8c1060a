# Timing constraints of the sequencer (rtl/sequencer.sv): read by the OpenROAD flow at each
# step and by the one-corner timing runs of flow/seq_flow.sh.
current_design sequencer

# CLK = 1.92 MHz: 64 ticks per 30 kHz CDS cycle.
set clk_period 520.833
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# 5 % on cell and net delays, early and late, at both library corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs come from a buffer of drive 4; each output drives the input of a transistor-level
# switch driver, about 10 fF with its wire (an sg13g2 inverter input is 3 fF).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# RST_N and PD are asynchronous: they clear every register without CLK, and their release
# passes the two-flop synchroniser (rel_meta, run) before any state register leaves reset.
# rel_meta's release may come at any time and resolves within a tick before run samples it;
# run is released while rel_meta still holds 0, so it takes no new value. The removal
# (hold) check of that release is therefore no hazard: it is cut. The recovery (setup)
# check keeps a loose bound, half a period from the port to the release flops and to the
# outputs that the clear sets, so a long or broken clear net still shows.
set async_inputs [get_ports {RST_N PD}]
set_input_delay -clock CLK -max [expr {0.5 * $clk_period}] $async_inputs
set_input_delay -clock CLK -min 0.0 $async_inputs
# The release is resynchronised (above): no removal check from the asynchronous inputs.
set_false_path -hold -from $async_inputs

# Outputs are register outputs for the analog switch drivers, whose phases stand a whole
# tick apart: a fifth of the period is left to the drivers, and no output may change
# before the clock edge that launches it.
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]
