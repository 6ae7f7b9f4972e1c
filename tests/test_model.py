"""Model bench measurement tests"""

import math

import numpy as np
import pytest

from measure.model import (LEVELS, LINEAR_SWING, OPEN_LOOP_HZ, block_names, cubic, drawn_gm, error_pct,
                           limiting_swing, level_tag,
                           model_parameters, read_figures, record_frequency, shift_pct, spice_number,
                           start_state, trim_step_pct, wiring)
from measure.waveform import MeasurementError


def test_figures_are_read_by_name():
    text = "Circuit: x\nr_unit = 48883.6\nc_unit = 5.00317E-12\nnoise line\n"
    assert read_figures(text, ["r_unit", "c_unit"]) == {"r_unit": 48883.6, "c_unit": 5.00317e-12}


def test_missing_empty_repeated_or_garbled_figures_fail():
    with pytest.raises(MeasurementError):
        read_figures("r_unit = 1\n", ["r_unit", "c_unit"])
    with pytest.raises(MeasurementError):
        read_figures("r_unit = \nc_unit = 1\n", ["r_unit", "c_unit"])
    with pytest.raises(MeasurementError):
        read_figures("r_unit = 1\nr_unit = 2\n", ["r_unit"])
    with pytest.raises(MeasurementError):
        read_figures("r_unit = 4.8k3\n", ["r_unit"])
    with pytest.raises(MeasurementError):
        read_figures("r_unit = nan\n", ["r_unit"])


def test_spice_numbers():
    assert spice_number("10f") == pytest.approx(10e-15)
    assert spice_number("2.2meg") == pytest.approx(2.2e6)
    assert spice_number("1.5e-15") == pytest.approx(1.5e-15)
    assert spice_number("44k") == pytest.approx(44e3)
    with pytest.raises(MeasurementError):
        spice_number("ten")


def test_wiring_sums_the_core_alone(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt other z n out",
        "C9 z 0 1p",
        ".ends other",
        ".subckt core vdd vss out",
        "Cw1 z vss 100f",
        "Cw2 z xgm_ctl_n 20f",
        "Cw3 n z 30f",
        "Cw4 vss n 300f",
        "Cw5 out vss 5e-14",
        "X51 n vss cap_cmim l=57.7u w=57.7u",
        ".ends core",
    ]) + "\n")
    found = wiring(netlist)
    assert found["z"] == pytest.approx(120e-15)
    assert found["n"] == pytest.approx(300e-15)
    assert found["zn"] == pytest.approx(30e-15)
    assert found["out"] == pytest.approx(50e-15)


def test_wiring_without_the_core_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\nC1 a b 1p\n.ends bias\n")
    with pytest.raises(MeasurementError):
        wiring(netlist)
    netlist.write_text(".subckt core a b\nC1 a b 1p\n.ends core\n")
    with pytest.raises(MeasurementError):
        wiring(netlist)


def test_cubic_recovers_its_coefficients():
    levels = np.array(LEVELS)
    x = levels - 1.5
    values = 35e-6 + 26e-6 * x - 1e-6 * x ** 2 - 2.5e-6 * x ** 3
    assert cubic(levels, values) == pytest.approx([35e-6, 26e-6, -1e-6, -2.5e-6], abs=1e-12)
    with pytest.raises(MeasurementError):
        cubic(levels[:3], values[:3])


def test_limiting_swing():
    # a tanh stage with vlim 0.25 V
    gm, vlim, swing = 35e-6, 0.25, 0.3
    current = gm * vlim * math.tanh(swing / vlim)
    assert limiting_swing(gm, current, swing) == pytest.approx(vlim, rel=1e-6)
    assert limiting_swing(gm, gm * swing, swing) == LINEAR_SWING
    with pytest.raises(MeasurementError):
        limiting_swing(gm, -current, swing)


