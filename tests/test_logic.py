"""Tests of the counter bench's result reading"""

import os
import stat

import pytest

from measure import logic
from measure.logic import BenchError, parse

LOG = """trim range, random phases
  count 6400, 100 kHz: count 6400, exact 6400.00, frequency 100.000 kHz
FAIL count 5818, 110 kHz: count 5700, expected 5818.18 (at 3562850.0 ns)
result: checks = 137 failures = 3 unknown_outputs = 2
sine_counter_tb.sv:195: $finish called at 53287802957 (1ps)
"""


def test_result_line_gives_checks_failures_and_unknowns():
    print("reading a bench log with a known result")
    assert parse(LOG) == (137, 3, 2)


def test_failures_and_unknowns_are_not_swapped():
    print("reading unequal failures and unknowns in both orders")
    assert parse("result: checks = 9 failures = 1 unknown_outputs = 4\n") == (9, 1, 4)
    assert parse("result: checks = 9 failures = 4 unknown_outputs = 1\n") == (9, 4, 1)


@pytest.mark.parametrize("text", [
    "",
    "trim range, random phases\n",
    "result: checks = 137 failures = x unknown_outputs = 0\n",
    "result: checks = 137 failures = 0\n",
    "result: checks = 137 failures = 0 unknown_outputs = 0 extra\n",
    "result: checks = 0 failures = 0 unknown_outputs = 0\n",
    "result: checks = 5 failures = 0 unknown_outputs = 0\nresult: checks = 5 failures = 0 unknown_outputs = 0\n",
])
def test_missing_or_garbled_result_fails(text):
    print(f"reading a bad log: {text!r}")
    with pytest.raises(BenchError):
        parse(text)


def fake_tool(folder, name, script):
    path = folder / name
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    print("running the benches without vvp")
    fake_tool(tmp_path, "iverilog", "exit 0\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out


def test_crashed_simulation_fails(tmp_path, monkeypatch, capsys):
    print("running the benches with a vvp that stops with an error")
    fake_tool(tmp_path, "iverilog", "exit 0\n")
    fake_tool(tmp_path, "vvp", "echo 'result: checks = 5 failures = 0 unknown_outputs = 0'\nexit 3\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    assert "failures =" not in capsys.readouterr().out


def test_figures_add_up_over_both_benches(tmp_path, monkeypatch, capsys):
    print("adding the results of the two benches")
    fake_tool(tmp_path, "iverilog", "exit 0\n")
    fake_tool(tmp_path, "vvp", "echo 'result: checks = 5 failures = 2 unknown_outputs = 1'\n")
    monkeypatch.setenv("PATH", str(tmp_path) + os.pathsep + "/bin:/usr/bin")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() == 0
    out = capsys.readouterr().out
    assert "failures = 4" in out.splitlines()
    assert "unknown_outputs = 2" in out.splitlines()
