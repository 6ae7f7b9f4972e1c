"""Waveform measurement tests"""

import numpy as np
import pytest

from measure.waveform import (MeasurementError, control_trend, cycle_amplitudes, frequency, load_table, off_current,
                              overshoot, rising_crossings, settled_crossings, settled_figures, settling_time, startup_time,
                              thd)
from measure import osc

CASES = "tests/cases"
F0 = 100e3


def sine(amplitude=0.4, frequency_hz=F0, periods=30, harmonics=(), dc=1.8, points=400, phase=0.3):
    time = np.arange(int(periods * points)) / (points * frequency_hz)
    wave = dc + amplitude * np.sin(2 * np.pi * frequency_hz * time + phase)
    for order, share, shift in harmonics:
        wave += share * amplitude * np.sin(order * (2 * np.pi * frequency_hz * time + phase) + shift)
    return time, wave


def record(time, out, current=-150e-6, enable_at=10e-6, control=None):
    enable = np.where(time < enable_at, 0.0, 3.3)
    control = np.full_like(time, 1.1) if control is None else control
    return {"time": time, "v(out)": out, "v(en)": enable, "i(vdd)": np.full_like(time, current), "v(xdut.vctl)": control}


# frequency and crossings
def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([-1.0, 1.0, -1.0, 3.0])
    assert np.allclose(rising_crossings(time, signal, 0.0), [0.5, 2.25])


def test_frequency_of_known_sine():
    for target in (95e3, 100e3, 187e3):
        time, wave = sine(frequency_hz=target, points=97)
        _, crossings = settled_crossings(time, wave)
        assert frequency(crossings) == pytest.approx(target, rel=1e-5)


def test_falling_edges_are_not_counted():
    time, wave = sine(points=97)
    _, up = settled_crossings(time, wave)
    _, down = settled_crossings(time, 3.6 - wave)
    assert frequency(up) == pytest.approx(frequency(down), rel=1e-5)
    assert abs(((down[-1] - up[-1]) * F0) % 1 - 0.5) < 1e-3


# amplitude and THD
def test_amplitude_and_supply_of_settled_sine():
    time, wave = sine(amplitude=0.4)
    figures = settled_figures(record(time, wave))
    assert figures["amplitude_mv"] == pytest.approx(400, abs=0.5)
    assert figures["envelope_ripple_pct"] < 0.05
    assert figures["supply_ua"] == pytest.approx(150, rel=1e-6)
    assert figures["freq_khz"] == pytest.approx(100, rel=1e-5)
    assert figures["dc_level_v"] == pytest.approx(1.8, abs=1e-4)
    half = settled_figures(record(time, 1.8 + (wave - 1.8) / 2))
    assert half["amplitude_mv"] == pytest.approx(200, abs=0.5)


def test_thd_of_known_second_harmonic():
    for share in (0.01, 0.02):
        time, wave = sine(harmonics=[(2, share, 0.7)])
        level, crossings = settled_crossings(time, wave)
        assert thd(time, wave, crossings[-21], crossings[-1], 20) == pytest.approx(100 * share, rel=0.02)


def test_thd_adds_harmonics_in_power_and_ignores_the_eleventh():
    time, wave = sine(harmonics=[(2, 0.03, 0.0), (3, 0.04, 1.0), (11, 0.05, 0.0)])
    assert thd(time, wave, time[0], time[0] + 20 / F0, 20) == pytest.approx(5.0, rel=0.02)


def test_thd_of_truncated_record_fails():
    time, wave = sine(periods=12, harmonics=[(2, 0.01, 0.0)])
    with pytest.raises(MeasurementError):
        thd(time, wave, time[0], time[0] + 20 / F0, 20)
    with pytest.raises(MeasurementError, match="fewer than 20"):
        settled_figures(record(time, wave))


# envelope ripple, both orders
def test_ripple_is_the_same_for_rising_and_falling_envelopes():
    time, wave = sine(periods=30)
    envelope = 1 + 0.02 * (time - time[0]) / (time[-1] - time[0])
    rising = settled_figures(record(time, 1.8 + (wave - 1.8) * envelope))
    falling = settled_figures(record(time, 1.8 + (wave - 1.8) * envelope[::-1]))
    assert rising["envelope_ripple_pct"] == pytest.approx(falling["envelope_ripple_pct"], rel=0.05)
    assert 1.0 < rising["envelope_ripple_pct"] < 1.6


