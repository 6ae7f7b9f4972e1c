"""Finger merge tests on small netlists"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "layout"))
from merge_fingers import value  # noqa: E402


def run(case, tmp_path):
    target = tmp_path / f"merged_{case}"
    print(f"merging {case}")
    done = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(target)], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    return done, target


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "XCRxcr":
            parameters = dict(t.split("=", 1) for t in tokens if "=" in t)
            found[tokens[0]] = (tokens[1:], {k: value(v) for k, v in parameters.items()})
    return found


@pytest.fixture
def merged(tmp_path):
    done, target = run("fingers.spice", tmp_path)
    assert done.returncode == 0
    return devices(target)


def test_fingers_merge_in_either_orientation(merged):
    nets, parameters = merged["X1"]
    assert nets[:5] == ["out", "a", "tail", "vss", "sg13_hv_nmos"]
    assert parameters["w"] == pytest.approx(6e-6)
    assert parameters["ng"] == 3
    assert parameters["l"] == pytest.approx(1e-6)
    assert parameters["ad"] == pytest.approx(6e-12)
    assert parameters["as"] == pytest.approx(7e-12)
    assert parameters["pd"] == pytest.approx(18e-6)
    assert parameters["ps"] == pytest.approx(20e-6)
    assert "X2" not in merged and "X3" not in merged


def test_diode_fingers_merge(merged):
    nets, parameters = merged["X7"]
    assert nets[:4] == ["out", "out", "vdd", "vdd"]
    assert parameters["w"] == pytest.approx(10e-6)
    assert parameters["ng"] == 2
    assert parameters["ad"] == pytest.approx(3e-12)
    assert parameters["as"] == pytest.approx(3e-12)
    assert "X8" not in merged


@pytest.mark.parametrize("name, reason", [("X4", "other l"), ("X5", "other gate"), ("X6", "other finger width")])
def test_unlike_fingers_stay_apart(merged, name, reason):
    print(f"{name} keeps its own device: {reason}")
    nets, parameters = merged[name]
    assert parameters["ng"] == 1
    assert parameters["w"] == pytest.approx(4e-6 if name == "X6" else 2e-6)


def test_parallel_capacitors_add(merged):
    nets, _ = merged["Cw0"]
    assert sorted(nets[:2]) == ["out", "tail"]
    assert value(nets[2]) == pytest.approx(4e-15)
    assert "Cw1" not in merged
    assert value(merged["Cw2"][0][2]) == pytest.approx(3e-15)


def test_passives_and_resistors_kept(merged):
    assert merged["X9"][0][:4] == ["a", "b", "vss", "rppd"]
    assert merged["X10"][0][:3] == ["out", "vss", "cap_cmim"]
    assert merged["Rfloat0"][0] == ["tail", "0", "1e15"]
    assert len(merged) == 10


def test_subcircuit_bounds_kept(tmp_path):
    done, target = run("fingers.spice", tmp_path)
    lines = target.read_text().splitlines()
    assert lines[2].startswith(".subckt pair vdd vss a b out")
    assert lines[-1] == ".ends pair"


@pytest.mark.parametrize("case", ["unreadable.spice", "unknown_model.spice"])
def test_unknown_input_fails(tmp_path, case):
    done, target = run(case, tmp_path)
    assert done.returncode == 1
    assert "error" in done.stderr
    assert not target.exists()
