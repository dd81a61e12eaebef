"""timepoints() of benches/osc.py: the counts of ngspice's `rusage all`."""
import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location("osc_bench", pathlib.Path(__file__).parent.parent / "benches/osc.py")
osc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(osc)

LOG = """Total elapsed time (seconds) = 172.536
Transient timepoints = 19365
Accepted timepoints = 13846
Rejected timepoints = 5518
"""


def test_known_counts_in_their_places():
    assert osc.timepoints(LOG) == (13846, 5518)
    swapped = LOG.replace("= 13846", "= X").replace("= 5518", "= 13846").replace("= X", "= 5518")
    assert osc.timepoints(swapped) == (5518, 13846)


def test_missing_repeated_or_garbled_counts_fail():
    with pytest.raises(ValueError):
        osc.timepoints(LOG.replace("Accepted timepoints = 13846\n", ""))
    with pytest.raises(ValueError):
        osc.timepoints(LOG + "Accepted timepoints = 10\n")
    with pytest.raises(ValueError):
        osc.timepoints(LOG.replace("= 5518", "= 55x8"))
    with pytest.raises(ValueError):
        osc.timepoints("")


STOP = """doAnalyses: TRAN:  Timestep too small; time = 2.65e-05, timestep = 6.25e-19: trouble with xdut.xexp.xq1
tran simulation(s) aborted
Error: incomplete or empty netlist
Accepted timepoints = 2536
Rejected timepoints = 951
"""


def test_a_stop_on_a_small_step_is_told_from_other_faults():
    assert osc.stopped_at_small_step(STOP)
    assert not osc.stopped_at_small_step(STOP + "Error: no such vector xdut.vtune\n")
    assert not osc.stopped_at_small_step("Error: no such vector xdut.vtune\n")
    assert not osc.stopped_at_small_step(LOG)
    assert not osc.stopped_at_small_step("")
