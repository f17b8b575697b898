"""Tests of doc/ledger.py: job times from the files' times of a hand-made signoff output folder."""

import os
import shutil
from pathlib import Path

import pytest

import loader  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "ledger_run"
T0 = 1.7e9

# seconds after T0 of each file: lo_buffer 6 min at tt (ngspice, then its post-script), 2 min at
# ss_cold, dcc_loop 9 min; the core's extraction and netgen, one after the other, 42 s
TIMES = {
    "spec/lo_buffer/tt/run.log.cmd": 0, "spec/lo_buffer/tt/run.log": 300, "spec/lo_buffer/tt/lo_m6.txt": 290,
    "spec/lo_buffer/tt/post.log.cmd": 301, "spec/lo_buffer/tt/post.log": 360,
    "spec/lo_buffer/ss_cold/run.log.cmd": 100, "spec/lo_buffer/ss_cold/run.log": 220,
    "spec/dcc_loop/tt/command.log.cmd": 50, "spec/dcc_loop/tt/dcc.txt": 530, "spec/dcc_loop/tt/command.log": 590,
    "cells/mixer_core/extract.log.cmd": 0, "cells/mixer_core/extract.log": 30,
    "cells/mixer_core/netgen.log.cmd": 30, "cells/mixer_core/netgen.log": 42,
    "README": 5000,
}


def tree(tmp_path, times=TIMES):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    for name, seconds in times.items():
        os.utime(run / name, (T0 + seconds, T0 + seconds))
    return run


def test_jobs_take_their_time_from_the_command_line_to_the_newest_file(tmp_path):
    ledger = loader.load("ledger", "doc")
    found = {(label, where): seconds for label, where, seconds in ledger.jobs(tree(tmp_path))}
    assert found[("lo_buffer", "tt")] == pytest.approx(360)               # ngspice and post: one job
    assert found[("lo_buffer", "ss_cold")] == pytest.approx(120)
    assert found[("dcc_loop", "tt")] == pytest.approx(540)                # the newest file, not the log
    assert found[("cells/mixer_core", "-")] == pytest.approx(42)          # from the oldest command line
    assert len(found) == 4                                                # README is no job


def test_ledger_sums_per_bench_and_finds_the_longest_in_either_order(tmp_path):
    ledger = loader.load("ledger", "doc")
    table = ledger.ledger(ledger.jobs(tree(tmp_path)))
    count, total, longest, at = table["lo_buffer"]
    assert (count, at) == (2, "tt")
    assert total == pytest.approx(8.0) and longest == pytest.approx(6.0)
    swapped = dict(TIMES, **{"spec/lo_buffer/tt/lo_m6.txt": 20, "spec/lo_buffer/tt/run.log": 40,
                             "spec/lo_buffer/tt/post.log.cmd": 41, "spec/lo_buffer/tt/post.log": 60,
                             "spec/lo_buffer/ss_cold/run.log": 700})
    table = ledger.ledger(ledger.jobs(tree(tmp_path / "b", swapped)))
    count, total, longest, at = table["lo_buffer"]
    assert (count, at) == (2, "ss_cold")
    assert total == pytest.approx(11.0) and longest == pytest.approx(10.0)
    assert table["dcc_loop"][:3] == (1, pytest.approx(9.0), pytest.approx(9.0))


def test_ledger_fails_on_a_folder_it_cannot_read(tmp_path):
    ledger = loader.load("ledger", "doc")
    with pytest.raises(ledger.LedgerError):
        ledger.jobs(tmp_path / "absent")
    (tmp_path / "empty" / "spec").mkdir(parents=True)
    with pytest.raises(ledger.LedgerError):                                 # no job in it
        ledger.jobs(tmp_path / "empty")
    run = tree(tmp_path, dict(TIMES, **{"spec/dcc_loop/tt/dcc.txt": 10, "spec/dcc_loop/tt/command.log": 20}))
    with pytest.raises(ledger.LedgerError):                                 # files older than the command
        ledger.jobs(run)
    run = tree(tmp_path / "c")
    for name in ("extract.log", "netgen.log"):
        (run / "cells/mixer_core" / name).unlink()
    with pytest.raises(ledger.LedgerError):                                 # a job that wrote nothing
        ledger.jobs(run)
    with pytest.raises(SystemExit):
        ledger.main([str(tmp_path / "absent")])


def test_ledger_prints_the_table(tmp_path, capsys):
    ledger = loader.load("ledger", "doc")
    ledger.main([str(tree(tmp_path))])
    out = capsys.readouterr().out
    assert "| dcc_loop | 1 | 9.0 | 9.0 | tt |" in out
    assert "| lo_buffer | 2 | 8.0 | 6.0 | tt |" in out
    assert "| cells/mixer_core | 1 | 0.7 | 0.7 | - |" in out
    assert "| all | 4 | 17.7 | 9.0 | |" in out


def test_a_command_that_waits_on_nested_jobs_is_not_counted(tmp_path):
    ledger = loader.load("ledger", "doc")
    run = tree(tmp_path)
    # a fault: signoff runs the patched copy in faults/F/run, its wrapper's log in faults/F
    fault = run / "faults" / "f"
    job = fault / "run" / "spec" / "model" / "tt"
    job.mkdir(parents=True)
    for path, seconds in ((fault / "run.log.cmd", 0), (job / "command.log.cmd", 10), (job / "command.log", 190),
                          (fault / "run.log", 200)):
        path.write_text("cd copy && signoff run signoff/x.toml --only =spec --out run\n" if path.name == "run.log.cmd" else "x\n")
        os.utime(path, (T0 + seconds, T0 + seconds))
    found = {(label, where): seconds for label, where, seconds in ledger.jobs(run)}
    assert found[("model (faults/f/run)", "tt")] == pytest.approx(180)
    assert not any(label == "faults/f" for label, _ in found)
    assert [(label, seconds) for label, _, seconds in ledger.jobs(run, waiting=True)] == [("faults/f", pytest.approx(200))]
