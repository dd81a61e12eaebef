#!/usr/bin/env python3
"""Time and accepted timepoints of every bench run that the sign-off logs hold."""
import pathlib
import re
import sys

root = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
rows = []
for log in sorted(root.glob("*/spec/*/*/*.log")):
    bench, point = log.parent.parent.name, log.parent.name
    text = log.read_text(errors="replace")
    runs = [(float(s), int(n)) for s, n in
            re.findall(r"^# run \S+ took ([0-9.]+) s, (\d+) accepted timepoints", text, re.M)]
    seconds = re.findall(r"Total elapsed time \(seconds\) = ([0-9.]+)", text)
    points = re.findall(r"^Accepted timepoints = (\d+)", text, re.M)
    runs += [(float(s), int(n)) for s, n in zip(seconds, points + ["0"] * (len(seconds) - len(points)))]
    if runs:
        rows.append((bench, point, len(runs), sum(r[0] for r in runs), max(r[0] for r in runs),
                     sum(r[1] for r in runs)))
    elif log.name in ("command.log", "run.log"):
        rows.append((bench, point, 0, float("nan"), float("nan"), 0))
if not rows:
    print(f"no bench logs under {root}", file=sys.stderr)
    sys.exit(1)
print(f"{'bench':10} {'point':16} {'runs':>4} {'total_s':>9} {'longest_s':>9} {'timepoints':>10}")
for bench, point, n, total, longest, count in rows:
    print(f"{bench:10} {point:16} {n:4d} {total:9.1f} {longest:9.1f} {count:10d}")