def test_trim_step_is_the_largest_in_either_direction():
    falling = [120e3, 118e3, 117e3, 116.5e3]
    assert trim_step_pct(falling) == pytest.approx(100 * 2e3 / 118e3)
    assert trim_step_pct(falling[::-1]) == pytest.approx(100 * 2e3 / 118e3 * 118 / 120)
    # a segment that is always shorted makes a jump back up
    assert trim_step_pct([100e3, 98e3, 120e3, 97e3]) == pytest.approx(100 * 23e3 / 97e3)
    with pytest.raises(MeasurementError):
        trim_step_pct([100e3])
    with pytest.raises(MeasurementError):
        trim_step_pct([100e3, 0.0])


def test_error_and_shift_signs():
    assert error_pct(93.2e3, 91.7e3) == pytest.approx(100 * 1.5 / 91.7)
    assert error_pct(90.2e3, 91.7e3) == pytest.approx(100 * 1.5 / 91.7)
    with pytest.raises(MeasurementError):
        error_pct(93.2e3, 0.0)
    assert shift_pct(96.6e3, 99.8e3) == pytest.approx(-3.2064, abs=1e-3)
    assert shift_pct(100.0e3, 99.8e3) > 0


def block_figures():
    unit, ron = 48.88e3, 58.5
    figures = {
        "passives": {"r_unit": unit, "c_unit": 5.0e-12, "c_r1": 101e-15, "r_trim_unit": 1.587e3, "c_trim_unit": 1.1e-15},
        "trim_bank": {"r_bit6": 44.34e3, "ron": ron, "con": 450e-15, "coff": 52e-15} |
                     {f"r_bit{bit}": 44.34e3 + 1.587e3 * 2 ** bit - ron for bit in range(6)},
        "buffer": {"fb": 18.6e6, "gain": 0.9997, "phase": -0.78, "cz": 45e-15, "rout": 24.0},
        "core": {"gain": 1.0009, "phase": -0.85},
        "transconductor": {"iz_low": -10e-6, "iz_high": 10e-6, "iz_zero": 0.0, "gm_zero": 35e-6},
    }
    r1 = 2 * 9 / 11 * unit
    cz = 225e-15 + 58e-15 + 45e-15 + 101e-15
    for level in LEVELS:
        tag = level_tag(level)
        figures["transconductor"] |= {f"gm_{tag}": 35e-6 + 25e-6 * (level - 1.5), f"phase_{tag}": -0.8,
                                      f"gz_{tag}": 5e-8, f"cz_{tag}": 58e-15, f"cn_{tag}": 32e-15, f"cp_{tag}": 32e-15}
        gm = (36e-6 + 25e-6 * (level - 1.5)) * complex(math.cos(math.radians(-1.2)), math.sin(math.radians(-1.2)))
        z, n = open_loop(gm, 0.64 - 0.2j, r1, 20e-12 + 36e-15, cz, 5e-8)
        figures["core"] |= {f"z_real_{tag}": z.real, f"z_imag_{tag}": z.imag,
                            f"n_real_{tag}": n.real, f"n_imag_{tag}": n.imag}
    return figures


def open_loop(gm, n, r1, c1, cz, gz):
    """z per volt of out that a transconductor gm gives at the node equation of z."""
    omega = 2 * math.pi * OPEN_LOOP_HZ
    return (gm * (1 - n) + 1j * omega * c1 * n) / (1 / r1 + gz + 1j * omega * (cz + c1)), n


