# The sequencer (rtl/sequencer.sv), included by the Makefile.
# build/seq_cosim.vvp: the sequencer for ngspice's d_cosim (Icarus, simulation "ivlng"),
# top rtl/seq_cosim.sv with one input vector [CLK RST_N PD] and one output vector.
# cells/seq_logic.spice names it as seq_cosim.vvp in the run folder (ngspice lowercases
# .model lines, so a path through a folder named with a capital would not open); the command
# benches copy it there before ngspice starts (improx/frontend.py, improx/spice.py).
SEQ_SRC := rtl/sequencer.sv rtl/seq_cosim.sv

.PHONY: seq-tb

rtl: build/seq_cosim.vvp

build/seq_cosim.vvp: $(SEQ_SRC)
	@mkdir -p build
	iverilog -g2012 -Wall -s seq_cosim -o $@ $(SEQ_SRC)

# Self-checking bench of the RTL (prints failures = N; the signoff bench seq_tb runs it).
seq-tb:
	sh benches/seq_tb.sh
