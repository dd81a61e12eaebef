#!/usr/bin/env bash
# test_seq_gates.sh: the sequencer's gate netlist (build/rtl/seq_gates.sp,
# `make -C rtl gates`) on the kit's standard-cell transistors in ngspice.
#   - Supply current with en_int low, at tt and ff_hot: iseq_na with CLK at
#     1 MHz, ileak_na with CLK held low. Average over 5 whole periods.
#   - Known answer for that measure: a 1.2 MOhm resistor added across the
#     supply at tt must add vdd / 1.2 MOhm (1000 nA) within 1%.
#   - Count: a second synthesis with N_READY = 8; en_int rises at 5 us;
#     rst must fall on clock edge N_RST + 2 (N_RST read from the RTL) and
#     READY 8 edges later.
# The clock is a PWL with 200 ps points across each 2 ns edge and for
# 1 ns after it: with the plain PULSE, the solver stepped over the flops'
# switching in one 0.8 ns step and the counter miscounted, or stopped with
# 'timestep too small'. Runs two ngspice at a time, one thread each. Logs
# and decks stay in build/rtl/gates_check/. Prints the figures and
# `N passed, N failed`; exits non-zero on any failure.
set -u

ROOT=$(cd "$(dirname "$0")/.." && pwd)
GATES=$ROOT/build/rtl/seq_gates.sp
W=$ROOT/build/rtl/gates_check
pass=0
failn=0
ok()  { echo "PASS $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1"; failn=$((failn + 1)); }
finish() { echo "$pass passed, $failn failed"; [ "$failn" -eq 0 ]; exit $?; }

[ -n "${PDK_ROOT:-}" ] || { bad "PDK_ROOT is not set"; finish; }
MODELS=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
OSDI=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
for f in "$GATES" "$CELLS" "$MODELS/cornerMOSlv.lib" "$OSDI/psp103.osdi" "$ROOT/rtl/quadsine_seq.sv"; do
    [ -f "$f" ] || { bad "missing $f"; finish; }
done
command -v ngspice >/dev/null 2>&1 || { bad "ngspice not found"; finish; }
N_RST=$(sed -n 's/.*parameter int N_RST *= *\([0-9][0-9]*\).*/\1/p' "$ROOT/rtl/quadsine_seq.sv")
[ -n "$N_RST" ] || { bad "N_RST not found in the RTL"; finish; }

rm -rf "$W" && mkdir -p "$W" || { bad "cannot make $W"; finish; }
"$ROOT/flow/gates.sh" "$W/seq_gates_r8.sp" 8 >"$W/gates_r8.log" 2>&1 \
    || { cat "$W/gates_r8.log"; bad "synthesis with N_READY = 8 failed"; finish; }
cat >"$W/.spiceinit" <<EOF
set num_threads=1
set ng_nomodcheck
osdi $OSDI/psp103.osdi
osdi $OSDI/psp103_nqs.osdi
osdi $OSDI/r3_cmc.osdi
osdi $OSDI/mosvar.osdi
EOF

header() {  # corner: the kit's MOS models, temperature and supply
    case $1 in
        tt)     echo ".lib $MODELS/cornerMOSlv.lib mos_tt"; echo ".temp 27"; echo ".param vdd=1.2" ;;
        ff_hot) echo ".lib $MODELS/cornerMOSlv.lib mos_ff"; echo ".temp 85"; echo ".param vdd=1.32" ;;
    esac
}

# 1 MHz clock, 2 ns edges in 10 segments and 5 more points after each
# edge, one period (0 to 1000 ns) repeated.
CLOCK=$(awk 'BEGIN {
    n = 10; m = 5; dt = 2.0 / n; s = "0n 0"
    for (k = 1; k <= m; k++) s = s sprintf(" %.3fn 0", dt * k)
    s = s " 500n 0"
    for (k = 1; k <= n; k++) s = s sprintf(" %.3fn {%g*vdd}", 500 + dt * k, k / n)
    for (k = 1; k <= m; k++) s = s sprintf(" %.3fn {vdd}", 502 + dt * k)
    s = s " 998n {vdd}"
    for (k = 1; k <= n; k++) s = s sprintf(" %.3fn {%g*vdd}", 998 + dt * k, 1 - k / n)
    print "vclk clk_src 0 pwl(" s ") r=0" }')

# pd deck: en_int low; CLK running (clk) or held low (stop); extra R (r)
pd_deck() {
    local corner=$1 mode=$2 extra=${3:-}
    header "$corner"
    echo ".include $CELLS"
    echo ".include $GATES"
    echo "vdd vdd 0 {vdd}"
    if [ "$mode" = clk ]; then echo "$CLOCK"; else echo "vclk clk_src 0 0"; fi
    echo "rclk clk_src clk 1k"
    echo "ven en_src 0 0"
    echo "ren en_src en_int 1k"
    echo "xseq clk en_int rst ready vdd 0 seq_gates"
    [ "$extra" = r ] && echo "rknown vdd 0 1.2meg"
    cat <<'EOF'
.control
save vdd#branch rst ready
tran 100n 8u
meas tran iavg avg vdd#branch from=3u to=8u
meas tran rmin min v(rst) from=3u to=8u
meas tran rdmax max v(ready) from=3u to=8u
let i_na = -iavg * 1e9
echo "i_na = $&i_na"
echo "rst_min_v = $&rmin"
echo "ready_max_v = $&rdmax"
.endc
.end
EOF
}

