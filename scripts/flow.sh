#!/usr/bin/env bash
# ==============================================================================
# flow.sh    Sequencer through the stock OpenROAD flow
# ==============================================================================

set -euo pipefail

fail() {
    echo "flow.sh: $*" >&2
    exit 1
}

[ $# -ge 1 ] && [ $# -le 2 ] || fail "usage: flow.sh WORK_DIR [synth]"
stage=${2:-finish}
case $stage in
    synth|finish) ;;
    *) fail "unknown stage '$stage' (synth or finish)" ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
openroad=$(command -v openroad) || fail "openroad is not on PATH"
yosys=$(command -v yosys) || fail "yosys is not on PATH"

mkdir -p "$1"
work=$(cd "$1" && pwd)
case $work/ in
    "$FLOW_HOME"/*)  fail "the work folder must lie outside FLOW_HOME" ;;
    "$root"/build/*) ;;
    "$root"/*)       fail "the work folder must lie under build/ or outside the project" ;;
esac
results=$work/results/sky130hd/hebvco_sequencer/base

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# make runs in the work folder because some steps write into the current
# folder. A calling make's flags are dropped, so that its command-line
# variables and job server stay out of the flow's make.

start=$(date +%s)
(
    cd "$work"
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="${FLOW_CORES:-1}" \
        OPENROAD_EXE="$openroad" \
        YOSYS_EXE="$yosys" \
        "$stage"
) > "$work/flow.log" 2>&1 || {
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped at stage $stage, see $work/flow.log"
}
echo "flow.sh: $stage took $(( $(date +%s) - start )) s" >&2

# ------------------------------------------------------------------------------
# Clock gate
# ------------------------------------------------------------------------------

netlist=$results/1_2_yosys.v
[ -f "$netlist" ] || fail "no synthesised netlist $netlist"
grep -q 'sky130_fd_sc_hd__dlclkp_[0-9]' "$netlist" \
    || fail "the synthesised netlist holds no sky130_fd_sc_hd__dlclkp cell"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

if [ "$stage" = finish ]; then
    cd "$root"
    python3 -m measure.flow "$work"
fi
