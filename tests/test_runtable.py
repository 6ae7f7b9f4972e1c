"""Tests of the bench CPU table"""

import os

import pytest

from measure.runtable import TableError, ngspice_runs, table


def make_run(spec, bench, name, seconds):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    log = folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text("done\n")
    os.utime(deck, (1000, 1000))
    os.utime(log, (1000 + seconds, 1000 + seconds))


def test_runs_are_counted_and_timed_per_bench(tmp_path):
    print("checking run counts and minutes per bench")
    make_run(tmp_path, "osc", "tt", 600)
    make_run(tmp_path, "osc", "slow", 300)
    make_run(tmp_path, "stability", "tt", 30)
    lines = table(ngspice_runs(tmp_path))
    assert lines[2] == "| osc | 2 | 15.0 |"
    assert lines[3] == "| stability | 1 | 0.5 |"
    assert lines[-1] == "| all | 3 | 15.5 |"


def test_longest_bench_comes_first_in_either_order(tmp_path):
    print("checking the order of the rows")
    make_run(tmp_path, "alpha", "tt", 60)
    make_run(tmp_path, "beta", "tt", 120)
    assert table(ngspice_runs(tmp_path))[2].startswith("| beta |")
    assert table([("alpha", 120), ("beta", 60)])[2].startswith("| alpha |")


def test_nested_runs_count_under_their_bench(tmp_path):
    print("checking the runs of a command bench")
    make_run(tmp_path, "trim", "fast/code32", 90)
    make_run(tmp_path, "trim", "fast/hold_-40C_3.0V", 90)
    assert table(ngspice_runs(tmp_path))[2] == "| trim | 2 | 3.0 |"


def test_log_without_deck_fails(tmp_path):
    print("checking a log without its deck")
    folder = tmp_path / "osc" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("done\n")
    with pytest.raises(TableError):
        ngspice_runs(tmp_path)


def test_no_runs_fails(tmp_path):
    print("checking an empty run folder")
    with pytest.raises(TableError):
        table(ngspice_runs(tmp_path))
