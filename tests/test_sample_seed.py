"""sample_seed() of benches/osc.py: the mismatch seed of a model header."""
import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location("osc_seed", pathlib.Path(__file__).parent.parent / "benches/osc.py")
osc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(osc)

LIBS = ".lib /kit/models/cornerMOSlv.lib mos_tt{}\n.lib /kit/models/cornerHBT.lib hbt_typ{}\n"


def header(mismatch, options):
    tag = "_mismatch" if mismatch else ""
    return "* tt\n" + LIBS.format(tag, tag) + options + "\n"


def test_seed_of_a_sample():
    assert osc.sample_seed(header(True, ".option seed=3 method=gear reltol=1e-4")) == 3
    assert osc.sample_seed(header(True, ".option method=gear seed=12 reltol=1e-4")) == 12


def test_nominal_header_has_none():
    assert osc.sample_seed(header(False, ".option method=gear reltol=1e-4")) is None


@pytest.mark.parametrize("options", [".option method=gear reltol=1e-4",
                                     ".option seed=1\n.option seed=2",
                                     ".option seed=x1",
                                     "* .option seed=4"])
def test_mismatch_header_without_one_seed_fails(options):
    with pytest.raises(ValueError):
        osc.sample_seed(header(True, options))
