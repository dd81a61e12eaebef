#!/usr/bin/env bash
# run.sh: quadsine_seq through the kit's stock OpenROAD flow (ORFS,
# platform ihp-sg13g2, flow/config.mk), then the routed result read back:
#
#   bash flow/run.sh          (from the project's root; about 2 min on 2 cores)
#
# prints exactly three figures:
#   violations = N        routing DRC violations left by the detailed router
#   setup_slack_ns = X    worst setup slack, slow and fast corner
#   hold_slack_ns = X     worst hold slack, slow and fast corner
# Each corner is timed in its own OpenROAD session with its own Liberty,
# the flow's extracted parasitics and flow/constraint.sdc (5% derate).
# The flow builds afresh in build/flow; its logs stay there. Exits non-zero
# when a step fails or a figure can't be read.
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
NUM_CORES=${NUM_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME is not set}"
for t in make openroad; do
    command -v "$t" >/dev/null || { echo "run.sh: $t not found" >&2; exit 1; }
done

die() { echo "run.sh: $*" >&2; exit 1; }

rm -rf "$WORK"
mkdir -p "$WORK"
cd "$WORK"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" NUM_CORES="$NUM_CORES" >flow.log 2>&1; then
    tail -30 flow.log >&2
    die "the flow failed (build/flow/flow.log)"
fi

RES=$WORK/results/ihp-sg13g2/quadsine_seq/base
REP=$WORK/reports/ihp-sg13g2/quadsine_seq/base
LOG=$WORK/logs/ihp-sg13g2/quadsine_seq/base
PLAT=$FLOW_HOME/platforms/ihp-sg13g2
for f in "$RES/6_final.odb" "$RES/6_final.spef" "$LOG/5_2_route.log"; do
    [ -s "$f" ] || die "missing $f"
done

# Routing violations: the detailed router's report lists one
# 'violation type:' entry for each; its log states the count at the end of
# the last iteration. The two must agree.
DRC=$REP/5_route_drc.rpt
[ -f "$DRC" ] || die "missing $DRC"
N_RPT=$(grep -c '^ *violation type:' "$DRC") || true
N_LOG=$(sed -nE 's/.*Number of violations = ([0-9]+)\..*/\1/p' \
        "$LOG/5_2_route.log" | tail -1)
[ -n "$N_LOG" ] || die "no violation count in $LOG/5_2_route.log"
[ "$N_RPT" = "$N_LOG" ] \
    || die "route report lists $N_RPT violations, router log $N_LOG"

# Slack at each corner, each in its own session.
SETUP=""; HOLD=""
for corner in slow fast; do
    case $corner in
        slow) lib=$PLAT/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$PLAT/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    out=$WORK/sta_$corner.log
    QS_ODB=$RES/6_final.odb QS_SPEF=$RES/6_final.spef QS_LIB=$lib \
    QS_SDC=$ROOT/flow/constraint.sdc \
        openroad -exit -no_init -no_splash -threads 1 "$ROOT/flow/sta.tcl" \
        >"$out" 2>&1 || { tail -20 "$out" >&2; die "sta failed at $corner"; }
    grep -q '^\[ERROR' "$out" && { grep '^\[ERROR' "$out" >&2; die "sta errors at $corner"; }
    s=$(sed -nE 's/^setup_slack_ns = (-?[0-9.]+)$/\1/p' "$out")
    h=$(sed -nE 's/^hold_slack_ns = (-?[0-9.]+)$/\1/p' "$out")
    [ -n "$s" ] && [ -n "$h" ] || die "no slack in $out"
    SETUP="$SETUP $s"; HOLD="$HOLD $h"
done

echo "violations = $N_RPT"
echo "setup_slack_ns = $(printf '%s\n' $SETUP | sort -g | head -1)"
echo "hold_slack_ns = $(printf '%s\n' $HOLD | sort -g | head -1)"
