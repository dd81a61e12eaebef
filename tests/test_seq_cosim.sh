#!/usr/bin/env bash
# test_seq_cosim.sh: runs benches/seq_cosim_check.sp standalone (one
# ngspice process a run, since Icarus starts once a process), with $ROOT
# replaced in a copy of circuits/seq_cosim.sp, in a temporary folder.
#   1. 1 MHz clock at 1.08, 1.2 and 1.32 V: rst_fall_edge = N_RST + 2
#      (N_RST read from the RTL), rst falling 0 to 5 ns after that edge,
#      high before it from 1 ns on, READY low all through.
#   2. 500 kHz clock at 1.2 V: the same edge count, and rst_fall_us at
#      the time that the 2 us period gives (catches a factor of 2).
#   3. en_int never rises: the bench must fail, not print a figure.
# Needs build/rtl/quadsine_seq.vvp (make -C rtl). Prints one line per
# case and `N passed, N failed`; exits non-zero on any failure.
set -u

ROOT=$(cd "$(dirname "$0")/.." && pwd)
BENCH=$ROOT/benches/seq_cosim_check.sp
CELL=$ROOT/circuits/seq_cosim.sp
VVP=$ROOT/build/rtl/quadsine_seq.vvp
TMP=$(mktemp -d) || exit 1
trap 'rm -rf "$TMP"' EXIT
pass=0
failn=0
ok()  { echo "PASS $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1"; failn=$((failn + 1)); }
finish() { echo "$pass passed, $failn failed"; [ "$failn" -eq 0 ]; exit $?; }

for f in "$BENCH" "$CELL" "$VVP" "$ROOT/rtl/quadsine_seq.sv"; do
    [ -f "$f" ] || { bad "missing $f"; finish; }
done
command -v ngspice >/dev/null 2>&1 || { bad "ngspice not found"; finish; }
N_RST=$(sed -n 's/.*parameter int N_RST *= *\([0-9][0-9]*\).*/\1/p' "$ROOT/rtl/quadsine_seq.sv")
[ -n "$N_RST" ] || { bad "N_RST not found in the RTL"; finish; }
EXPECT=$((N_RST + 2))

# run NAME VDD PERIOD_US [no_en]: writes the deck, runs ngspice, leaves
# the log in $TMP/NAME.log and returns ngspice's exit status.
run() {
    local name=$1 vdd=$2 per=$3 mode=${4:-}
    local dir=$TMP/$name
    mkdir -p "$dir"
    printf 'set num_threads=1\n' >"$dir/.spiceinit"
    sed "s|\$ROOT|$ROOT|" "$CELL" >"$dir/seq_cosim.sp"
    {
        echo "* seq_cosim_check, $name"
        echo ".param vdd=$vdd"
        sed -n '2,$p' "$BENCH" | sed 's|^\.include \.\./circuits/seq_cosim\.sp|.include seq_cosim.sp|'
    } >"$dir/deck.sp"
    local width
    width=$(awk -v p="$per" 'BEGIN { printf "%gn", p * 500 - 2 }')
    sed -i "s|^vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)|vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n $width ${per}u)|" "$dir/deck.sp"
    grep -q "^vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n $width ${per}u)" "$dir/deck.sp" || return 3
    if [ "$per" != 1 ]; then
        sed -i "s|^  tran 2n 75u|  tran 2n $(awk -v p="$per" 'BEGIN { print 10 + 70 * p }')u|" "$dir/deck.sp"
    fi
    [ "$mode" = no_en ] && sed -i 's|^ven  en_src 0 pulse.*|ven  en_src 0 0|' "$dir/deck.sp"
    (cd "$dir" && ngspice -b deck.sp) >"$TMP/$name.log" 2>&1
}
fig() { sed -n "s/^$2 = \([-0-9.eE+]*\)\$/\1/p" "$TMP/$1.log" | tail -1; }

for vdd in 1.08 1.2 1.32; do
    name=v$vdd
    if ! run "$name" "$vdd" 1; then tail -5 "$TMP/$name.log"; bad "$name: ngspice failed"; continue; fi
    e=$(fig "$name" rst_fall_edge); us=$(fig "$name" rst_fall_us); d=$(fig "$name" rst_delay_ns)
    h=$(fig "$name" rst_hold_min_v); r=$(fig "$name" ready_max_v)
    echo "$name: rst_fall_us = $us rst_fall_edge = $e rst_delay_ns = $d rst_hold_min_v = $h ready_max_v = $r"
    if [ -n "$e" ] && [ -n "$d" ] && [ -n "$h" ] && [ -n "$r" ] && [ "$e" = "$EXPECT" ] \
        && awk -v d="$d" -v h="$h" -v r="$r" -v v="$vdd" \
            'BEGIN { exit !(d > 0 && d < 5 && h > 0.9 * v && r < 0.1 * v) }'; then
        ok "$name: rst high until edge $EXPECT, READY low"
    else
        bad "$name: expected edge $EXPECT, delay 0 to 5 ns, rst high before, READY low"
    fi
done

if run p2 1.2 2; then
    e=$(fig p2 rst_fall_edge); us=$(fig p2 rst_fall_us)
    echo "p2: rst_fall_us = $us rst_fall_edge = $e"
    # clock edges at 0.5 + 2k us: the first after en_int (5 us) is 6.5 us,
    # edge N_RST + 2 comes N_RST + 1 periods of 2 us later
    if [ "$e" = "$EXPECT" ] && [ -n "$us" ] && awk -v a="$us" -v n="$((N_RST + 1))" \
        'BEGIN { x = a - (6.5 + 2 * n); exit !(x > 0 && x < 0.005) }'; then
        ok "p2: 2 us clock, same edge, time scales with the period"
    else
        bad "p2: 2 us clock gives edge $e at $us us"
    fi
else
    tail -5 "$TMP/p2.log"; bad "p2: ngspice failed"
fi

if run no_en 1.2 1 no_en; then
    bad "no_en: bench exited 0 with en_int never rising"
elif grep -q '^rst_fall_us = ' "$TMP/no_en.log"; then
    bad "no_en: bench printed a figure with en_int never rising"
else
    ok "no_en: bench fails when en_int never rises"
fi
finish
