"""load_wrdata: both ngspice layouts, and every malformed input raises."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure as m  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NAMES = ["a", "b", "ivs"]


def test_ngspice_layouts_agree_and_map_columns():
    # Files written by ngspice 45 from cases/wrdata_probe.sp:
    # v(a) = 0.1 sin(2 pi 20k t); a 10k resistor to b; i(vs) = -(v(a) - v(b)) / 10k.
    tp, cp = m.load_wrdata(CASES / "wrdata_paired.txt", NAMES)
    ts, cs = m.load_wrdata(CASES / "wrdata_single.txt", NAMES)
    assert len(tp) == 59 and np.array_equal(tp, ts)
    for name in NAMES:
        assert np.array_equal(cp[name], cs[name])
    assert np.max(np.abs(cp["a"] - 0.1 * np.sin(2 * np.pi * 20e3 * tp))) < 1e-7
    assert np.max(np.abs(cp["ivs"] + (cp["a"] - cp["b"]) / 10e3)) < 1e-10
    assert np.max(np.abs(cp["b"])) > 0.01  # b is not a copy of a or of the current
    assert np.max(np.abs(cp["b"] - cp["a"])) > 0.01


def _write(path, rows):
    path.write_text("\n".join(" ".join(f"{v:.8e}" for v in r) for r in rows) + "\n")


def test_generated_layouts(tmp_path):
    t = np.array([0.0, 1e-6, 2.5e-6, 3e-6, 7e-6])
    x, y = np.sin(t * 1e5), np.cos(t * 1e5)
    _write(tmp_path / "p.txt", np.column_stack([t, x, t, y]))
    _write(tmp_path / "s.txt", np.column_stack([t, x, y]))
    for f in ("p.txt", "s.txt"):
        tt, c = m.load_wrdata(tmp_path / f, ["x", "y"])
        assert np.allclose(tt, t, rtol=1e-8) and np.allclose(c["x"], x, atol=1e-8)
        assert np.allclose(c["y"], y, atol=1e-8)


def test_repeated_time_keeps_later_row(tmp_path):
    _write(tmp_path / "d.txt", [[0, 1], [1, 2], [1, 3], [2, 4], [3, 5]])
    t, c = m.load_wrdata(tmp_path / "d.txt", ["x"])
    assert list(t) == [0, 1, 2, 3] and list(c["x"]) == [1, 3, 4, 5]


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        m.load_wrdata(tmp_path / "none.txt", ["x"])


@pytest.mark.parametrize("text, names", [
    ("", ["x"]),                                                # empty
    ("\n\n", ["x"]),                                            # blank lines only
    ("0 1\n1 2\n2 abc\n3 4\n4 5\n", ["x"]),                     # garbled number
    ("0 1\n1 2\n2 3 4\n3 4\n4 5\n", ["x"]),                     # row of another width
    ("0 1 2\n1 2 3\n2 3 4\n3 4 5\n4 5 6\n", ["x", "y", "z"]),   # 3 columns for 3 vectors
    ("0 1 0 2\n1 2 1 3\n2 3 2.5 4\n3 4 3 5\n4 5 4 6\n", ["x", "y"]),  # time columns differ
    ("0 1\n1 2\n2 nan\n3 4\n4 5\n", ["x"]),                     # non-finite
    ("0 1\n2 2\n1 3\n3 4\n4 5\n", ["x"]),                       # time backwards
    ("0 1\n1 2\n", ["x"]),                                      # too short
    ("# t x\n0 1\n1 2\n2 3\n3 4\n", ["x"]),                     # a header
])
def test_malformed_raises(tmp_path, text, names):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(ValueError):
        m.load_wrdata(tmp_path / "bad.txt", names)