def test_drawn_gm_of_a_known_transconductor():
    gm = 27e-6 * complex(math.cos(math.radians(-1.45)), math.sin(math.radians(-1.45)))
    z, n = open_loop(gm, 0.61 - 0.21j, 73.5e3, 18.06e-12, 429e-15, 5e-8)
    found = drawn_gm(z, n, 73.5e3, 18.06e-12, 429e-15, 5e-8)
    assert abs(found) == pytest.approx(27e-6, rel=1e-9)
    assert math.degrees(math.atan2(found.imag, found.real)) == pytest.approx(-1.45, abs=1e-6)

    # a lag in the transconductor must show as a lag, not a lead
    late = drawn_gm(*open_loop(gm * complex(math.cos(0.01), -math.sin(0.01)), n, 73.5e3, 18.06e-12, 429e-15, 5e-8),
                    73.5e3, 18.06e-12, 429e-15, 5e-8)
    assert math.atan2(late.imag, late.real) < math.atan2(found.imag, found.real)
    with pytest.raises(MeasurementError):
        drawn_gm(1.0, 1.0, 73.5e3, 18.06e-12, 429e-15, 5e-8)


def test_block_names_cover_the_figures_used():
    figures = block_figures()
    for block, values in figures.items():
        assert set(block_names(block)) == set(values)
    with pytest.raises(MeasurementError):
        block_names("comparator")


def test_model_parameters_from_blocks():
    wires = {"z": 225e-15, "n": 321e-15, "out": 224e-15, "zn": 36e-15}
    parameters = model_parameters(block_figures(), wires, 27.0)
    assert parameters["r1a"] == pytest.approx(2 * 48.88e3)
    assert parameters["r1b"] == pytest.approx(9 * 48.88e3)
    assert parameters["c1"] == pytest.approx(20e-12)
    assert parameters["czn"] == pytest.approx(36e-15)
    assert parameters["cz"] == pytest.approx(225e-15 + 58e-15 + 45e-15 + 101e-15)
    assert parameters["con"] == pytest.approx(450e-15)
    assert parameters["coff"] == pytest.approx(52e-15)
    assert parameters["cohm"] == pytest.approx(1.1e-15 / 1.587e3)
    assert parameters["cn"] == pytest.approx(321e-15 + 32e-15)
    assert parameters["r2seg3"] == pytest.approx(8 * 1.587e3)
    assert parameters["r2fixed"] + 6 * parameters["ron"] == pytest.approx(44.34e3)
    assert parameters["bphase"] == -0.85
    assert parameters["gm0"] == pytest.approx(36e-6)
    assert parameters["gm1"] == pytest.approx(25e-6)
    assert parameters["phase0"] == pytest.approx(-1.2)

    # ctl starts where gm first meets 1.15 (1 + C1/C2)/R1
    state = start_state(parameters)
    r1 = 2 * 9 / 11 * 48.88e3
    needed = 1.15 * (1 + (20e-12 + 36e-15) / (20e-12 + 353e-15)) / r1
    assert 36e-6 + 25e-6 * (state["ctlstart"] - 1.5) == pytest.approx(needed, rel=0.01)


def test_drawn_gm_far_from_the_schematic_fails():
    figures = block_figures()
    figures["transconductor"]["gm_ctl1.00"] *= 2
    with pytest.raises(MeasurementError):
        model_parameters(figures, {"z": 225e-15, "n": 321e-15, "out": 224e-15, "zn": 36e-15}, 27.0)


def test_trim_bank_that_does_not_add_up_fails():
    figures = block_figures()
    figures["trim_bank"]["r_bit2"] = figures["trim_bank"]["r_bit6"] - 2e3
    with pytest.raises(MeasurementError):
        model_parameters(figures, {"z": 0, "n": 0, "out": 0, "zn": 0}, 27.0)


def test_record_frequency_of_a_known_sine(tmp_path):
    time = np.arange(0, 400e-6, 20e-9)
    path = tmp_path / "model.dat"
    np.savetxt(path, np.column_stack([time, 1.8 + 0.4 * np.sin(2 * np.pi * 93.2e3 * time)]),
               header="time v(out)", comments="")
    assert record_frequency(path) == pytest.approx(93.2e3, rel=1e-5)
    path.write_text("time v(out)\n0 1.8\n1e-6 1.9\n")
    with pytest.raises(MeasurementError):
        record_frequency(path)
