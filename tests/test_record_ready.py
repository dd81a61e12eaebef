"""scripts/record_ready.py on a spec folder written here (tests/cases/ready2k,
made-up figures): each corner's line, a corner with no value, and missing or
garbled input, which must fail."""
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).parent.parent
CASE = ROOT / "tests/cases/ready2k"


def record(spec, out):
    return subprocess.run([sys.executable, str(ROOT / "scripts/record_ready.py"), str(spec), str(out),
                           "--command", "signoff sim X osc2k"], capture_output=True, text=True)


def copy(tmp_path):
    spec = tmp_path / "spec"
    shutil.copytree(CASE, spec)
    return spec


def test_each_corner_gets_its_own_figures(tmp_path):
    done = record(CASE, tmp_path / "out.md")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "out.md").read_text()
    assert "| tt | 0.5 | 0.37 | 2.066 | 0.16 | 201, 201, 201, 201 | 202, 202, 202, 202 | 300,000 |" in text
    assert "| ss_cold | 0.25 | 0.504 | 2.08 | 0.25 |" in text
    assert "| ff_hot | 1.5 | 0.22 | 2.14 | 0.09 | 201, 201, 201, 201 | 203, 202, 202, 202 | 290,000 |" in text
    assert "`signoff sim X osc2k`" in text
    assert "| start (test input) | at most 8 | 1.5 |" in text


def test_a_corner_without_value_is_written_and_fails(tmp_path):
    spec = copy(tmp_path)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nstart_2k,tt,0.5,%,schematic\n"
                                     "start_2k,ss_cold,0.25,%,schematic\n")
    log = spec / "osc2k/ff_hot/command.log"
    log.write_text(log.read_text() + "start: f = 1.85 kHz lies outside 2 to 2.2 kHz\n")
    done = record(spec, tmp_path / "out.md")
    assert done.returncode == 1
    text = (tmp_path / "out.md").read_text()
    assert "| ff_hot | no value: start: f = 1.85 kHz lies outside 2 to 2.2 kHz |" in text
    assert "| tt | 0.5 |" in text


def test_a_missing_log_fails(tmp_path):
    spec = copy(tmp_path)
    (spec / "osc2k/ss_cold/command.log").unlink()
    done = record(spec, tmp_path / "out.md")
    assert done.returncode != 0 and "missing" in done.stderr
    assert not (tmp_path / "out.md").exists()


def test_a_missing_table_fails(tmp_path):
    spec = copy(tmp_path)
    (spec / "table.md").unlink()
    assert record(spec, tmp_path / "out.md").returncode != 0


def test_a_garbled_line_fails(tmp_path):
    spec = copy(tmp_path)
    log = spec / "osc2k/tt/command.log"
    log.write_text(log.read_text().replace("vtune_v = 0.37", "vtune_v = 0.3.7"))
    done = record(spec, tmp_path / "out.md")
    assert done.returncode != 0
    assert not (tmp_path / "out.md").exists()


def test_a_foreign_row_fails(tmp_path):
    spec = copy(tmp_path)
    with open(spec / "values.csv", "a") as f:
        f.write("amp_20k,tt,200,mVpp,schematic\n")
    assert record(spec, tmp_path / "out.md").returncode != 0


def test_a_garbled_vpp_list_fails(tmp_path):
    spec = copy(tmp_path)
    log = spec / "osc2k/ff_hot/command.log"
    log.write_text(log.read_text().replace("203, 202, 202, 202 mV", "203, 2o2, 202, 202 mV"))
    done = record(spec, tmp_path / "out.md")
    assert done.returncode != 0
    assert not (tmp_path / "out.md").exists()
