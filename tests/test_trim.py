"""Trim arithmetic tests"""

import math
import re

import numpy as np
import pytest

from measure.trim import (CODE_EDGE, CODE_SETTLE, STARTUP, SUPPLY_SETTLE, Session, bench_text, closest, code_for, drift_pct, error_pct, neighbour,
                          neighbours, predicted, schedule, step_pwl, window_figures)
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
    assert lines.index(".param code=37") > next(index for index, line in enumerate(lines) if line.startswith(".param code=22 "))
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


def test_trim_deck_replaces_the_named_sources(tmp_path):
    header, netlist = corner_files(tmp_path)
    text = bench_text("benches/osc.sp", {"code": 5}, header, netlist, sources={"Vt0": "PWL(0 0 1m 0 1.00001m 3.3)"})
    assert "Vt0 t0_host 0 PWL(0 0 1m 0 1.00001m 3.3)" in text.splitlines()
    assert "Vt1 t1_host 0 {vdd*(floor(code/2) - 2*floor(code/4))}" in text.splitlines()
    with pytest.raises(MeasurementError):
        bench_text("benches/osc.sp", {"code": 5}, header, netlist, sources={"Vt9": "0"})


def test_trim_deck_without_its_control_section(tmp_path):
    header, netlist = corner_files(tmp_path)
    text = bench_text("benches/osc.sp", {"code": 5}, header, netlist, control=False)
    lines = text.splitlines()
    assert not any(line.lower().startswith((".control", ".endc", "run", "wrdata")) for line in lines)
    assert any(line.startswith(".tran") for line in lines) and lines[-1] == ".end"
    assert ".control" in bench_text("benches/osc.sp", {"code": 5}, header, netlist)


def test_neighbour_lies_across_the_target():
    # the frequency falls as the code rises, so above the target the next code is nearer it
    assert neighbour(14, 100.4e3) == 15
    assert neighbour(14, 99.6e3) == 13
    assert neighbour(0, 98e3) is None
    assert neighbour(63, 103e3) is None
    # the closer of c and that neighbour is the closest of c - 1, c and c + 1
    falling = {code: 120e3 - 1.7e3 * code for code in range(64)}
    for code in range(1, 63):
        pair = {code: falling[code]}
        other = neighbour(code, falling[code])
        pair[other] = falling[other]
        assert closest(pair) == closest({c: falling[c] for c in neighbours(code)})


def test_trim_pins_step_from_code_to_code():
    history = [(0.0, 32, 3.3), (0.8e-3, 14, 3.3), (1.14e-3, 15, 3.3)]
    for bit in range(6):
        values = [float(word) for word in step_pwl(history, bit).strip("[] ").split()]
        points = list(zip(values[::2], values[1::2]))
        levels = [3.3 * (code >> bit & 1) for _, code, _ in history]
        assert points[0] == (0.0, levels[0])
        assert points[1:3] == [(0.8e-3, levels[0]), (pytest.approx(0.8e-3 + CODE_EDGE), levels[1])]
        assert points[3:] == [(1.14e-3, levels[1]), (pytest.approx(1.14e-3 + CODE_EDGE), levels[2])]


def test_predicted_frequency_follows_r2():
    assert predicted(91.4e3, 32) == pytest.approx(91.4e3)
    assert predicted(91.4e3, 22) == pytest.approx(100e3, rel=0.01)
    assert predicted(91.4e3, 40) < 91.4e3


def level_at(source, when):
    values = [float(word) for word in source[4:-1].split()]
    return float(np.interp(when, values[0::2], values[1::2]))


def test_code_steps_hold_each_code_over_its_window():
    segments = [(31, 3.3, 98e3), (32, 3.3, 100e3), (33, 3.3, 102e3)]
    sources, windows, stop = schedule(segments)
    assert set(sources) == {f"vt{bit}" for bit in range(6)}
    assert windows[0] == (0.0, STARTUP)
    assert windows[-1][1] == stop
    for (code, vdd, expected), (start, end) in zip(segments, windows):
        assert end - start > 20 / expected
        for when in (start + 1e-9, end):
            levels = [level_at(sources[f"vt{bit}"], when) for bit in range(6)]
            assert levels == pytest.approx([vdd * (code >> bit & 1) for bit in range(6)], abs=1e-6)
    for (_, end), (start, _) in zip(windows[:-1], windows[1:]):
        assert start - end == pytest.approx(CODE_SETTLE, rel=1e-3)


def test_supply_steps_move_the_pins_and_en_with_it():
    sources, windows, _ = schedule([(22, 3.0, 100e3), (22, 3.6, 100e3)])
    assert level_at(sources["vdd"], windows[0][1]) == 3.0
    assert level_at(sources["vdd"], windows[1][0]) == 3.6
    assert windows[1][0] - windows[0][1] == pytest.approx(SUPPLY_SETTLE, rel=0.05)
    assert level_at(sources["vt1"], windows[1][0]) == 3.6 and level_at(sources["vt0"], windows[1][0]) == 0
    assert sources["ven"].startswith("PWL(0 0 {en_at} 0 {en_at + 10n} 3 ") and sources["ven"].endswith(" 3.6)")
    assert "vdd" not in schedule([(22, 3.3, 100e3), (23, 3.3, 100e3)])[0]
    with pytest.raises(MeasurementError):
        schedule([])


def stepped_record(step=0.8e-3, before=98e3, after=101e3, slope=2.0):
    time = np.arange(0, 1.2e-3, 25e-9)
    phase = 2 * np.pi * np.where(time < step, before * time, before * step + after * (time - step))
    return {"time": time, "v(out)": 1.8 + 0.4 * np.sin(phase), "v(xdut.vctl)": 1.1 + slope * time}


def test_window_reads_the_frequency_and_slope_of_its_own_segment():
    table = stepped_record()
    first, first_slope = window_figures(table, 0, 0.8e-3)
    second, second_slope = window_figures(table, 0.9e-3, 1.2e-3)
    assert first == pytest.approx(98e3, rel=1e-4)
    assert second == pytest.approx(101e3, rel=1e-4)
    assert first_slope == pytest.approx(2e-3, rel=0.02) and second_slope == pytest.approx(2e-3, rel=0.02)
    assert window_figures(stepped_record(slope=-2.0), 0.9e-3, 1.2e-3)[1] == pytest.approx(-2e-3, rel=0.02)


def test_window_without_enough_cycles_or_columns_fails():
    table = stepped_record()
    with pytest.raises(MeasurementError):
        window_figures(table, 1.0e-3, 1.2e-3)
    del table["v(xdut.vctl)"]
    with pytest.raises(MeasurementError):
        window_figures(table, 0, 0.8e-3)


def test_session_reports_an_ngspice_error_and_closes_once(tmp_path):
    deck = ("* session test, with the nodes that the search writes\n.subckt part a\nR1 a vctl 1k\nC1 vctl 0 1n\n.ends\n"
            "Vdd vdd 0 1\nVen en 0 PWL(0 0 1u 0 1.01u 1)\nRl en out 1k\nCl out 0 1n\nXdut out part\n.tran 10n 10u 0 100n\n.end\n")
    session = Session(tmp_path / "run", deck)
    try:
        table = session.run_until(2e-6, first=True)
        assert table["time"][-1] > 2e-6
        with pytest.raises(MeasurementError, match="no such command"):
            session.command("nosuchcommand")
    finally:
        session.close()
    session.close()
    assert (tmp_path / "run" / "run.log").read_text()
