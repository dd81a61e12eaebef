#!/usr/bin/env bash
set -u

ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${OUT:-$ROOT/build/tb}
PARAMS=${PARAMS:-$ROOT/tests/cases/model_params_ss_cold_2k.txt}
# a 100th of the 2 kHz period; the parameter file's own step is a 2000th
STEP=${STEP:-5e-6}
TARGET=${TARGET:-0.2}
N_READY=${N_READY:-32768}
LOG=$OUT/tb_seq_model.log

fail() {
    echo "run_seq_model: $1"
    echo "failures = 1"
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool not found"
done
[ -f "$PARAMS" ] || fail "missing $PARAMS"
mkdir -p "$OUT" || fail "cannot make $OUT"

iverilog -g2012 -s tb_seq_model -Ptb_seq_model.N_READY="$N_READY" -o "$OUT/tb_seq_model.vvp" "$ROOT/tb/tb_seq_model.sv" \
    "$ROOT/model/quadsine_model.sv" "$ROOT/rtl/quadsine_seq.sv" || fail "compile failed"

plusargs=$(grep -v -e '^+step=' -e '^#' "$PARAMS")
start=$(date +%s.%N)
vvp -n "$OUT/tb_seq_model.vvp" $plusargs +step="$STEP" +target="$TARGET" >"$LOG" 2>&1
status=$?
seconds=$(echo "$(date +%s.%N) - $start" | bc)
grep -v '^failures = ' "$LOG"
count=$(grep -c '^failures = [0-9][0-9]*$' "$LOG")
[ "$status" -eq 0 ] && [ "$count" -eq 1 ] || fail "no complete result (exit $status)"
echo "step_s = $STEP"
echo "run_seconds = $seconds"
grep '^failures = ' "$LOG"
[ "$(sed -n 's/^failures = //p' "$LOG")" -eq 0 ]
