#!/usr/bin/env bash
# test_seq_netlist.sh: flow/gates.sh and flow/gates.py, without ngspice.
#   1. The netlist of the default RTL: one .subckt seq_gates with the
#      ports clk en_int rst ready vdd vss; every instance has as many nets
#      as its kit subcircuit has ports, and its supply nets in the kit's
#      VDD and VSS places; the flops number 4 + clog2(N_READY) (19).
#   2. With N_READY = 8 the counter narrows to clog2(N_RST) bits (10).
#   3. Garbled inputs must fail: a cell type the kit lacks, a pin left
#      open, a constant left on a pin, a missing file.
# Prints `N passed, N failed`; exits non-zero on any failure.
set -u

ROOT=$(cd "$(dirname "$0")/.." && pwd)
TMP=$(mktemp -d) || exit 1
trap 'rm -rf "$TMP"' EXIT
pass=0
failn=0
ok()  { echo "PASS $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1"; failn=$((failn + 1)); }
finish() { echo "$pass passed, $failn failed"; [ "$failn" -eq 0 ]; exit $?; }

[ -n "${PDK_ROOT:-}" ] || { bad "PDK_ROOT is not set"; finish; }
SPICE=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
[ -f "$SPICE" ] || { bad "missing $SPICE"; finish; }

# check_netlist FILE FLOPS: structure of a generated netlist
check_netlist() {
    python3 - "$1" "$SPICE" "$2" <<'EOF'
import sys
net, cells, flops = sys.argv[1], sys.argv[2], int(sys.argv[3])
ports = {}
for line in open(cells):
    w = line.split()
    if w and w[0].lower() == ".subckt":
        ports[w[1]] = w[2:]
lines = [l.split() for l in open(net) if l.strip() and not l.startswith("*")]
errors = []
if lines[0] != [".subckt", "seq_gates", "clk", "en_int", "rst", "ready", "vdd", "vss"]:
    errors.append(f"subckt line {lines[0]}")
if lines[-1] != [".ends", "seq_gates"]:
    errors.append(f"last line {lines[-1]}")
n_ff = 0
for w in lines[1:-1]:
    cell, nets = w[-1], w[1:-1]
    if cell not in ports:
        errors.append(f"{w[0]}: unknown cell {cell}")
        continue
    if len(nets) != len(ports[cell]):
        errors.append(f"{w[0]}: {len(nets)} nets for {len(ports[cell])} ports")
        continue
    for p, n in zip(ports[cell], nets):
        if (p == "VDD") != (n == "vdd") or (p == "VSS") != (n == "vss"):
            errors.append(f"{w[0]}: {p} on {n}")
    n_ff += cell.startswith("sg13g2_df")
if n_ff != flops:
    errors.append(f"{n_ff} flops, expected {flops}")
print("; ".join(errors) if errors else f"{len(lines) - 2} cells, {n_ff} flops")
sys.exit(1 if errors else 0)
EOF
}

if GATES_JSON=$TMP/full.json "$ROOT/flow/gates.sh" "$TMP/full.sp" >"$TMP/full.log" 2>&1; then
    if r=$(check_netlist "$TMP/full.sp" 19); then ok "default netlist: $r"; else bad "default netlist: $r"; fi
else
    cat "$TMP/full.log"; bad "gates.sh failed on the default RTL"
fi
if "$ROOT/flow/gates.sh" "$TMP/r8.sp" 8 >"$TMP/r8.log" 2>&1; then
    if r=$(check_netlist "$TMP/r8.sp" 10); then ok "N_READY = 8 netlist: $r"; else bad "N_READY = 8 netlist: $r"; fi
else
    cat "$TMP/r8.log"; bad "gates.sh failed with N_READY = 8"
fi

# garble NAME PYTHON: edit the JSON's first cell, expect gates.py to fail
garble() {
    [ -f "$TMP/full.json" ] || { bad "$1: no JSON to garble"; return; }
    python3 - "$TMP/full.json" "$TMP/$1.json" "$2" <<'EOF'
import json, sys
d = json.load(open(sys.argv[1]))
m = d["modules"]["quadsine_seq"]
name = sorted(m["cells"])[0]
cell = m["cells"][name]
exec(sys.argv[3])
json.dump(d, open(sys.argv[2], "w"))
EOF
    if python3 "$ROOT/flow/gates.py" "$TMP/$1.json" "$SPICE" "$TMP/$1.sp" >"$TMP/$1.log" 2>&1; then
        bad "$1: gates.py accepted it"
    else
        ok "$1: gates.py refused it ($(tail -1 "$TMP/$1.log"))"
    fi
}
garble unknown_cell 'cell["type"] = "nokit_inv_1"'
garble open_pin     'del cell["connections"][sorted(cell["connections"])[0]]'
garble constant     'cell["connections"][sorted(cell["connections"])[0]] = ["0"]'
if python3 "$ROOT/flow/gates.py" "$TMP/none.json" "$SPICE" "$TMP/none.sp" >/dev/null 2>&1; then
    bad "missing JSON: gates.py exited 0"
else
    ok "missing JSON: gates.py fails"
fi
finish
