"""Counter bench measurement tests"""

import numpy as np
import pytest

from measure import counter
from measure.counter import (count_frequency, counted_edges, counter_figures, crossing_frequency, error_pct, read_count,
                             read_vcd, rising_edges)
from measure.waveform import MeasurementError

DELAY = 0.55e-6
IDS = "!\"#$%&'()*+,-./0123456789:;<=>?@ABCDEFGHIJKLMNOPQRSTUVWXYZ"


def chirp(f_start, f_stop, periods=80, points=500, dc=1.8, amplitude=0.4, delay=3e-6):
    """A sine whose frequency ramps linearly, its rising crossings of dc, and a squared copy delayed by DELAY."""
    duration = 2 * periods / (f_start + f_stop)
    rate = (f_stop - f_start) / duration
    time = np.linspace(0, duration + delay, int(periods * points))
    moving = np.clip(time - delay, 0, None)
    phase = 2 * np.pi * (f_start * moving + rate * moving ** 2 / 2) + 2 * np.pi * f_start * np.minimum(time - delay, 0)
    wave = dc + amplitude * np.sin(phase)
    # Crossings where the phase passes 2 pi n, from f_start n' + rate n'^2 / 2 = n
    cycles = np.arange(1, periods)
    if rate:
        rising = delay + (-f_start + np.sqrt(f_start ** 2 + 2 * rate * cycles)) / rate
    else:
        rising = delay + cycles / f_start
    falling = np.interp(cycles + 0.5, np.arange(1, periods) * 1.0, rising)
    return time, wave, rising, falling


def vcd_text(signals, scale="1 ps", tick=1e-12):
    """A VCD file in the form that ngspice's eprvcd writes, from {name: [(time, value)]}."""
    names = list(signals)
    lines = ["$date December 25, 2026 $end", "$version ngspice 45 $end", f"$timescale {scale} $end"]
    lines += [f"$var wire 1 {IDS[index]} {name} $end" for index, name in enumerate(names)]
    lines += ["$enddefinitions $end", "$dumpvars"]
    events = sorted((time, index, value) for index, name in enumerate(names) for time, value in signals[name])
    now = 0
    for time, index, value in events:
        ticks = int(round(time / tick))
        if ticks != now:
            lines.append(f"#{ticks}")
            now = ticks
        lines.append(f"{value}{IDS[index]}")
    return "\n".join(lines) + "\n"


def logic_record(edges_up, edges_down, done_at, count, width=16):
    changes = sorted([(time, "1") for time in edges_up] + [(time, "0") for time in edges_down])
    signals = {"sq_d": [(0.0, "0")] + changes, "done": [(0.0, "0"), (done_at, "1")]}
    for bit in reversed(range(width)):
        signals[f"count{bit}"] = [(0.0, "0")] + ([(done_at, "1")] if count >> bit & 1 else [])
    return signals


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def bench_files(folder, time, wave, signals):
    rows = "\n".join(f"{t:.12e} {v:.12e}" for t, v in zip(time, wave))
    write(folder, "counter.dat", "time v(out)\n" + rows + "\n")
    write(folder, "counter.vcd", vcd_text(signals))


# count and frequency arithmetic
def test_count_gives_frequency_over_64_periods_of_10_mhz():
    assert count_frequency(6400) == pytest.approx(100e3, rel=1e-12)
    assert count_frequency(7002) == pytest.approx(91.402456e3, rel=1e-7)
    assert count_frequency(4740) == pytest.approx(135.021097e3, rel=1e-7)
    for bad in (0, -5, float("nan")):
        with pytest.raises(MeasurementError):
            count_frequency(bad)


def test_error_takes_magnitude_against_the_reference():
    assert error_pct(100.5e3, 100e3) == pytest.approx(0.5)
    assert error_pct(99.5e3, 100e3) == pytest.approx(0.5)
    assert error_pct(100e3, 99.5e3) == pytest.approx(0.502513, rel=1e-5)
    with pytest.raises(MeasurementError):
        error_pct(100e3, 0)


