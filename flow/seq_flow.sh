#!/bin/sh
# Command bench seq_flow: the sequencer (rtl/sequencer.sv) through the stock
# OpenROAD-flow-scripts at $FLOW_HOME (platform ihp-sg13g2, flow/config.mk and
# flow/sequencer.sdc), from synthesis to detailed routing and the final reports; then one
# OpenROAD timing session for each library corner on the final database and its SPEF, with
# one Liberty loaded at a time and the SDC's 5 % derate. Prints:
#   route_violations  DRC violations after detailed routing (the flow's 5_route_drc.rpt)
#   slack_slow_ns     worst of setup and hold slack, ns, at the slow corner (1.08 V, 125 C)
#   slack_fast_ns     worst of setup and hold slack, ns, at the fast corner (1.32 V, -40 C)
#                     (both with recovery and removal, which the timer groups with them)
#   power_uw          total power, uW, at the typical corner (1.20 V, 25 C): CLK at
#                     1.92 MHz, RST_N and PD held, every other pin at OpenSTA's global
#                     activity of 0.1 transitions a clock period
#   cells             instances in the final layout, fillers aside
# Exits non-zero, saying why, when a step fails, a report or figure is missing, a line of the
# routing DRC report is not read, a driver lacks its parasitics, or a timing log warns.
# Run from the project's root; works in $SIGNOFF_DIR when signoff gives one (else
# build/flow). The flow's WORK_HOME is the folder orfs/ in there.
set -u
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
case $work in /*) ;; *) work=$root/$work ;; esac
fail() { echo "seq_flow: $*" >&2; exit 2; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] ||
    fail "no OpenROAD flow at FLOW_HOME='${FLOW_HOME:-}'"
command -v openroad > /dev/null || fail "openroad not found"
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
mkdir -p "$work" || fail "can't make $work"
orfs=$work/orfs
rm -rf "$orfs" "$work"/sta_*.rpt "$work"/sta_*.setup "$work"/sta_*.annotation "$work"/sta_*.log \
    "$work"/sta.tcl
results=$orfs/results/ihp-sg13g2/sequencer/base
reports=$orfs/reports/ihp-sg13g2/sequencer/base

# The flow, synthesis to final reports.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" finish \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow failed (log: $work/flow.log)"
fi
for f in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" \
         "$orfs/logs/ihp-sg13g2/sequencer/base/5_2_route.log"; do
    [ -f "$f" ] || fail "the flow left no $f"
done
grep -q "^\[INFO DRT-0198\] Complete detail routing" \
        "$orfs/logs/ihp-sg13g2/sequencer/base/5_2_route.log" ||
    fail "the detailed routing log does not say that routing completed"

# DRC violations after detailed routing: one 'violation type:' entry each in the flow's
# report (empty when clean), each followed by its indented srcs, comment and bbox lines.
# Any other line is not read as a count: it fails the bench.
route_violations=$(awk '
    /^violation type: / { n++; entry = 1; next }
    /^[ \t]*$/ { next }
    entry && /^[ \t]+(srcs:|comment:|bbox = )/ { next }
    { printf "unparsed line %d: %s\n", NR, $0 > "/dev/stderr"; bad = 1 }
    END { if (bad) exit 1; print n + 0 }' "$reports/5_route_drc.rpt") ||
    fail "can't read $reports/5_route_drc.rpt"
case $route_violations in ""|*[!0-9]*) fail "can't read $reports/5_route_drc.rpt" ;; esac

# One timing or power session: CORNER LIBERTY, on the final database and its SPEF.
cat > "$work/sta.tcl" << 'EOF'
set rpt $::env(STA_RPT)
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
report_parasitic_annotation -report_unannotated > $rpt.annotation
# an unannotated driver whose pin has no net (a clock-tree dummy load's output) has no wire
# to annotate: say so on a line of its own
set f [open $rpt.annotation]
set lines [split [read $f] "\n"]
close $f
set out [open $rpt.annotation a]
foreach l $lines {
  set p [string trim $l]
  if {$p eq "" || [string match "Found *" $p]} { continue }
  set it [[ord::get_db_block] findITerm $p]
  if {$it ne "NULL" && $it ne "" && [$it getNet] eq "NULL"} { puts $out "no net: $p" }
}
close $out
check_setup -verbose > $rpt.setup
set out [open $rpt w]
puts $out "corner $::env(STA_CORNER): $::env(STA_LIB)"
close $out
if {$::env(STA_CORNER) eq "typ"} {
  # Stated activity: CLK by its period, the asynchronous inputs held, 0.1 transitions a
  # clock period on every other pin.
  set_power_activity -global -activity 0.1
  set_power_activity -input_ports [get_ports {RST_N PD}] -activity 0
  report_power -digits 6 >> $rpt
  set n 0
  foreach inst [[ord::get_db_block] getInsts] {
    if {![[$inst getMaster] isFiller]} { incr n }
  }
  set out [open $rpt a]
  puts $out "cells $n"
  close $out
} else {
  report_checks -path_delay max -format full_clock_expanded -digits 4 >> $rpt
  report_checks -path_delay min -format full_clock_expanded -digits 4 >> $rpt
  report_worst_slack -max -digits 4 >> $rpt
  report_worst_slack -min -digits 4 >> $rpt
}
EOF
sta_run() {  # corner liberty
    STA_CORNER=$1 STA_LIB=$2 STA_RPT=$work/sta_$1.rpt STA_ODB=$results/6_final.odb \
        STA_SPEF=$results/6_final.spef STA_SDC=$root/flow/sequencer.sdc \
        openroad -no_init -no_splash -threads 1 -exit "$work/sta.tcl" \
        > "$work/sta_$1.log" 2>&1 ||
        { tail -n 20 "$work/sta_$1.log" >&2; fail "timing session at $1 failed"; }
    [ -s "$work/sta_$1.rpt" ] || fail "no report sta_$1.rpt"
    if [ -s "$work/sta_$1.rpt.setup" ]; then
        cat "$work/sta_$1.rpt.setup" >&2
        fail "check_setup at $1 is not clean"
    fi
    ! grep -q "^\[ERROR\|^Error" "$work/sta_$1.log" || fail "errors in sta_$1.log"
    # any warning (a port of the SDC that does not exist, a SPEF net that matches nothing)
    if grep -i "warning" "$work/sta_$1.log" "$work/sta_$1.rpt.annotation" >&2; then
        fail "warnings in the timing session at $1"
    fi
    # every driver annotated by the SPEF, but for outputs that drive no net: the report's
    # two counts present, its list as long as its count, the partial count 0
    ann=$work/sta_$1.rpt.annotation
    counts=$(awk '
        /^Found [0-9]+ unannotated drivers\.$/ { un = $2; sec = 1; seen++; next }
        /^Found [0-9]+ partially unannotated drivers\.$/ { part = $2; sec = 2; seen++; next }
        /^no net: / { nonet[$3] = 1; next }
        /^[ \t]+[^ \t]+$/ { p = $1; if (sec == 1) list[p] = 1; else if (sec == 2) plist[p] = 1;
                             else bad = 1; next }
        /^[ \t]*$/ { next }
        { bad = 1 }
        END {
            if (bad || seen != 2) exit 1
            n = 0; for (p in list) n++; m = 0; for (p in plist) m++
            if (n != un || m != part) exit 1
            left = 0; for (p in list) if (!(p in nonet)) left++
            print left, part
        }' "$ann") || { cat "$ann" >&2; fail "can't read the parasitic annotation report at $1"; }
    left=${counts% *}
    partial=${counts#* }
    [ "$left" -eq 0 ] && [ "$partial" -eq 0 ] ||
        { cat "$ann" >&2; fail "$left unannotated and $partial partly annotated drivers at $1"; }
}
is_number() {  # one number on one line
    case $1 in *"
"*) return 1 ;; esac
    printf '%s\n' "$1" | grep -Eqx -e '-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
}
# Worst of setup and hold slack in one corner's report.
worst_of() {  # corner
    max=$(sed -n 's/^worst slack max \(.*\)$/\1/p' "$work/sta_$1.rpt")
    min=$(sed -n 's/^worst slack min \(.*\)$/\1/p' "$work/sta_$1.rpt")
    # A path-less corner reports INF or 1e+30: no figure.
    is_number "$max" && is_number "$min" &&
        awk -v a="$max" -v b="$min" 'BEGIN { exit !(a < 1e6 && b < 1e6) }' ||
        fail "no finite setup and hold slack at $1 (max '$max', min '$min')"
    awk -v a="$max" -v b="$min" 'BEGIN { printf "%.4f\n", (a < b) ? a : b }'
}

sta_run slow "$lib/sg13g2_stdcell_slow_1p08V_125C.lib"
sta_run fast "$lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
sta_run typ "$lib/sg13g2_stdcell_typ_1p20V_25C.lib"
slack_slow=$(worst_of slow) || exit 2
slack_fast=$(worst_of fast) || exit 2
power_w=$(awk '$1 == "Total" && NF == 6 { print $5 }' "$work/sta_typ.rpt")
is_number "$power_w" || fail "no total power in sta_typ.rpt"
cells=$(sed -n 's/^cells \([0-9][0-9]*\)$/\1/p' "$work/sta_typ.rpt")
[ -n "$cells" ] || fail "no cell count in sta_typ.rpt"

echo "route_violations = $route_violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
awk -v p="$power_w" 'BEGIN { printf "power_uw = %.4f\n", p * 1e6 }'
echo "cells = $cells"
exit 0
