#!/bin/sh
# Command bench of the sequencer: builds tb/sequencer_tb.sv and rtl/sequencer.sv with
# Icarus from source and runs it. Prints the bench's own "failures = N" line (the
# reset test, tick positions, break-before-make, VALID and power-down cases).
# Exits non-zero when it can't build or run, or when the bench printed no count.
# Run from the project's root; works in $SIGNOFF_DIR when signoff gives one.
set -u
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/seq}
mkdir -p "$work" || exit 2
vvp_file=$work/sequencer_tb.vvp
rm -f "$vvp_file"
if ! iverilog -g2012 -Wall -o "$vvp_file" "$root/rtl/sequencer.sv" "$root/tb/sequencer_tb.sv"; then
    echo "seq_tb: iverilog failed" >&2
    exit 2
fi
log=$work/sequencer_tb.log
# The bench itself exits 1 on failures; the count below is the figure.
(cd "$work" && vvp -n "$vvp_file") > "$log" 2>&1
rc=$?
grep -v "^failures = " "$log"
count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
if [ -z "$count" ]; then
    echo "seq_tb: the bench printed no failure count (vvp exit $rc)" >&2
    exit 3
fi
if [ "$count" -eq 0 ] && [ "$rc" -ne 0 ]; then
    echo "seq_tb: vvp exit $rc with no failure counted" >&2
    exit 3
fi
echo "failures = $count"
exit 0
