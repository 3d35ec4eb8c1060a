# The LEF abstract of the macro, written by Magic from the drawn GDS at build time (make layout;
# never committed): the pins on the macro's edge as PINs, all other metal as obstruction.
# The nets labelled for the noise and AC decks (SUM1, OUT1, X, OUT2, VCM) are ports of the
# schematic, so they are PINs too, where they lie inside the macro: test-only (datasheet).
crashbackups stop
drc off
gds read build/layout/improx_core.gds
load improx_core
select top cell
port makeall
lef write build/layout/improx_core.lef -hide
quit -noprompt
