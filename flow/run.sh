#!/bin/sh
set -eu
work=${1:-${SIGNOFF_DIR:?give a work folder}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
export KN_ROOT="$(pwd)"
orfs="make -C $FLOW_HOME DESIGN_CONFIG=$KN_ROOT/flow/config.mk WORK_HOME=$work NUM_CORES=${NUM_CORES:-2}"

start=$(date +%s)
$orfs finish > "$work/flow.log" 2>&1 || { tail -20 "$work/flow.log"; echo "flow failed: $work/flow.log" >&2; exit 1; }
echo "flow_seconds = $(( $(date +%s) - start ))"

# routed block, both Liberty corners, the committed SDC, the flow's extraction
cat > "$work/slack.tcl" <<'EOF'
define_corners {*}$::env(CORNERS)
foreach c $::env(CORNERS) {
  foreach lib $::env([string toupper $c]_LIB_FILES) { read_liberty -corner $c $lib }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(KN_ROOT)/flow/kn_ctrl.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
foreach c $::env(CORNERS) {
  foreach {m check} {max setup min hold} {
    puts "slack $check $c [sta::time_sta_ui [sta::worst_slack_scene [sta::find_scene $c] $m]]"
  }
}
set p [find_timing_paths -to [get_ports {rst_int loop_en kick}] -path_delay max]
puts "slack p2 all [get_property $p slack]"
EOF
$orfs run RUN_SCRIPT="$work/slack.tcl" > "$work/slack.log" 2>&1

# figures; a missing report or value fails
python3 - "$work/logs/sky130hd/kn_ctrl/base/5_2_route.json" "$work/slack.log" <<'EOF'
import json, re, sys
drc = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
if not isinstance(drc, int):
    sys.exit(f"route DRC count unreadable: {drc!r}")
slack = {(m[1], m[2]): float(m[3]) for m in
         re.finditer(r"^slack (\w+) (\w+) ([-+0-9.eE]+)$", open(sys.argv[2]).read(), re.M)}
want = [(c, k) for k in ("slow", "fast") for c in ("setup", "hold")] + [("p2", "all")]
missing = [w for w in want if w not in slack]
if missing:
    sys.exit(f"slack not reported for {missing}: see {sys.argv[2]}")
print(f"route_violations = {drc}")
for c, k in want[:4]:
    print(f"{c}_slack_{k}_ns = {slack[c, k]:.4f}")
print(f"ctrl_p2_slack_ns = {slack['p2', 'all']:.4f}")
print(f"worst_slack_ns = {min(slack[w] for w in want[:4]):.4f}")
EOF
