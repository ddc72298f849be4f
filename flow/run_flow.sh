#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
work=$out/orfs
config=$root/flow/lna_ctrl/config.mk
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# stock flow and its GDS check, from scratch so no stale result is read
rm -rf "$work"
mkdir -p "$work"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=1)
for target in finish drc; do
  if ! "${flow[@]}" "$target" >"$work/make_$target.log" 2>&1; then
    tail -n 20 "$work/make_$target.log" >&2
    fail "flow target $target failed, see $work/make_$target.log"
  fi
done

results=$work/results/sky130hd/lna_ctrl/base
reports=$work/reports/sky130hd/lna_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$reports/6_drc.lyrdb"; do
  [[ -f $file ]] || fail "missing $file"
done

# drc counts
route_drc=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
grep -q '<report-database>' "$reports/6_drc.lyrdb" || fail "unreadable $reports/6_drc.lyrdb"
gds_drc=$(grep -c '<item>' "$reports/6_drc.lyrdb" || true)

# routed timing and connectivity, one liberty corner at a time
cat >"$work/check.tcl" <<'EOF'
set lib_dir $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corner $env(CHECK_CORNER)
read_db $env(CHECK_RESULTS)/6_final.odb

if {$corner eq "slow"} {
  set antennas [check_antennas -report_file $env(CHECK_REPORTS)/final_antennas.log]
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
  }
  puts "antenna_violations $antennas"
  puts "unrouted_nets $unrouted"
}

read_liberty $lib_dir/$env(CHECK_LIB)
read_sdc $env(CHECK_SDC)
read_spef $env(CHECK_RESULTS)/6_final.spef
report_checks -path_delay min_max -digits 3
puts "setup_slack [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "hold_slack [sta::time_sta_ui [sta::worst_slack_cmd min]]"
EOF

declare -A lib=([slow]=sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib)
declare -A found
for corner in slow fast; do
  log=$work/check_$corner.log
  CHECK_CORNER=$corner CHECK_LIB=${lib[$corner]} CHECK_RESULTS=$results CHECK_REPORTS=$reports \
    CHECK_SDC=$root/flow/lna_ctrl/constraint.sdc \
    openroad -no_init -no_splash -exit -threads 1 "$work/check.tcl" >"$log" 2>&1 ||
    fail "openroad failed at the $corner corner, see $log"
  if grep -q '^\[ERROR' "$log"; then
    fail "openroad reported an error at the $corner corner, see $log"
  fi
  for name in setup_slack hold_slack antenna_violations unrouted_nets; do
    [[ $corner == fast && $name != *_slack ]] && continue
    value=$(awk -v name="$name" '$1 == name { print $2 }' "$log")
    [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "no $name at the $corner corner in $log"
    found[${name}_$corner]=$value
  done
done

# an unconstrained corner reports an infinite slack
python3 - "$route_drc" "$gds_drc" "${found[antenna_violations_slow]}" "${found[unrouted_nets_slow]}" \
  "${found[setup_slack_slow]}" "${found[hold_slack_slow]}" "${found[setup_slack_fast]}" "${found[hold_slack_fast]}" <<'EOF'
import sys

route_drc, gds_drc, antennas, unrouted = (int(word) for word in sys.argv[1:5])
slacks = dict(zip(["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"],
                  (float(word) for word in sys.argv[5:9])))
if any(abs(value) > 100 for value in slacks.values()):
    sys.exit(f"run_flow: a corner has no constrained path: {slacks}")
for name, value in slacks.items():
    print(f"{name} = {value:.4f}")
print(f"route_drc_violations = {route_drc}")
print(f"gds_drc_violations = {gds_drc}")
print(f"antenna_violations = {antennas}")
print(f"unrouted_nets = {unrouted}")
print(f"worst_slack_ns = {min(slacks.values()):.4f}")
print(f"violations = {route_drc + gds_drc + antennas + unrouted}")
EOF
