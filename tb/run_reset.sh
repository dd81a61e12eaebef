#!/usr/bin/env bash
# run_reset.sh: compile tb_seq_reset with Icarus for several parameter
# sets and run each with fixed seeds. Prints each run's figures, then the
# totals `unknown_outputs = N` and `failures = N` and a closing line
# `N passed, N failed` (runs); exits non-zero on any failure, unknown
# output, or run that could not compile, run or finish.
#
#   RTL=path/to/quadsine_seq.sv  design under test (default rtl/ copy)
#   OUT=folder                   build folder (default build/tb)
set -u

ROOT=$(cd "$(dirname "$0")/.." && pwd)
RTL=${RTL:-$ROOT/rtl/quadsine_seq.sv}
OUT=${OUT:-$ROOT/build/tb}
TB=$ROOT/tb/tb_seq_reset.sv

total_fail=0
total_unknown=0
runs=0
runs_ok=0

miss() {  # a run that could not give its figures counts as a failure
    echo "run_reset: $1"
    total_fail=$((total_fail + 1))
}

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        miss "$tool not found"
        echo "unknown_outputs = $total_unknown"
        echo "failures = $total_fail"
        echo "0 passed, 1 failed"
        exit 1
    fi
done
for f in "$RTL" "$TB"; do
    [ -f "$f" ] || miss "missing file $f"
done
mkdir -p "$OUT" || miss "cannot make $OUT"

# N_RST N_READY seed init start: the product counts with random and
# unknown starts, small counts in both orders (N_RST > N_READY and <), the
# least the bench can drive (1, 2); start "ramp" has bias_ok unknown until
# 100 ns, "low" has it low from t = 0 (as a d_cosim input starts).
CASES="
64 40 1 random ramp
64 40 2 random low
64 40 3 random ramp
64 40 4 random low
64 40 5 x ramp
64 40 6 x low
5 3 7 random ramp
3 11 8 random low
1 2 9 random ramp
64 32768 10 random ramp
"

if [ "$total_fail" -eq 0 ]; then
    while read -r nrst nready seed init start; do
        [ -n "$nrst" ] || continue
        runs=$((runs + 1))
        low=0; [ "$start" = low ] && low=1
        name="r${nrst}_${nready}_$start"
        vvp_file="$OUT/tb_seq_reset_$name.vvp"
        log="$OUT/tb_seq_reset_${name}_s$seed.log"
        rm -f "$vvp_file"
        if ! iverilog -g2012 -s tb_seq_reset \
                -Ptb_seq_reset.N_RST="$nrst" -Ptb_seq_reset.N_READY="$nready" \
                -Ptb_seq_reset.LOW_AT_START="$low" \
                -o "$vvp_file" "$TB" "$RTL" >"$log.compile" 2>&1; then
            cat "$log.compile"
            miss "compile failed for N_RST=$nrst N_READY=$nready"
            continue
        fi
        plus="+seed=$seed"
        [ "$init" = random ] && plus="$plus +random_init"
        vvp -n "$vvp_file" $plus >"$log" 2>&1
        rc=$?
        f=$(grep -c '^failures = [0-9][0-9]*$' "$log")
        u=$(grep -c '^unknown_outputs = [0-9][0-9]*$' "$log")
        e=$(grep -c '^bench_end$' "$log")
        if [ "$rc" -ne 0 ] || [ "$f" -ne 1 ] || [ "$u" -ne 1 ] || [ "$e" -ne 1 ]; then
            tail -20 "$log"
            miss "N_RST=$nrst N_READY=$nready seed=$seed: no complete result (exit $rc)"
            continue
        fi
        nf=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log")
        nu=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$log")
        rf=$(grep '^rst_fall_edge = ' "$log" | sed 's/.* = //' | sort -u | tr '\n' ' ')
        rr=$(grep '^ready_rise_edge = ' "$log" | sed 's/.* = //' | sort -u | tr '\n' ' ')
        echo "N_RST=$nrst N_READY=$nready seed=$seed init=$init start=$start:" \
             "rst_fall_edge = ${rf% } ready_rise_edge = ${rr% }" \
             "unknown_outputs = $nu failures = $nf"
        [ "$nf" -eq 0 ] && [ "$nu" -eq 0 ] || grep -E '^(FAIL|UNKNOWN)' "$log" | head -5
        total_fail=$((total_fail + nf))
        total_unknown=$((total_unknown + nu))
        [ "$nf" -eq 0 ] && [ "$nu" -eq 0 ] && runs_ok=$((runs_ok + 1))
    done <<EOF
$CASES
EOF
fi

[ "$runs" -gt 0 ] || miss "no run"
echo "runs = $runs"
echo "unknown_outputs = $total_unknown"
echo "failures = $total_fail"
nfailed=$((runs - runs_ok))
[ "$nfailed" -eq 0 ] && [ $((total_fail + total_unknown)) -gt 0 ] && nfailed=1
echo "$runs_ok passed, $nfailed failed"
[ "$total_fail" -eq 0 ] && [ "$total_unknown" -eq 0 ]