# start-up
def test_startup_of_growing_envelope():
    time, wave = sine(periods=200, points=100)
    grow = np.clip((time - 20e-6) / 500e-6, 0, 1)
    figures = settled_figures(record(time, 1.8 + (wave - 1.8) * grow))
    assert figures["startup_ms"] == pytest.approx(0.460, abs=0.012)


def test_startup_takes_the_last_low_cycle_in_either_order():
    crossings = np.arange(11) * 10e-6
    early_dip = np.array([0.1, 0.5, 0.95, 0.5, 1, 1, 1, 1, 1, 1])
    late_dip = np.array([0.1, 0.5, 0.95, 1, 1, 1, 0.5, 1, 1, 1])
    assert startup_time(crossings, early_dip, 1.0, 0.0) == pytest.approx(40e-6)
    assert startup_time(crossings, late_dip, 1.0, 0.0) == pytest.approx(70e-6)
    assert startup_time(crossings, late_dip, 1.0, 5e-6) == pytest.approx(65e-6)


def test_settling_counts_overshoot_that_startup_allows():
    crossings = np.arange(9) * 10e-6
    overshoot = np.array([0.2, 1.5, 1.2, 1.06, 0.97, 1.0, 1.0, 1.0])
    undershoot = np.array([0.2, 0.5, 0.8, 0.94, 1.03, 1.0, 1.0, 1.0])
    assert startup_time(crossings, overshoot, 1.0, 0.0) == pytest.approx(10e-6)
    assert settling_time(crossings, overshoot, 1.0, 0.0) == pytest.approx(40e-6)
    assert settling_time(crossings, undershoot, 1.0, 0.0) == pytest.approx(40e-6)


def test_cycle_amplitudes_follow_the_signal():
    time, wave = sine(periods=5, amplitude=0.3)
    _, crossings = settled_crossings(time, wave, cycles=4)
    assert np.allclose(cycle_amplitudes(time, wave, crossings), 0.3, atol=1e-4)


# overshoot after enable
def test_overshoot_of_a_first_burst():
    time, wave = sine(periods=60, points=100)
    for extra in (0.25, 0.5):
        burst = np.where((time > 20e-6) & (time < 60e-6), 1 + extra, 1.0)
        figures = settled_figures(record(time, 1.8 + (wave - 1.8) * burst))
        assert figures["startup_overshoot_pct"] == pytest.approx(100 * extra, rel=0.01)


def test_overshoot_is_zero_for_a_rising_envelope():
    time, wave = sine(periods=200, points=100)
    grow = np.clip((time - 20e-6) / 500e-6, 0, 1)
    figures = settled_figures(record(time, 1.8 + (wave - 1.8) * grow))
    assert abs(figures["startup_overshoot_pct"]) < 0.1


def test_overshoot_ignores_cycles_before_enable():
    time, wave = sine(periods=60, points=100)
    burst = np.where(time < 100e-6, 2.0, 1.0)
    early = settled_figures(record(time, 1.8 + (wave - 1.8) * burst, enable_at=150e-6))
    late = settled_figures(record(time, 1.8 + (wave - 1.8) * burst, enable_at=5e-6))
    assert abs(early["startup_overshoot_pct"]) < 0.1
    assert late["startup_overshoot_pct"] == pytest.approx(100, rel=0.01)


def test_overshoot_takes_the_largest_cycle_in_either_order():
    assert overshoot(np.array([1.3, 1.1, 1.0]), 1.0) == pytest.approx(0.3)
    assert overshoot(np.array([1.0, 1.1, 1.3]), 1.0) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        overshoot(np.array([]), 1.0)


# gm control level and slope
def test_control_level_and_slope_of_a_known_ramp():
    time, wave = sine(periods=40, points=100)
    for slope in (0.05e3, -0.05e3, 0.1e3):
        ripple = 0.01 * np.sin(2 * np.pi * F0 * time + 1.0)
        control = 1.2 + slope * (time - time[-1]) + ripple
        figures = settled_figures(record(time, wave, control=control))
        middle = time[-1] - 10 / F0
        assert figures["ctl_slope_v_per_ms"] == pytest.approx(slope * 1e-3, rel=0.02)
        assert figures["ctl_v"] == pytest.approx(1.2 + slope * (middle - time[-1]), abs=2e-4)


