"""Peak-to-peak regulation bench tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import peak_to_peak
from measure.peak_to_peak import largest_change, shift_name
from measure.trim import bench_text
from measure.waveform import MeasurementError, load_table, settled_figures


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    stop = next(index for index, line in enumerate(lines) if line.lower().startswith(f".ends {name}"))
    return lines[start + 1:stop]


def test_change_keeps_the_larger_magnitude_and_its_sign():
    assert largest_change({0: 400.0, -20: 401.5, 20: 397.0}) == pytest.approx(-3.0)
    assert largest_change({0: 400.0, -20: 402.0, 20: 399.0}) == pytest.approx(2.0)
    assert largest_change({20: 420.0, 0: 400.0, -20: 380.0}) == pytest.approx(20.0)


def test_change_without_the_unshifted_run_fails():
    with pytest.raises(MeasurementError):
        largest_change({-20: 401.0, 20: 399.0})
    with pytest.raises(MeasurementError):
        largest_change({0: 400.0})
    with pytest.raises(MeasurementError):
        largest_change({0: 400.0, 20: math.nan})


def test_shift_names():
    assert [shift_name(value) for value in (0, -20, 20)] == ["0", "m20", "p20"]


def test_shifted_top_equals_the_top_cell_but_for_the_shift():
    top = subcircuit(Path("circuits/bianco_sine.spice").read_text(), "bianco_sine")
    shifted = subcircuit(Path(peak_to_peak.DECK).read_text(), "bianco_sine_shifted")
    shifted = [line for line in shifted if not line.startswith(("Vshift", "* amplitude loop"))]
    top = [line for line in top if not line.startswith("* amplitude loop")]
    assert [line.replace(" detect ", " out ") for line in shifted] == top


def test_shift_reaches_the_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.temp 27\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core vdd vss\n.ends core\n")
    text = bench_text(peak_to_peak.DECK, {"code": 22, "shift": "-20m"}, header, netlist)
    lines = text.splitlines()
    assert ".param shift=-20m" in lines
    assert lines.index(".param shift=-20m") > next(index for index, line in enumerate(lines) if "shift=0" in line)
    assert "Vshift detect out {shift}" in lines


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        settled_figures(load_table(tmp_path / "osc.dat"))


def test_flat_record_fails():
    time = np.linspace(0, 1e-3, 2000)
    table = {"time": time, "v(out)": np.full_like(time, 1.8), "v(en)": np.full_like(time, 3.3),
             "i(vdd)": np.full_like(time, -1e-4), "v(xdut.vctl)": np.full_like(time, 1.1)}
    with pytest.raises(MeasurementError):
        peak_to_peak.settled_figures(table)
