"""Trim arithmetic tests"""

import math
import re

import pytest

from measure.trim import bench_text, closest, code_for, drift_pct, error_pct, neighbours
from measure.waveform import MeasurementError


def test_code_from_middle_frequency():
    # R2 = 44k + 32 x 1.587k = 94.8k gives 91.4 kHz at tt, which the design code 22 brings to 100 kHz
    assert code_for(91.4e3) == 22
    assert code_for(100e3) == 32
    assert code_for(80e3) == 11
    assert code_for(110e3) == 45


def test_code_is_clamped_to_the_bank():
    assert code_for(60e3) == 0
    assert code_for(140e3) == 63
    assert neighbours(0) == [0, 1]
    assert neighbours(63) == [62, 63]


def test_bad_frequency_fails():
    for value in (0.0, -5e3, float("nan")):
        with pytest.raises(MeasurementError):
            code_for(value)


def test_closest_in_either_order():
    assert closest({21: 101.2e3, 22: 99.5e3, 23: 98.1e3}) == 22
    assert closest({21: 98.1e3, 22: 99.5e3, 23: 100.3e3}) == 23
    assert closest({23: 100.3e3, 22: 99.5e3, 21: 98.1e3}) == 23
    with pytest.raises(MeasurementError):
        closest({})


def test_error_and_drift_take_magnitudes():
    assert error_pct(98.5e3) == pytest.approx(1.5)
    assert error_pct(101.5e3) == pytest.approx(1.5)
    assert drift_pct(100e3, [97e3, 104e3]) == pytest.approx(4.0)
    assert drift_pct(100e3, [104e3, 97e3]) == pytest.approx(4.0)
    assert drift_pct(100e3, [96e3, 102e3]) == pytest.approx(4.0)
    with pytest.raises(MeasurementError):
        drift_pct(100e3, [])


def corner_files(folder):
    header = folder / "header.spice"
    header.write_text("* slow\n.lib models mos_ss\n.option seed=1\n.temp -40\n.param vdd=3.0\n.param vddd=1.08\n")
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt core vdd vss\n.ends core\n.subckt trim_bank vdd vss a b\n.ends trim_bank\n")
    return header, netlist


def test_trim_deck_sets_parameters_after_the_deck_and_corner(tmp_path):
    header, netlist = corner_files(tmp_path)
    text = bench_text("benches/osc.sp", {"code": 37, "tstop": "1.2m", "vdd": 3.6}, header, netlist, temp=125)
    lines = text.splitlines()
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert lines.index(".param code=37") > lines.index(".param code=22 en_at=10u vref_delay=0 ctl_start=0 tstop=1.6m")
    assert lines.index(".param vdd=3.6") > lines.index(".param vdd=3.0") > lines.index(".param vdd=3.3 vddd=1.2")
    assert [line for line in lines if line.startswith(".temp")][-1] == ".temp 125"
    assert ".param tstop=1.2m" in lines
    assert lines[0].startswith("bianco-sine oscillator") and "code 37" in lines[0]


def test_trim_deck_includes_only_cells_that_signoff_does_not_give(tmp_path):
    header, netlist = corner_files(tmp_path)
    text = bench_text("benches/osc.sp", {"code": 5}, header, netlist)
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[:2] == [str(header), str(netlist)]
    assert any(path.endswith("/circuits/bianco_sine.spice") and path.startswith("/") for path in includes)
    assert not any(path.endswith("/circuits/core.spice") for path in includes)


def test_trim_deck_keeps_its_own_code_decoding(tmp_path):
    header, netlist = corner_files(tmp_path)
    text = bench_text("benches/osc.sp", {"code": 37}, header, netlist)
    sources = dict(re.findall(r"(?m)^Vt(\d) t\d_host 0 \{(.+)\}$", text))
    assert sorted(sources) == list("012345")
    for code in (37, 26, 0, 63):
        bits = [eval(sources[str(bit)], {"floor": math.floor, "code": code, "vdd": 1.0}) for bit in range(6)]
        assert bits == [code >> bit & 1 for bit in range(6)]


def test_trim_deck_with_an_unknown_parameter_fails(tmp_path):
    header, netlist = corner_files(tmp_path)
    with pytest.raises(MeasurementError):
        bench_text("benches/osc.sp", {"kode": 37}, header, netlist)


def test_trim_deck_without_end_fails(tmp_path):
    header, netlist = corner_files(tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param code=22\n.tran 20n 1m\n")
    with pytest.raises(MeasurementError):
        bench_text(deck, {"code": 1}, header, netlist)
