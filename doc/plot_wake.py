#!/usr/bin/env python3
"""V1, V2 and the envelope from EN of a whole-circuit record.

Usage: plot_wake.py RUN_FOLDER OUT.png. RUN_FOLDER holds run.txt (written
by benches/quadsine_tb.sp: outi_p, outi_n, outq_p, outq_n, i(vdd), cmp) and
aux.txt. The picture is generated: rerun this to remake it."""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import measure  # noqa: E402

folder, out = pathlib.Path(sys.argv[1]), sys.argv[2]
t, s = measure.load_wrdata(folder / "run.txt", ["outi_p", "outi_n", "outq_p", "outq_n", "idd", "cmp"])
i = (s["outi_p"] - s["outi_n"]) * 1e3
q = (s["outq_p"] - s["outq_n"]) * 1e3
tm, pp = measure.envelope(t, i / 1e3)
fig, ax = plt.subplots(figsize=(7, 3.2), dpi=100)
ax.plot(t * 1e3, i, lw=0.6, label="V1 (I), mV")
ax.plot(t * 1e3, q, lw=0.6, label="V2 (Q), mV")
ax.plot(tm * 1e3, pp * 1e3, "k.-", ms=2, lw=0.8, label="V1 peak-to-peak per cycle, mV")
ax.set_xlabel("time from t = 0 (EN at 10 us), ms")
ax.set_title(sys.argv[3] if len(sys.argv) > 3 else folder.as_posix(), fontsize=8)
ax.legend(fontsize=7, loc="lower right")
ax.grid(alpha=0.3)
fig.tight_layout()
fig.savefig(out)
