#!/usr/bin/env bash
# Place and route mr_ctrl with the stock ORFS asap7 flow, then time it at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
source_dir=$out/source
work=$out/orfs
: "${FLOW_HOME:?FLOW_HOME is not set}"

# Run-time copy of the design
rm -rf "$source_dir" "$work" "$out/sta"
mkdir -p "$source_dir/rtl" "$work" "$out/sta"
cp "$root"/rtl/*.sv "$source_dir/rtl/"
cp "$root"/flow/{config.mk,constraint.sdc,post_cts.tcl} "$source_dir/"

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$source_dir/config.mk" WORK_HOME="$work" NUM_CORES=2)

# Flow
if ! /usr/bin/time -f '%e %U %S' -o "$out/flow.time" "${orfs[@]}" >"$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "error: the ORFS flow failed, see $out/flow.log" >&2
  exit 1
fi
read -r wall user sys <"$out/flow.time"
awk -v wall="$wall" -v user="$user" -v sys="$sys" \
  'BEGIN { printf "note: flow wall %.0f s, CPU %.0f s, 2 threads\n", wall, user + sys }'

results=$work/results/asap7/mr_ctrl/base
logs=$work/logs/asap7/mr_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.gds" "$logs/5_2_route.log"; do
  [[ -s $file ]] || { echo "error: missing $file" >&2; exit 1; }
done

# Router violations after the last iteration
violations=$(grep -oP 'Number of violations = \K[0-9]+' "$logs/5_2_route.log" | tail -n 1 || true)
[[ -n $violations ]] || { echo "error: no violation count in 5_2_route.log" >&2; exit 1; }

# Sign-off timing
# These constraints are kept apart from the flow's own SDC on purpose, so that a slip in
# the flow's constraints shows up here. Times are in ps, as in the asap7 Liberty.
cat >"$out/sta/constraints.sdc" <<'SDC'
set clk_period 3200
set io_delay [expr {0.2 * $clk_period}]

create_clock -name ref_clk -period $clk_period [get_ports ref_clk]
create_clock -name fb -period $clk_period [get_ports fb]
set_propagated_clock [all_clocks]
set_clock_uncertainty -setup 100 [all_clocks]
set_clock_uncertainty -hold 50 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets from the mean clock arrival at the registers
set ::clock_tree_built 1
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ne "rst_n"} {
    lappend inputs $port
  }
}
set_input_delay {*}$outside -max $io_delay $inputs
set_input_delay {*}$outside -min 0 $inputs
set_input_delay {*}$outside 0 [get_ports rst_n]
set_output_delay {*}$outside -max $io_delay [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n is released asynchronously and has no synchroniser in the logic, so its release is
# bounded to one period and removal is not checked
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# cnt from mr_cnt is read two cycles after win falls, when the ring's count has stopped
set_max_delay $clk_period -ignore_clock_latency -from [get_ports cnt*]
set_false_path -hold -from [get_ports cnt*]

# The lock detector resamples its window flag on fb, and reads fb_count on ref_clk more than
# three cycles after it last moved, so both crossings are bounded to one period without hold
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]
SDC

cat >"$out/sta/corner.tcl" <<'TCL'
foreach lib $::env(CORNER_LIBS) {
  read_liberty $lib
}
read_db $::env(RESULTS)/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(REPORT).spef
read_spef $::env(REPORT).spef
read_sdc $::env(STA_DIR)/constraints.sdc

report_checks -path_delay max -format full_clock_expanded -digits 2 > $::env(REPORT)_setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 2 > $::env(REPORT)_hold.rpt
report_check_types -violators > $::env(REPORT)_violators.rpt
report_worst_slack -max -digits 2 > $::env(REPORT)_setup_slack.rpt
report_worst_slack -min -digits 2 > $::env(REPORT)_hold_slack.rpt
TCL

lib_list() {
  "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

for corner in slow fast; do
  report=$out/sta/$corner
  libs=$(lib_list "${corner^^}_LIB_FILES")
  [[ -n $libs ]] || { echo "error: no Liberty files for the $corner corner" >&2; exit 1; }
  CORNER_LIBS=$libs RESULTS=$results STA_DIR=$out/sta REPORT=$report \
    RCX_RULES=$FLOW_HOME/platforms/asap7/rcx_patterns.rules \
    openroad -no_init -no_splash -exit -threads 2 "$out/sta/corner.tcl" >"$report.log" 2>&1 \
    || { echo "error: timing failed at the $corner corner, see $report.log" >&2; exit 1; }

  setup_ps=$(sed -n 's/^worst slack max \(-\?[0-9.]\+\)$/\1/p' "${report}_setup_slack.rpt")
  hold_ps=$(sed -n 's/^worst slack min \(-\?[0-9.]\+\)$/\1/p' "${report}_hold_slack.rpt")
  [[ -n $setup_ps && -n $hold_ps ]] || { echo "error: no worst slack in $report reports" >&2; exit 1; }
  echo "note: $corner corner, Liberty $(echo "$libs" | grep -oE '_(SS|FF)_' | head -n 1 | tr -d _), slacks from $report"
  awk -v setup="$setup_ps" -v hold="$hold_ps" \
    'BEGIN { printf "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\n", setup / 1000, hold / 1000 }'
done

echo "route_violations = $violations"

# CPU of this script and of every tool it has waited for
awk -v tick="$(getconf CLK_TCK)" '{ printf "note: CPU of the bench %.1f s\n", ($14 + $15 + $16 + $17) / tick }' /proc/$$/stat
