"""Tests of the bench CPU table"""

import os

import pytest

from measure.runtable import TableError, ngspice_runs, table, time_outs

LIMITS = {"osc": 30, "stability": 10, "trim": 60, "alpha": 5, "beta": 5}


def make_run(spec, bench, name, seconds, start=1000):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    log = folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text("done\n")
    os.utime(deck, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def test_runs_are_counted_and_timed_per_bench(tmp_path):
    print("checking run counts, minutes and time-outs per bench")
    make_run(tmp_path, "osc", "tt", 600)
    make_run(tmp_path, "osc", "slow", 300)
    make_run(tmp_path, "stability", "tt", 30)
    lines = table(ngspice_runs(tmp_path), LIMITS)
    assert lines[2] == "| osc | 2 | 15.0 | 10.0 | 30 |"
    assert lines[3] == "| stability | 1 | 0.5 | 0.5 | 10 |"
    assert lines[-1] == "| all | 3 | 15.5 | | |"


def test_longest_bench_comes_first_in_either_order(tmp_path):
    print("checking the order of the rows")
    make_run(tmp_path, "alpha", "tt", 60)
    make_run(tmp_path, "beta", "tt", 120)
    assert table(ngspice_runs(tmp_path), LIMITS)[2].startswith("| beta |")
    assert table([("alpha", "tt", 0, 120), ("beta", "tt", 0, 60)], LIMITS)[2].startswith("| alpha |")


def test_command_runs_add_up_inside_their_sign_off_run(tmp_path):
    print("checking the nested runs of a command bench")
    make_run(tmp_path, "trim", "fast/code32", 90, start=1000)
    make_run(tmp_path, "trim", "fast/hold_m40c", 90, start=1090)
    make_run(tmp_path, "trim", "tt/code32", 60, start=1000)
    assert table(ngspice_runs(tmp_path), LIMITS)[2] == "| trim | 3 | 4.0 | 3.0 | 60 |"


def test_longest_run_is_the_larger_in_either_order():
    print("checking the longest sign-off run")
    runs = [("osc", "tt", 0, 60), ("osc", "slow", 0, 240)]
    assert table(runs, LIMITS)[2] == "| osc | 2 | 5.0 | 4.0 | 30 |"
    assert table(runs[::-1], LIMITS)[2] == "| osc | 2 | 5.0 | 4.0 | 30 |"


def test_time_outs_come_from_the_configuration(tmp_path):
    print("checking the time-outs of a configuration")
    config = tmp_path / "design.toml"
    config.write_text('[[bench]]\nname = "osc"\nminutes = 20\n\n[[bench]]\nname = "bias"\n')
    assert time_outs(config) == {"osc": 20, "bias": 30}


def test_unreadable_configuration_fails(tmp_path):
    print("checking a missing and a garbled configuration")
    with pytest.raises(TableError):
        time_outs(tmp_path / "missing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[bench]\nname = \n")
    with pytest.raises(TableError):
        time_outs(garbled)


def test_bench_missing_from_the_configuration_fails(tmp_path):
    print("checking a bench that the configuration lacks")
    make_run(tmp_path, "gamma", "tt", 60)
    with pytest.raises(TableError):
        table(ngspice_runs(tmp_path), LIMITS)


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
        table(ngspice_runs(tmp_path), LIMITS)