# logic record
def test_count_bits_are_read_most_significant_first(tmp_path):
    # 6401 is not a palindrome in 16 bits, so a reversed bit order reads 32920
    signals = logic_record([1e-6], [], 2e-6, 6401)
    path = write(tmp_path, "counter.vcd", vcd_text(signals))
    assert read_count(read_vcd(path), 2e-6) == 6401


def test_count_is_read_by_name_whatever_the_declaration_order(tmp_path):
    signals = logic_record([1e-6], [], 2e-6, 6401)
    shuffled = {name: signals[name] for name in ["done", "sq_d", *(f"count{bit}" for bit in range(16))]}
    path = write(tmp_path, "counter.vcd", vcd_text(shuffled))
    assert read_count(read_vcd(path), 2e-6) == 6401


def test_time_scale_is_applied(tmp_path):
    signals = {"done": [(0.0, "0"), (663.551e-6, "1")]}
    for scale, tick in (("1 ps", 1e-12), ("10 ns", 10e-9), ("1 us", 1e-6)):
        path = write(tmp_path, "scale.vcd", vcd_text(signals, scale, tick))
        assert counter.done_time(read_vcd(path)) == pytest.approx(round(663.551e-6 / tick) * tick, rel=1e-9)


def test_only_rising_edges_are_taken():
    changes = [(0.0, "0"), (1.0, "1"), (2.0, "0"), (3.0, "1"), (4.0, "x"), (5.0, "1"), (6.0, "0"), (7.0, "1")]
    assert list(rising_edges(changes)) == [1.0, 3.0, 7.0]


def test_counted_edges_end_at_the_last_rise_before_done():
    edges = np.arange(100) * 10e-6
    window = counted_edges(edges, 700.2e-6)
    assert window[0] == pytest.approx(60e-6) and window[-1] == pytest.approx(700e-6) and len(window) == 65
    with pytest.raises(MeasurementError):
        counted_edges(edges, 630.2e-6)


# output frequency over the counted window
def test_steady_sine_frequency_and_error():
    target = 91.4e3
    time, wave, rising, falling = chirp(target, target)
    edges = rising[5:70] + DELAY
    reference, first, second = crossing_frequency(time, wave, edges)
    assert reference == pytest.approx(target, rel=1e-6)
    assert first == pytest.approx(target, rel=1e-6) and second == pytest.approx(target, rel=1e-6)


def test_chirp_is_measured_on_rising_crossings_of_the_counted_periods():
    # Over these 64 periods the frequency climbs 0.2% a period, so half a period of
    # shift, or falling crossings in place of rising ones, moves the answer by 0.1%
    time, wave, rising, falling = chirp(85e3, 125e3)
    edges = rising[5:70] + DELAY
    expected = 64 / (rising[69] - rising[5])
    reference, first, second = crossing_frequency(time, wave, edges)
    assert reference == pytest.approx(expected, rel=2e-5)
    assert abs(64 / (falling[69] - falling[5]) / expected - 1) > 1e-3
    assert second > first


def test_crossings_must_pair_with_edges():
    time, wave, rising, _ = chirp(100e3, 100e3)
    # two edges inside one period of the output
    edges = np.sort(np.append(rising[5:69] + DELAY, rising[30] + 3 * DELAY))
    with pytest.raises(MeasurementError):
        crossing_frequency(time, wave, edges)
    # an edge outside the record
    with pytest.raises(MeasurementError):
        crossing_frequency(time, wave, np.append(rising[5:69], time[-1] + 1e-6))
    # a flat output never crosses
    with pytest.raises(MeasurementError):
        crossing_frequency(time, np.full_like(time, 1.8), rising[5:70] + DELAY)


