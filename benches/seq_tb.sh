#!/bin/sh
# Command bench seq_tb: the sequencer alone (tb/sequencer_tb.sv) and driving the model at
# design values (tb/improx_tb.sv), built from source in Icarus; prints "failures = N".
# A bench that can't build or run, or prints no count, ends this non-zero (never a 0).
set -u
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/seq}
mkdir -p "$work" || exit 2
params=$root/tests/cases/model_params_tt.txt
if [ ! -r "$params" ]; then
    echo "seq_tb: no parameter file $params" >&2
    exit 2
fi

total=0
# run_bench NAME SOURCES... : builds NAME.vvp, runs it, adds its count to $total.
run_bench() {
    name=$1
    shift
    vvp_file=$work/$name.vvp
    log=$work/$name.log
    rm -f "$vvp_file" "$log"
    if ! iverilog -g2012 -Wall -s "$name" -o "$vvp_file" "$@"; then
        echo "seq_tb: iverilog failed on $name" >&2
        exit 2
    fi
    # The count below is the figure; a bench that stops on $fatal exits non-zero.
    (cd "$work" && vvp -n "$vvp_file" "+params=$params") > "$log" 2>&1
    rc=$?
    grep -v "^failures = " "$log"
    count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
    if [ -z "$count" ]; then
        echo "seq_tb: $name printed no failure count (vvp exit $rc)" >&2
        exit 3
    fi
    if [ "$count" -eq 0 ] && [ "$rc" -ne 0 ]; then
        echo "seq_tb: $name: vvp exit $rc with no failure counted" >&2
        exit 3
    fi
    echo "seq_tb: $name counted $count failure(s)"
    total=$((total + count))
}

run_bench sequencer_tb "$root/rtl/sequencer.sv" "$root/tb/sequencer_tb.sv"
run_bench improx_tb "$root/rtl/sequencer.sv" "$root/rtl/improx_model.sv" "$root/tb/improx_tb.sv"
echo "failures = $total"
exit 0
