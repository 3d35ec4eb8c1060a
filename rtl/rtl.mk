# The sequencer (rtl/sequencer.sv), included by the Makefile.
# build/seq_cosim.vvp: the sequencer for ngspice's d_cosim (Icarus, simulation "ivlng"),
# top rtl/seq_cosim.sv with one input vector [CLK RST_N PD] and one output vector.
# Decks that instantiate cells/seq_logic.spice give its model in the deck itself:
#   .model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq_cosim.vvp"]
# (signoff replaces $ROOT in a deck, not in a cell); the command benches write the same
# line with the project's root (improx/frontend.py).
SEQ_SRC := rtl/sequencer.sv rtl/seq_cosim.sv

.PHONY: seq-tb

rtl: build/seq_cosim.vvp

build/seq_cosim.vvp: $(SEQ_SRC)
	@mkdir -p build
	iverilog -g2012 -Wall -s seq_cosim -o $@ $(SEQ_SRC)

# Self-checking bench of the RTL (prints failures = N; the signoff bench seq_tb runs it).
seq-tb:
	sh benches/seq_tb.sh
