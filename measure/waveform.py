"""Sine waveform measurements"""

import numpy as np

CYCLES = 20
OFF_WINDOW = 2e-6


class MeasurementError(ValueError):
    pass


def print_figures(figures):
    """Print figures as name = value lines, the form that the sign-off benches read."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def load_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not header or not rows:
        raise MeasurementError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path} has a row whose width differs from its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    # ngspice repeats a time point at some breakpoints; keep the later sample
    data = data[np.append(step > 0, True)]
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def rising_crossings(time, signal, level):
    """Interpolated times at which signal rises through level."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _window(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    edges_time = np.array([start, stop])
    edges_value = np.interp(edges_time, time, signal)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges_value[0]], signal[inside], [edges_value[1]])))


def cycle_amplitudes(time, signal, crossings):
    """Half the peak-to-peak value of each cycle between successive crossings."""
    amplitudes = []
    for start, stop in zip(crossings[:-1], crossings[1:]):
        _, values = _window(time, signal, start, stop)
        amplitudes.append((values.max() - values.min()) / 2)
    return np.array(amplitudes)


def settled_crossings(time, signal, cycles=CYCLES):
    """Rising crossings through the mean of the last cycles, which bound exactly that many periods."""
    if len(time) < 2 or len(time) != len(signal):
        raise MeasurementError("the record is empty or its columns differ in length")
    tail = signal[time >= time[0] + 0.75 * (time[-1] - time[0])]
    level = (tail.max() + tail.min()) / 2
    for _ in range(2):
        crossings = rising_crossings(time, signal, level)
        if len(crossings) < cycles + 1:
            raise MeasurementError(f"the record holds {max(len(crossings) - 1, 0)} whole cycles, fewer than {cycles}")
        window_time, window_value = _window(time, signal, crossings[-cycles - 1], crossings[-1])
        level = np.trapezoid(window_value, window_time) / (window_time[-1] - window_time[0])
    return level, crossings


def frequency(crossings, cycles=CYCLES):
    """Mean frequency over the last cycles."""
    if len(crossings) < cycles + 1:
        raise MeasurementError(f"{len(crossings)} crossings cannot bound {cycles} cycles")
    return cycles / (crossings[-1] - crossings[-cycles - 1])


