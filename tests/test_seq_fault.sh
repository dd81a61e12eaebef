#!/usr/bin/env bash
# test_seq_fault.sh: the reset bench must catch a sequencer whose clear is
# synchronous. Applies tests/faults/seq_no_async_clear.patch to a copy of
# rtl/ in a temporary folder (never to the tree), runs tb/run_reset.sh on
# the copy and expects it to fail with asynchronous-clear failures.
# Prints `1 passed, 0 failed` or `0 passed, 1 failed`.
set -u

ROOT=$(cd "$(dirname "$0")/.." && pwd)
PATCH=$ROOT/tests/faults/seq_no_async_clear.patch
TMP=$(mktemp -d) || { echo "cannot make a temporary folder"; echo "0 passed, 1 failed"; exit 1; }
trap 'rm -rf "$TMP"' EXIT

verdict() {
    echo "test_seq_fault: $1"
    if [ "$2" = pass ]; then echo "1 passed, 0 failed"; exit 0; fi
    echo "0 passed, 1 failed"; exit 1
}

command -v patch >/dev/null 2>&1 || verdict "patch not found" fail
[ -f "$PATCH" ] || verdict "missing $PATCH" fail
mkdir -p "$TMP/src/rtl" && cp "$ROOT/rtl/quadsine_seq.sv" "$TMP/src/rtl/" \
    || verdict "cannot copy rtl/quadsine_seq.sv" fail
(cd "$TMP/src" && patch -p1 --no-backup-if-mismatch <"$PATCH") >"$TMP/patch.log" 2>&1 \
    || { cat "$TMP/patch.log"; verdict "patch does not apply" fail; }
cmp -s "$ROOT/rtl/quadsine_seq.sv" "$TMP/src/rtl/quadsine_seq.sv" \
    && verdict "patch changed nothing" fail

RTL=$TMP/src/rtl/quadsine_seq.sv OUT=$TMP/build "$ROOT/tb/run_reset.sh" >"$TMP/bench.log" 2>&1
rc=$?
sed 's/^/  faulty copy: /' "$TMP/bench.log"
nf=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$TMP/bench.log" | tail -1)
[ -n "$nf" ] || verdict "bench printed no failures line" fail
[ "$rc" -ne 0 ] || verdict "bench passed the faulty sequencer" fail
[ "$nf" -gt 0 ] || verdict "bench failed without counting a failure" fail
grep -q 'not cleared asynchronously' "$TMP/bench.log" \
    || verdict "bench failed, but not on the asynchronous clear" fail
verdict "bench reports $nf failures on the faulty copy, as it must" pass
