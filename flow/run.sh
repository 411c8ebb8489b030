#!/usr/bin/env bash
###############################################################################
# run.sh  The kit's OpenROAD flow on the logic
###############################################################################
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2
mkdir -p "$work"
work=$(cd "$work" && pwd)
cd "$work"

fail() {
    echo "flow: $*" >&2
    exit 1
}

#---- flow --------------------------------------------------------------------
# Everything is written under WORK_HOME; Python must not leave caches in the flow's tree.
export PYTHONDONTWRITEBYTECODE=1
rm -rf logs objects reports results
logs=$work/logs/ihp-sg13g2/arivec_ctrl/base
results=$work/results/ihp-sg13g2/arivec_ctrl/base

# The stages' do- targets run each step once, without a make of its own for every file.
status=0
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=1 do-yosys-canonicalize do-yosys do-1_synth do-floorplan do-place do-cts \
    do-route do-finish > flow.log 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
    tail -40 flow.log
    fail "the flow stopped with status $status; see $work/flow.log"
fi

#---- routing violations ------------------------------------------------------
metric() {
    python3 - "$1" "$2" <<'EOF'
import json, sys
try:
    with open(sys.argv[1]) as f:
        value = json.load(f)[sys.argv[2]]
except (OSError, ValueError, KeyError) as e:
    sys.exit(f"flow: cannot read {sys.argv[2]} from {sys.argv[1]}: {e!r}")
if not isinstance(value, int) or value < 0:
    sys.exit(f"flow: {sys.argv[2]} in {sys.argv[1]} is {value!r}, not a count")
print(value)
EOF
}
drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
[ -f "$work/reports/ihp-sg13g2/arivec_ctrl/base/5_route_drc.rpt" ] \
    || fail "the router's DRC report is missing"

#---- timing, one corner at a time --------------------------------------------
declare -A lib=(
    [slow]=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
    status=0
    STA_LIB=${lib[$corner]} STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef \
        STA_SDC=$root/flow/constraint.sdc \
        openroad -no_init -threads 1 -exit "$root/flow/sta.tcl" > "sta_$corner.log" 2>&1 \
        || status=$?
    [ "$status" -eq 0 ] || { tail -20 "sta_$corner.log"; fail "OpenSTA at $corner failed"; }
done

figure() {
    local value
    value=$(sed -n -E "s/^$2 = (-?[0-9]+(\.[0-9]+)?)\$/\1/p" "$1")
    [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] || fail "no single '$2' line in $1"
    printf '%s\n' "$value"
}
setup_slow=$(figure sta_slow.log setup_slack_ns)
setup_fast=$(figure sta_fast.log setup_slack_ns)
hold_slow=$(figure sta_slow.log hold_slack_ns)
hold_fast=$(figure sta_fast.log hold_slack_ns)
antenna=$(figure sta_slow.log antenna_nets)

#---- gate-level reset test ---------------------------------------------------
status=0
SIGNOFF_DIR=$work/reset_gates NETLIST=$results/6_final.v bash "$root/benches/reset.sh" \
    > reset_gates.log 2>&1 || status=$?
[ "$status" -eq 0 ] || { cat reset_gates.log; fail "the reset test on the routed netlist failed"; }
gate_unknown=$(figure reset_gates.log unknown_outputs)

#---- figures -----------------------------------------------------------------
min() { python3 -c 'import sys; print(f"{min(map(float, sys.argv[1:])):.4f}")' "$@"; }
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "route_drc_errors = $drc"
echo "antenna_nets = $antenna"
echo "gate_unknown_outputs = $gate_unknown"
echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $(min "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(min "$hold_slow" "$hold_fast")"
[ "$gate_unknown" -eq 0 ] || fail "outputs unknown after reset in the routed netlist"
