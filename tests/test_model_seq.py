import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def run_bench(tmp_path, **settings):
    env = os.environ | {"OUT": str(tmp_path)} | {key: str(value) for key, value in settings.items()}
    done = subprocess.run(["bash", str(ROOT / "tb/run_seq_model.sh")], env=env, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return done, figures


def test_slowest_case_passes(tmp_path):
    done, figures = run_bench(tmp_path)
    assert done.returncode == 0, done.stdout
    assert figures["failures"] == "0"
    assert figures["rst_fall_edge"] == "66"
    assert figures["ready_rise_edge"] == "32834"
    assert 0.5 < float(figures["settled_ms"]) < 33.0


def test_amplitude_off_target_fails(tmp_path):
    done, figures = run_bench(tmp_path, TARGET=0.25)
    assert done.returncode != 0
    assert int(figures["failures"]) >= 1
    assert "outside 5% of 250.0 mVpp" in done.stdout


def test_early_ready_fails(tmp_path):
    done, figures = run_bench(tmp_path, N_READY=1000)
    assert done.returncode != 0
    assert int(figures["failures"]) >= 1


def test_missing_parameter_file_fails(tmp_path):
    done, figures = run_bench(tmp_path, PARAMS=tmp_path / "none.txt")
    assert done.returncode != 0
    assert figures["failures"] == "1"
    assert "missing" in done.stdout


def test_garbled_parameter_file_fails(tmp_path):
    params = tmp_path / "params.txt"
    text = (ROOT / "tests/cases/model_params_ss_cold_2k.txt").read_text()
    params.write_text(re.sub(r"^\+ki=.*$", "+ki=fast", text, flags=re.M))
    done, figures = run_bench(tmp_path, PARAMS=params)
    assert done.returncode != 0
    assert figures.get("failures") == "1"
