import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/passive_area.py"
CASES = ROOT / "tests/cases"
LEAVES = ["bias", "expvi", "ota", "lossctl", "detector", "pi"]


def run(*args, **env):
    merged = {**os.environ, **env}
    merged = {key: value for key, value in merged.items() if value is not None}
    return subprocess.run([sys.executable, str(BENCH), *map(str, args)], capture_output=True, text=True, env=merged)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_two_instances_known_area():
    done = run("top", CASES / "passive_area_two.sp")
    assert done.returncode == 0, done.stderr
    # six chans of 200 + 50 (one pair, a pair at m=2), 25 at m=2, 10 with a bend
    assert figures(done.stdout) == pytest.approx({"cap_area_um2": 1250.0, "res_area_um2": 320.0, "passive_area_um2": 1570.0}, abs=1e-3)


def test_missing_file_fails(tmp_path):
    done = run("top", tmp_path / "absent.sp")
    assert done.returncode == 1
    assert "absent.sp" in done.stderr


def test_cap_without_l_fails():
    done = run("top", CASES / "passive_area_no_l.sp")
    assert done.returncode == 1
    assert "cap_cmim without l" in done.stderr


@pytest.mark.parametrize("line, message", [
    ("xr1 a vss vss rsil l=12u b=0", "rsil without w"),
    ("xr1 a vss vss rsil w=0.5u l=12u b=0.5", "not a whole number"),
    ("xc1 a vss cap_cmim w=abc l=2u", "cannot read the number"),
    ("xq1 a vss nosuch", "nosuch, found in no netlist"),
    ("xc1 a vss cap_rfcmim w=10u l=10u", "does not size"),
])
def test_garbled_line_fails(tmp_path, line, message):
    path = tmp_path / "garbled.sp"
    path.write_text(f".subckt top a vss\n{line}\n.ends top\n")
    done = run("top", path)
    assert done.returncode == 1
    assert message in done.stderr


def test_missing_top_and_kit_fail(tmp_path):
    assert run("nosuch", CASES / "passive_area_two.sp").returncode == 1
    assert run("top", CASES / "passive_area_two.sp", PDK_ROOT=str(tmp_path / "nokit")).returncode == 1


def test_project_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / f"circuits/{cell}.sp").read_text() for cell in LEAVES))
    done = run(SIGNOFF_NETLIST=str(netlist))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["cap_area_um2"] > 0 and found["res_area_um2"] > 0
    assert found["passive_area_um2"] == pytest.approx(found["cap_area_um2"] + found["res_area_um2"], abs=2e-3)

    # no netlist, or one without the leaf cells
    assert run(SIGNOFF_NETLIST=None).returncode == 1
    netlist.write_text((ROOT / "circuits/bias.sp").read_text())
    assert run(SIGNOFF_NETLIST=str(netlist)).returncode == 1