def thd(time, signal, start, stop, periods, harmonics=range(2, 11), points_per_period=256):
    """THD in percent from an FFT over exactly the given number of periods between start and stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"the window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    count = periods * points_per_period
    highest = max(harmonics)
    if points_per_period < 2 * highest + 2:
        raise MeasurementError("too few points per period for the highest harmonic")
    uniform = start + (stop - start) * np.arange(count) / count
    spectrum = np.abs(np.fft.rfft(np.interp(uniform, time, signal)))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasurementError("the window holds no fundamental")
    power = sum(spectrum[periods * order] ** 2 for order in harmonics)
    return 100 * np.sqrt(power) / fundamental


def startup_time(crossings, amplitudes, final, since, share=0.9):
    """Time from since to the end of the last cycle whose amplitude is below share of final."""
    if len(amplitudes) != len(crossings) - 1 or len(amplitudes) == 0:
        raise MeasurementError("the amplitudes do not match the cycles")
    low = np.nonzero(amplitudes < share * final)[0]
    end = crossings[low[-1] + 1] if len(low) else crossings[0]
    return end - since


def settling_time(crossings, amplitudes, final, since, band=0.05):
    """Time from since to the end of the last cycle whose amplitude lies outside final +- band."""
    if len(amplitudes) != len(crossings) - 1 or len(amplitudes) == 0:
        raise MeasurementError("the amplitudes do not match the cycles")
    outside = np.nonzero(np.abs(amplitudes - final) > band * final)[0]
    end = crossings[outside[-1] + 1] if len(outside) else crossings[0]
    return end - since


def control_trend(time, control, crossings):
    """Mean level and slope in V/s of a control voltage over the cycles between crossings.

    The slope is a least-squares line through the cycle means, so that a ripple at the
    oscillation frequency does not tilt it."""
    if len(time) != len(control):
        raise MeasurementError("the control record and its time differ in length")
    if len(crossings) < 3:
        raise MeasurementError("a control trend needs at least two cycles")
    if crossings[0] < time[0] or crossings[-1] > time[-1]:
        raise MeasurementError(f"the cycles {crossings[0]:g} to {crossings[-1]:g} s lie outside the record {time[0]:g} to {time[-1]:g} s")
    means = []
    for start, stop in zip(crossings[:-1], crossings[1:]):
        window_time, window_value = _window(time, control, start, stop)
        means.append(np.trapezoid(window_value, window_time) / (stop - start))
    middles = (crossings[:-1] + crossings[1:]) / 2
    slope, _ = np.polyfit(middles - middles.mean(), means, 1)
    window_time, window_value = _window(time, control, crossings[0], crossings[-1])
    return np.trapezoid(window_value, window_time) / (crossings[-1] - crossings[0]), slope


def overshoot(amplitudes, final):
    """Largest cycle amplitude over the final one, minus one."""
    if len(amplitudes) == 0 or final <= 0:
        raise MeasurementError("no cycle amplitudes or no final amplitude")
    return amplitudes.max() / final - 1


def half_point(time, signal):
    """Time at which a rising step first passes halfway between its first and last values."""
    level = (signal[0] + signal[-1]) / 2
    if signal[-1] <= signal[0]:
        raise MeasurementError("the step does not rise")
    return rising_crossings(time, signal, level)[0]


def rise_start(time, signal, share=0.05):
    """Time at which a rising step first leaves its first value by share of its swing."""
    if signal[-1] <= signal[0]:
        raise MeasurementError("the step does not rise")
    return rising_crossings(time, signal, signal[0] + share * (signal[-1] - signal[0]))[0]


def off_current(time, current, stop, shortest=OFF_WINDOW):
    """Mean of a supply current, drawn as a negative source current, over the second half of the time before stop."""
    if len(time) != len(current):
        raise MeasurementError("the current record and its time differ in length")
    if stop - time[0] < shortest:
        raise MeasurementError(f"{stop - time[0]:g} s before enable is shorter than {shortest:g} s")
    window_time, window_value = _window(time, current, time[0] + (stop - time[0]) / 2, stop)
    return -np.trapezoid(window_value, window_time) / (window_time[-1] - window_time[0])


def settled_figures(table, output="v(out)", enable="v(en)", supply="i(vdd)", control="v(xdut.vctl)", cycles=CYCLES):
    """Amplitude, envelope ripple, THD, start-up, overshoot, supply current, frequency, gm control and off current of an oscillator record."""
    for name in (output, enable, supply, control):
        if name not in table:
            raise MeasurementError(f"the record has no column {name}")
    time = table["time"] if "time" in table else next(iter(table.values()))
    signal = table[output]
    level, crossings = settled_crossings(time, signal, cycles)
    amplitudes = cycle_amplitudes(time, signal, crossings)
    last = amplitudes[-cycles:]
    start, stop = crossings[-cycles - 1], crossings[-1]
    window_time, window_value = _window(time, signal, start, stop)
    amplitude = (window_value.max() - window_value.min()) / 2
    current_time, current = _window(time, table[supply], start, stop)
    enabled = half_point(time, table[enable])
    after = crossings[:-1] >= enabled
    ctl_level, ctl_slope = control_trend(time, table[control], crossings[-cycles - 1:])
    figures = {
        "amplitude_mv": 1e3 * amplitude,
        "envelope_ripple_pct": 100 * (last.max() - last.min()) / last.mean(),
        "thd_pct": thd(time, signal, start, stop, cycles),
        "startup_ms": 1e3 * startup_time(crossings, amplitudes, amplitude, enabled),
        "settling_ms": 1e3 * settling_time(crossings, amplitudes, amplitude, enabled),
        "startup_overshoot_pct": 100 * overshoot(amplitudes[after], amplitude),
        "supply_ua": -1e6 * np.trapezoid(current, current_time) / (stop - start),
        "freq_khz": 1e-3 * frequency(crossings, cycles),
        "dc_level_v": level,
        "ctl_v": ctl_level,
        "ctl_slope_v_per_ms": 1e-3 * ctl_slope,
    }

    # Add the current with en low only where the record starts long enough before en
    rise = rise_start(time, table[enable])
    if rise - time[0] >= OFF_WINDOW:
        figures["off_current_ua"] = 1e6 * off_current(time, table[supply], rise)
    return figures
