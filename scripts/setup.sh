#!/usr/bin/env bash
# Set-up on a fresh machine of this project's kind: the Python packages the
# measurements import and the Debian packages the tests call; the EDA tools
# (ngspice with d_cosim, Icarus, Yosys, signoff) and the IHP kit come with
# the machine, and their absence fails here, not later.
set -euo pipefail
need_apt=()
for tool in patch make; do
  command -v "$tool" >/dev/null 2>&1 || need_apt+=("$tool")
done
if [ ${#need_apt[@]} -gt 0 ]; then
  apt-get update -qq
  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${need_apt[@]}"
fi
python3 -m pip install -q --disable-pip-version-check numpy scipy pytest matplotlib 2>&1 | grep -v "^WARNING: Running pip as" || true
python3 -c "import numpy, scipy, pytest, matplotlib" 
missing=0
for tool in ngspice iverilog vvp yosys signoff; do
  if ! command -v "$tool" >/dev/null 2>&1; then echo "setup: $tool is missing" >&2; missing=1; fi
done
[ -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" ] || { echo "setup: the IHP kit is missing under PDK_ROOT" >&2; missing=1; }
[ -f /usr/local/lib/ngspice/ivlng.so ] || { echo "setup: ngspice's ivlng.so (d_cosim with Icarus) is missing" >&2; missing=1; }
exit $missing
