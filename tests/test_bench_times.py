import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_times", ROOT / "tools/bench_times.py")
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def run(path, start, end, log=True):
    """A run's command line written at start and its log at end, in seconds."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("cmd")
    os.utime(path, (start, start))
    if log:
        done = path.with_name(path.name[:-len(".cmd")])
        done.write_text("log")
        os.utime(done, (end, end))


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "trilevel_tx"
    (folder / "report.json").parent.mkdir(parents=True)
    (folder / "report.json").write_text("{}")
    run(folder / "spec/sideband/tt_sample_1/command.log.cmd", 1000, 1300)
    run(folder / "spec/sideband/tt_sample_2/command.log.cmd", 1000, 1060)
    # a post script inside a bench run's folder ends with it, so it adds nothing
    run(folder / "spec/chain/tt/run.log.cmd", 2000, 2120)
    run(folder / "spec/chain/tt/post.log.cmd", 2120, 2180)
    run(folder / "cells/upmixer/extract.log.cmd", 0, 30)
    # a fault's nested signoff run, and a run inside it
    run(folder / "faults/heavy_phase_wire/run.log.cmd", 3000, 3900)
    (folder / "faults/heavy_phase_wire/run").mkdir()
    run(folder / "faults/heavy_phase_wire/run/spec/model/tt/command.log.cmd", 3000, 3240)
    return folder


def test_runs_are_summed_by_bench_and_a_fault_by_its_own_runs(run_folder):
    totals = {}
    for key, seconds in bench_times.runs(run_folder):
        totals[key] = totals.get(key, 0) + seconds
    assert totals == {("trilevel_tx", "spec", "sideband"): 360, ("trilevel_tx", "spec", "chain"): 180,
                      ("trilevel_tx", "cells", "extract"): 30,
                      ("trilevel_tx", "fault heavy_phase_wire: spec", "model"): 240}


def test_a_tool_run_without_its_log_fails(run_folder):
    run(run_folder / "drc/magic_drc.log.cmd", 0, 0, log=False)
    with pytest.raises(SystemExit):
        list(bench_times.runs(run_folder))


def test_a_folder_without_a_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["bench_times", str(tmp_path)])
    with pytest.raises(SystemExit):
        bench_times.main()
