"""Trim arithmetic tests"""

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


def test_trim_deck_sets_code_corner_and_cells(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models mos_tt\n.option seed=1\n.temp 27\n.param vdd=3.3\n.param vddd=1.2\n")
    text = bench_text("benches/osc.sp", 37, -40, 3.6, header, tmp_path / "cells.spice", "osc.dat")
    assert ".temp -40" in text and ".temp 27" not in text
    assert ".param vdd=3.6" in text and ".param vdd=3.3" not in text
    bits = {int(bit): value for bit, value in re.findall(r"(?m)^Vt(\d) t\d_host 0 (\S+)$", text)}
    assert bits == {0: "{vdd}", 1: "0", 2: "{vdd}", 3: "0", 4: "0", 5: "{vdd}"}
    assert re.search(r"(?m)^\.tran \S+ 1\.2m", text)
    assert "circuits/core.spice" in text and "circuits/bianco_sine.spice" in text
    assert "circuits/transconductor.spice" not in text


def test_trim_deck_without_transient_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include ../circuits/core.spice\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n")
    with pytest.raises(MeasurementError):
        bench_text(deck, 1, 27, 3.3, header, tmp_path / "cells.spice", "osc.dat")