count_deck() {
    header tt
    echo ".include $CELLS"
    echo ".include $W/seq_gates_r8.sp"
    echo "vdd vdd 0 {vdd}"
    echo "$CLOCK"
    echo "rclk clk_src clk 1k"
    echo "ven en_src 0 pulse(0 {vdd} 5u 2n 2n 1 2)"
    echo "ren en_src en_int 1k"
    echo "xseq clk en_int rst ready vdd 0 seq_gates"
    cat <<EOF
.control
save vdd clk en_int rst ready
tran 100n $((N_RST + 16))u
let vhalf = 0.5 * v(vdd)[0]
meas tran t_en when v(en_int)=vhalf rise=1
meas tran t_rst when v(rst)=vhalf fall=1
meas tran t_rdy when v(ready)=vhalf rise=1
meas tran t_c1 when v(clk)=vhalf rise=1 td=\$&t_en
meas tran t_c2 when v(clk)=vhalf rise=2 td=\$&t_en
meas tran rst_before find v(rst) at=4u
let period = t_c2 - t_c1
let rst_fall_edge = 1 + floor((t_rst - t_c1) / period)
let ready_rise_edge = 1 + floor((t_rdy - t_c1) / period)
let rst_fall_us = t_rst * 1e6
echo "rst_fall_us = \$&rst_fall_us"
echo "rst_fall_edge = \$&rst_fall_edge"
echo "ready_rise_edge = \$&ready_rise_edge"
echo "rst_before_v = \$&rst_before"
.endc
.end
EOF
}

run() {  # name: runs $W/name.sp, log in $W/name.log
    (cd "$W" && ngspice -b "$1.sp") >"$W/$1.log" 2>&1
}
fig() { sed -n "s/^$2 = \([-0-9.eE+]*\)\$/\1/p" "$W/$1.log" | tail -1; }
clean_run() {  # name: ngspice exit 0 and no aborted analysis
    if [ "$(cat "$W/$1.rc")" != 0 ] || grep -qiE 'timestep too small|simulation\(s\) aborted' "$W/$1.log"; then
        grep -iE 'error|too small|aborted' "$W/$1.log" | head -3
        return 1
    fi
}

pd_deck tt clk      >"$W/pd_tt_clk.sp"
pd_deck tt stop     >"$W/pd_tt_stop.sp"
pd_deck tt stop r   >"$W/pd_tt_known.sp"
pd_deck ff_hot clk  >"$W/pd_ff_hot_clk.sp"
pd_deck ff_hot stop >"$W/pd_ff_hot_stop.sp"
count_deck          >"$W/count_tt.sp"

# two at a time: the long count beside the pd runs in turn
SECONDS=0
(run count_tt; echo $? >"$W/count_tt.rc") &
for n in pd_tt_clk pd_tt_stop pd_tt_known pd_ff_hot_clk pd_ff_hot_stop; do
    run "$n"; echo $? >"$W/$n.rc"
done
wait
echo "ngspice runs took $SECONDS s"

for corner in tt ff_hot; do
    c=pd_${corner}_clk; s=pd_${corner}_stop
    if clean_run "$c" && clean_run "$s"; then
        ic=$(fig "$c" i_na); is=$(fig "$s" i_na)
        rc=$(fig "$c" rst_min_v); rr=$(fig "$c" ready_max_v)
        echo "$corner: iseq_na = $ic (CLK 1 MHz)  ileak_na = $is (CLK low)  rst_min_v = $rc ready_max_v = $rr"
        if [ -n "$ic" ] && [ -n "$is" ] && [ -n "$rc" ] && [ -n "$rr" ] && awk -v a="$ic" -v b="$is" -v r="$rc" -v q="$rr" \
            'BEGIN { exit !(b > 0 && a > b && r > 1.0 && q < 0.1) }'; then
            ok "$corner: en_int low holds rst high and READY low; the clock costs current"
        else
            bad "$corner: figures out of sense"
        fi
    else
        bad "$corner: a pd run failed"
    fi
done

if clean_run pd_tt_known && clean_run pd_tt_stop; then
    ik=$(fig pd_tt_known i_na); is=$(fig pd_tt_stop i_na)
    echo "known: ileak_na = $is, with 1.2 MOhm: $ik"
    if [ -n "$ik" ] && [ -n "$is" ] && awk -v a="$ik" -v b="$is" 'BEGIN { d = a - b; exit !(d > 990 && d < 1010) }'; then
        ok "known: a 1.2 MOhm load reads 1000 nA more"
    else
        bad "known: a 1.2 MOhm load did not read 1000 nA more"
    fi
else
    bad "known: a run failed"
fi

if clean_run count_tt; then
    e=$(fig count_tt rst_fall_edge); r=$(fig count_tt ready_rise_edge)
    us=$(fig count_tt rst_fall_us); b=$(fig count_tt rst_before_v)
    echo "count (N_READY = 8): rst_fall_us = $us rst_fall_edge = $e ready_rise_edge = $r rst_before_v = $b"
    if [ "$e" = "$((N_RST + 2))" ] && [ "$r" = "$((N_RST + 10))" ] \
        && awk -v v="$b" 'BEGIN { exit !(v > 1.0) }'; then
        ok "count: rst falls on edge $((N_RST + 2)), READY 8 edges later"
    else
        bad "count: expected edges $((N_RST + 2)) and $((N_RST + 10))"
    fi
else
    bad "count: ngspice run failed"
fi
finish
