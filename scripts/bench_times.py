#!/usr/bin/env python3
"""Print the run time of every bench run that the sign-off logs hold.

Reads build/signoff/CONFIG/spec/BENCH/POINT/command.log (lines '# run NAME
took X s', written by benches/osc.py for each ngspice run) and run.log
(ngspice's 'Total elapsed time (seconds) = X' of a plain deck). Fails if
there are no logs at all, since then nothing was timed."""
import pathlib
import re
import sys

root = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
rows = []
for log in sorted(root.glob("*/spec/*/*/*.log")):
    bench, point = log.parent.parent.name, log.parent.name
    text = log.read_text(errors="replace")
    runs = [float(x) for x in re.findall(r"^# run \S+ took ([0-9.]+) s", text, re.M)]
    runs += [float(x) for x in re.findall(r"Total elapsed time \(seconds\) = ([0-9.]+)", text)]
    if runs:
        rows.append((bench, point, len(runs), sum(runs), max(runs)))
    else:
        rows.append((bench, point, 0, float("nan"), float("nan")))
if not rows:
    print(f"no bench logs under {root}", file=sys.stderr)
    sys.exit(1)
print(f"{'bench':10} {'point':16} {'runs':>4} {'total_s':>9} {'longest_s':>9}")
for bench, point, n, total, longest in rows:
    print(f"{bench:10} {point:16} {n:4d} {total:9.1f} {longest:9.1f}")
