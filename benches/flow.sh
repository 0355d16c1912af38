#!/usr/bin/env bash
# Sequencer flow bench
set -u
set -o pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
run="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$run" && run="$(cd "$run" && pwd)" || exit 1
work="$run/orfs"
results="$work/results/sky130hd/seq/base"
reports="$work/reports/sky130hd/seq/base"
logs="$work/logs/sky130hd/seq/base"
lib_dir="${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib"

fail() {
  echo "flow bench failed: $*" >&2
  exit 1
}

# take exactly one line that matches, and its first group
only_match() {
  local pattern="$1" file="$2" lines
  [ -f "$file" ] || fail "missing $file"
  lines="$(grep -E -- "$pattern" "$file")"
  [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || fail "expected one line matching '$pattern' in $file"
  [[ "$lines" =~ $pattern ]] || fail "unparsed line '$lines' in $file"
  echo "${BASH_REMATCH[1]}"
}

# check tools and kit
for tool in make yosys openroad sta klayout; do
  command -v "$tool" >/dev/null || fail "missing tool $tool"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold the flow's Makefile"
[ -d "$lib_dir" ] || fail "missing the kit's Liberty folder $lib_dir"

# Yosys's abc hangs with a long TMPDIR.
export TMPDIR=/tmp

# start from an empty work folder
rm -rf -- "$work"
mkdir -p "$work"
: >"$run/flow.log"

# run the stock flow step by step
for step in synth floorplan place cts route finish; do
  echo "flow: make $step"
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" "$step" >>"$run/flow.log" 2>&1 || fail "make $step, see $run/flow.log"
done
for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# count the detailed router's violations
drc_report="$reports/5_route_drc.rpt"
[ -f "$drc_report" ] || fail "missing $drc_report"
violation_line='^violation type: .+$'
detail_line=$'^\t(srcs: .*|bbox = \\(.*\\) - \\(.*\\) on Layer [a-z0-9]+)$'
drc=0
while IFS= read -r line; do
  if [[ "$line" =~ $violation_line ]]; then
    drc=$((drc + 1))
  elif ! [[ "$line" =~ $detail_line ]]; then
    fail "unparsed line '$line' in $drc_report"
  fi
done <"$drc_report"
router_log="$logs/5_2_route.log"
[ -f "$router_log" ] || fail "missing $router_log"
last_count="$(grep -E '^\[INFO DRT-0199\] +Number of violations = [0-9]+\.$' "$router_log" | tail -n 1)"
[[ "$last_count" =~ =\ ([0-9]+)\.$ ]] || fail "no violation count in $router_log"
[ "${BASH_REMATCH[1]}" -eq "$drc" ] || fail "router log counts ${BASH_REMATCH[1]} violations, its report $drc"
echo "flow: $drc routing violations in the detailed router's report"

# look for unrouted and open nets in the final database
echo "flow: checking the routed nets of 6_final.odb"
openroad -python -no_init -exit "$root/flow/routing.py" "$results/6_final.odb" \
  >"$run/routing.log" 2>&1 || fail "routing check, see $run/routing.log"
checked="$(only_match '^nets checked: ([0-9]+)$' "$run/routing.log")" || exit 1
unrouted="$(only_match '^unrouted nets: ([0-9]+)$' "$run/routing.log")" || exit 1
opens="$(only_match '^open nets: ([0-9]+)$' "$run/routing.log")" || exit 1
routed="$(only_match "^design routed by OpenROAD's own test: ([01])$" "$run/routing.log")" || exit 1
[ "$checked" -gt 0 ] || fail "no nets checked"
if [ "$routed" -eq 0 ] && [ "$unrouted" -eq 0 ]; then
  fail "OpenROAD finds unrouted nets that the check missed"
fi
echo "flow: $checked nets checked, $unrouted unrouted, $opens open"

# time and estimate power, one corner a session
declare -A liberty=(
  [slow]=sky130_fd_sc_hd__ss_100C_1v60
  [fast]=sky130_fd_sc_hd__ff_n40C_1v95
  [typical]=sky130_fd_sc_hd__tt_025C_1v80
)
declare -A setup hold power
for corner in slow fast typical; do
  echo "flow: OpenSTA at $corner (${liberty[$corner]})"
  log="$run/sta_$corner.log"
  FLOW_LIBERTY="$lib_dir/${liberty[$corner]}.lib" FLOW_NETLIST="$results/6_final.v" \
    FLOW_SDC="$root/flow/seq.sdc" FLOW_SPEF="$results/6_final.spef" \
    sta -no_init -exit "$root/flow/sta.tcl" >"$log" 2>&1 || fail "OpenSTA at $corner, see $log"
  grep -E '^Error' "$log" && fail "OpenSTA at $corner reported errors, see $log"
  number='(-?[0-9]+\.[0-9]+)'
  setup[$corner]="$(only_match "^worst setup slack $number ns$" "$log")" || exit 1
  hold[$corner]="$(only_match "^worst hold slack $number ns$" "$log")" || exit 1
  power[$corner]="$(only_match '^total power ([0-9]+\.[0-9]+e[-+][0-9]+) W$' "$log")" || exit 1
  only_match '^derates in force: (set_timing_derate -early 0\.9500, set_timing_derate -late 1\.0500)$' "$log" >/dev/null || exit 1
  only_match '^derate measured: late (1\.0500) at [^ ]+, early 0\.9500 at [^ ]+$' "$log" >/dev/null || exit 1
  echo "flow: derate at $corner is early 0.95 and late 1.05, set once by the SDC"
done
power_uw="$(awk -v watts="${power[typical]}" 'BEGIN { printf "%.4f", watts * 1e6 }')"

echo "power_uw is an estimate: OpenSTA's report_power on the routed netlist with the flow's SPEF at tt_025C_1v80 and a 160 kHz clock, with inputs switching 0.1 times a clock period (duty 0.5) and that activity propagated through the registers and gates"
echo "violations = $((drc + unrouted + opens))"
echo "setup_slow_ns = ${setup[slow]}"
echo "hold_slow_ns = ${hold[slow]}"
echo "setup_fast_ns = ${setup[fast]}"
echo "hold_fast_ns = ${hold[fast]}"
echo "power_uw = $power_uw"

# report the CPU time of every tool run
times >"$run/times.txt"
cpu="$(awk 'NR == 2 {
  for (field = 1; field <= NF; field++) {
    split($field, part, "m"); total += 60 * part[1] + part[2]
  }
  printf "%.0f", total
}' "$run/times.txt")"
echo "flow: CPU time of the tools $cpu s, wall time $SECONDS s"