def test_control_trend_of_a_flat_level():
    time = np.linspace(0, 1e-3, 5001)
    level, slope = control_trend(time, np.full_like(time, 2.5), np.linspace(0.2e-3, 0.8e-3, 21))
    assert level == pytest.approx(2.5)
    assert abs(slope) < 1e-9


def test_control_cycles_outside_the_record_fail():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasurementError):
        control_trend(time, np.ones_like(time), np.linspace(0.5e-3, 1.5e-3, 11))
    with pytest.raises(MeasurementError):
        control_trend(time, np.ones(50), np.linspace(0.1e-3, 0.5e-3, 11))
    with pytest.raises(MeasurementError):
        control_trend(time, np.ones_like(time), np.array([0.1e-3, 0.2e-3]))


def test_missing_control_column_fails():
    time, wave = sine()
    table = record(time, wave)
    del table["v(xdut.vctl)"]
    with pytest.raises(MeasurementError, match="no column v\\(xdut.vctl\\)"):
        settled_figures(table)


# broken inputs
@pytest.mark.parametrize("name", ["garbled.dat", "ragged.dat", "header_only.dat", "absent.dat", "backwards.dat"])
def test_broken_files_fail(name):
    with pytest.raises(MeasurementError):
        load_table(f"{CASES}/{name}")


def test_repeated_time_keeps_the_later_sample():
    table = load_table(f"{CASES}/repeated_time.dat")
    assert list(table["time"]) == [0.0, 1e-8, 2e-8]
    assert table["v(out)"][1] == pytest.approx(1.8002)


# current with en low
def test_off_current_of_known_steps():
    time, wave = sine()
    for off in (2e-6, 4e-6):
        table = record(time, wave)
        table["i(vdd)"] = np.where(time < 10e-6, -off, -150e-6)
        figures = settled_figures(table)
        assert figures["off_current_ua"] == pytest.approx(1e6 * off, rel=1e-3)
        assert figures["supply_ua"] == pytest.approx(150, rel=1e-6)


def test_off_current_takes_the_second_half_before_enable():
    time = np.linspace(0, 20e-6, 2001)
    current = np.where(time < 5e-6, -1e-3, -3e-6)
    assert off_current(time, current, 10e-6) == pytest.approx(3e-6, rel=1e-6)
    assert off_current(time, current, 20e-6) == pytest.approx(3e-6, rel=1e-6)


def test_off_current_is_left_out_when_en_rises_at_once():
    time, wave = sine()
    figures = settled_figures(record(time, wave, enable_at=1e-9))
    assert "off_current_ua" not in figures
    assert figures["amplitude_mv"] == pytest.approx(400, abs=0.5)


def test_en_that_stays_low_fails():
    time, wave = sine()
    table = record(time, wave)
    table["v(en)"] = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="does not rise"):
        settled_figures(table)


def test_short_or_mismatched_off_window_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasurementError, match="shorter"):
        off_current(time, np.full_like(time, -1e-6), 1e-6)
    with pytest.raises(MeasurementError, match="differ in length"):
        off_current(time, np.full(10, -1e-6), 10e-6)


def test_missing_column_fails():
    time, wave = sine()
    table = record(time, wave)
    del table["i(vdd)"]
    with pytest.raises(MeasurementError, match="no column"):
        settled_figures(table)


def test_enable_that_falls_fails():
    time, wave = sine()
    table = record(time, wave)
    table["v(en)"] = 3.3 - table["v(en)"]
    with pytest.raises(MeasurementError):
        settled_figures(table)


def test_post_script_reports_and_fails(tmp_path, capsys):
    time, wave = sine()
    table = record(time, wave)
    path = tmp_path / "osc.dat"
    np.savetxt(path, np.column_stack(list(table.values())), header=" ".join(table), comments="")
    assert osc.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "amplitude_mv = 400" in printed
    assert "ctl_v = 1.1" in printed
    assert "startup_overshoot_pct = " in printed
    assert "off_current_ua = 150" in printed
    assert osc.main([f"{CASES}/garbled.dat"]) == 1
    assert capsys.readouterr().out.startswith("error:")