# whole bench
def test_whole_bench_on_a_known_record(tmp_path, capsys):
    target = 91.4e3
    time, wave, rising, falling = chirp(target, target)
    up, down = rising + DELAY, falling + DELAY
    done_at = up[69] + 0.218e-6
    bench_files(tmp_path, time, wave, logic_record(up, down, done_at, 7002))
    assert counter.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["count"]) == 7002
    assert float(printed["count_khz"]) == pytest.approx(91.4025, rel=1e-5)
    assert float(printed["out_khz"]) == pytest.approx(91.4, rel=1e-5)
    assert float(printed["error_pct"]) == pytest.approx(100 * (64e7 / 7002 / target - 1), abs=1e-4)
    assert float(printed["window_start_ms"]) == pytest.approx(1e3 * up[5], rel=1e-6)


def test_count_of_half_the_periods_shows_as_error(tmp_path):
    target = 100e3
    time, wave, rising, falling = chirp(target, target)
    up, down = rising + DELAY, falling + DELAY
    figures = counter_figures({"time": time, "v(out)": wave}, logic_record(up, down, up[69] + 0.2e-6, 3200))
    assert figures["error_pct"] == pytest.approx(100, rel=1e-4)


# missing and garbled inputs
def test_missing_files_fail(tmp_path, capsys):
    assert counter.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("error:")
    with pytest.raises(MeasurementError):
        read_vcd(tmp_path / "absent.vcd")


def test_garbled_logic_records_fail(tmp_path):
    good = vcd_text(logic_record([1e-6], [], 2e-6, 6400))
    garbled = [
        good.replace("#1000000\n", "#10O0000\n"),
        good.replace("$timescale 1 ps $end", "$timescale 3 ps $end"),
        good.replace("$timescale 1 ps $end", ""),
        good.replace("1!", "2!"),
        good.replace("$var wire 1 ! sq_d $end", "$var wire 1 ! sq_d"),
        good.replace("$var wire 1 ! sq_d $end", "$var wire 4 ! sq_d $end"),
        good.replace("#2000000\n", "#2000000\n#1500000\n"),
        "",
    ]
    for index, text in enumerate(garbled):
        path = write(tmp_path, f"garbled{index}.vcd", text)
        with pytest.raises(MeasurementError):
            read_vcd(path)


def test_done_that_never_rises_fails(tmp_path):
    signals = logic_record([1e-6], [], 2e-6, 6400)
    signals["done"] = [(0.0, "0")]
    with pytest.raises(MeasurementError, match="never rises"):
        counter.done_time(read_vcd(write(tmp_path, "counter.vcd", vcd_text(signals))))
    del signals["done"]
    with pytest.raises(MeasurementError, match="no signal done"):
        counter.done_time(read_vcd(write(tmp_path, "counter.vcd", vcd_text(signals))))


def test_missing_or_unknown_count_bit_fails(tmp_path):
    signals = logic_record([1e-6], [], 2e-6, 6400)
    del signals["count7"]
    with pytest.raises(MeasurementError, match="count7"):
        read_count(read_vcd(write(tmp_path, "missing.vcd", vcd_text(signals))), 2e-6)
    signals = logic_record([1e-6], [], 2e-6, 6400)
    signals["count3"].append((2e-6, "x"))
    with pytest.raises(MeasurementError, match="count3 is x"):
        read_count(read_vcd(write(tmp_path, "unknown.vcd", vcd_text(signals))), 2e-6)


def test_garbled_or_short_analog_record_fails(tmp_path, capsys):
    target = 100e3
    time, wave, rising, falling = chirp(target, target)
    up, down = rising + DELAY, falling + DELAY
    signals = logic_record(up, down, up[69] + 0.2e-6, 6400)
    bench_files(tmp_path, time, wave, signals)
    write(tmp_path, "counter.dat", (tmp_path / "counter.dat").read_text().replace("e-06 1.", "e-06 1.O", 1))
    assert counter.main([str(tmp_path)]) == 1
    short = time < up[40]
    bench_files(tmp_path, time[short], wave[short], signals)
    assert counter.main([str(tmp_path)]) == 1
    bench_files(tmp_path, time, wave, logic_record(up[:30], down[:30], up[29] + 0.2e-6, 6400))
    assert counter.main([str(tmp_path)]) == 1
    assert all(line.startswith("error:") for line in capsys.readouterr().out.splitlines())
