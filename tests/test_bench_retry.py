"""run() of benches/osc.py: a transient stopped on a small step is rerun
with a smaller largest step; any other fault stops the bench."""
import importlib.util
import os
import pathlib
import stat

import pytest

spec = importlib.util.spec_from_file_location("osc_bench", pathlib.Path(__file__).parent.parent / "benches/osc.py")
osc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(osc)

# stand-in for ngspice: reads the deck's tmax, stops while it is above the
# given limit, writes run.txt otherwise
FAKE = """#!/usr/bin/env python3
import pathlib, re, sys
deck = pathlib.Path(sys.argv[-1]).read_text()
tmax = float(re.findall(r"^\\.param tmax=(\\S+)$", deck, re.M)[-1])
if tmax > {limit}:
    print("doAnalyses: TRAN:  Timestep too small; time = 1e-05, timestep = 6.25e-19: trouble with q1")
    print("tran simulation(s) aborted")
    print("{extra}")
    print("Accepted timepoints = 300")
    print("Rejected timepoints = 100")
    sys.exit(0)
pathlib.Path("run.txt").write_text("0 0\\n")
print("Accepted timepoints = 1000")
print("Rejected timepoints = 200")
"""


def setup_fake(tmp_path, monkeypatch, limit, extra=""):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    fake = bindir / "ngspice"
    fake.write_text(FAKE.format(limit=limit, extra=extra))
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{key}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))


def test_a_stopped_run_is_rerun_with_smaller_steps(tmp_path, monkeypatch, capsys):
    setup_fake(tmp_path, monkeypatch, limit=0.05e-6)
    folder, count = osc.run(tmp_path, "trial1", {"tmax": 0.1e-6}, trial=True)
    out = capsys.readouterr().out
    assert out.count("rerun with tmax") == 1
    assert "tmax = 40 ns" in out
    assert count == 1000 + 300
    assert (folder / "ngspice.stopped1.log").is_file() and not (folder / "ngspice.stopped2.log").exists()


def test_a_200khz_run_is_rerun_below_its_own_step(tmp_path, monkeypatch, capsys):
    setup_fake(tmp_path, monkeypatch, limit=0.02e-6)
    folder, count = osc.run(tmp_path, "final", {"tmax": 0.025e-6})
    out = capsys.readouterr().out
    assert out.count("rerun with tmax") == 1
    assert "tmax = 12 ns" in out or "tmax = 13 ns" in out
    assert count == 1000 + 300


def test_a_run_stopped_twice_fails(tmp_path, monkeypatch, capsys):
    setup_fake(tmp_path, monkeypatch, limit=0.01e-6)
    with pytest.raises(SystemExit):
        osc.run(tmp_path, "trial1", {"tmax": 0.1e-6}, trial=True)
    assert capsys.readouterr().out.count("rerun with tmax") == 1


def test_a_run_that_passes_at_once_is_not_rerun(tmp_path, monkeypatch, capsys):
    setup_fake(tmp_path, monkeypatch, limit=1.0)
    _, count = osc.run(tmp_path, "trial1", {"tmax": 0.5e-6}, trial=True)
    assert count == 1000
    assert "rerun" not in capsys.readouterr().out


def test_a_stop_at_every_step_or_another_fault_fails(tmp_path, monkeypatch):
    setup_fake(tmp_path, monkeypatch, limit=0.01e-6)
    with pytest.raises(SystemExit):
        osc.run(tmp_path, "trial1", {"tmax": 0.5e-6}, trial=True)


def test_another_fault_is_not_rerun(tmp_path, monkeypatch, capsys):
    setup_fake(tmp_path, monkeypatch, limit=0.05e-6, extra="Error: no such vector xdut.vtune")
    with pytest.raises(SystemExit):
        osc.run(tmp_path, "trial1", {"tmax": 0.1e-6}, trial=True)
    assert "rerun" not in capsys.readouterr().out


def test_options_reach_the_deck_and_its_rerun(tmp_path, monkeypatch):
    setup_fake(tmp_path, monkeypatch, limit=0.05e-6)
    folder, _ = osc.run(tmp_path, "start", {"tmax": 0.1e-6}, trial=True, options="maxord=1")
    deck = (folder / "start.sp").read_text()
    assert deck.count(".option maxord=1\n") == 1
    assert deck.rindex(".option maxord=1") > deck.rindex(".option method=gear")


def test_no_options_no_extra_line(tmp_path, monkeypatch):
    setup_fake(tmp_path, monkeypatch, limit=0.5e-6)
    folder, _ = osc.run(tmp_path, "trial1", {"tmax": 0.1e-6}, trial=True)
    assert ".option maxord" not in (folder / "trial1.sp").read_text()
