#!/usr/bin/env bash
# gates.sh: synthesise rtl/quadsine_seq.sv with Yosys to the kit's standard
# cells (typical 1.2 V, 25 C Liberty) and write it as the SPICE subcircuit
# seq_gates (flow/gates.py) for the power-down bench.
#
#   flow/gates.sh OUT.sp [N_READY]     (paths from the project's root)
#
# N_READY overrides the RTL's default (32768) for a short count check.
# The cells the platform keeps out of the flow are kept out here too.
# GATES_JSON=path keeps a copy of Yosys's JSON (for the generator's tests).
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
OUT=${1:?usage: flow/gates.sh OUT.sp [N_READY]}
NREADY=${2:-}
: "${PDK_ROOT:?PDK_ROOT is not set}"
CELLS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB=$CELLS/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SPICE=$CELLS/spice/sg13g2_stdcell.spice
for f in "$LIB" "$SPICE" "$ROOT/rtl/quadsine_seq.sv"; do
    [ -f "$f" ] || { echo "gates.sh: missing $f" >&2; exit 1; }
done
command -v yosys >/dev/null || { echo "gates.sh: yosys not found" >&2; exit 1; }

OUT=$(realpath -m "$OUT")
mkdir -p "$(dirname "$OUT")"
WORK=$(mktemp -d)
trap 'rm -rf "$WORK"' EXIT

GOPT=""
NOTE="N_READY = RTL default"
if [ -n "$NREADY" ]; then
    GOPT="-G N_READY=$NREADY"
    NOTE="N_READY = $NREADY (count check only)"
fi
DONT_USE="-dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2"

cat >"$WORK/seq.ys" <<EOF
read_liberty -lib $LIB
read_slang $GOPT rtl/quadsine_seq.sv
hierarchy -check -top quadsine_seq
synth -top quadsine_seq -flatten
dfflibmap $DONT_USE -liberty $LIB
abc $DONT_USE -liberty $LIB
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
stat -liberty $LIB
write_json $WORK/seq.json
EOF

(cd "$ROOT" && yosys -q -l "$WORK/yosys.log" "$WORK/seq.ys") \
    || { tail -20 "$WORK/yosys.log" >&2; echo "gates.sh: yosys failed" >&2; exit 1; }
if grep -q '\$_' "$WORK/seq.json"; then
    echo "gates.sh: unmapped internal cells left after synthesis" >&2
    exit 1
fi
[ -z "${GATES_JSON:-}" ] || cp "$WORK/seq.json" "$GATES_JSON"
python3 "$ROOT/flow/gates.py" "$WORK/seq.json" "$SPICE" "$OUT" \
    "Yosys $(yosys -V | awk '{print $2}'), Liberty $(basename "$LIB"), $NOTE."
