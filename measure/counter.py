"""Counter bench figures"""

import os
import re
import sys

import numpy as np

from measure.waveform import MeasurementError, load_table, print_figures, rising_crossings

CLOCK_HZ = 10e6
PERIODS = 64
WIDTH = 16
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
HEADER = ("$date", "$version", "$comment", "$scope", "$upscope")


def read_vcd(path):
    """Changes of every one-bit signal of a VCD file, as {name: [(time in s, value)]} with values 0, 1, x or z."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    names, changes, scale, now, index = {}, {}, None, 0.0, 0
    while index < len(words):
        word = words[index]
        if word in HEADER or word == "$timescale" or word == "$var":
            try:
                end = words.index("$end", index)
            except ValueError:
                raise MeasurementError(f"{path}: {word} has no $end") from None
            body = words[index + 1:end]
            if any(len(part) > 1 and part.startswith("$") for part in body):
                raise MeasurementError(f"{path}: {word} has no $end")
            if word == "$timescale":
                match = re.fullmatch(r"(1|10|100)\s*([munpf]?s)", "".join(body))
                if not match:
                    raise MeasurementError(f"{path}: unknown time scale {' '.join(body)}")
                scale = int(match[1]) * UNITS[match[2]]
            elif word == "$var":
                if len(body) < 4 or body[1] != "1":
                    raise MeasurementError(f"{path}: only one-bit signals are read, not {' '.join(body)}")
                names[body[2]] = body[3]
                changes[body[3]] = []
            index = end + 1
            continue
        if word in ("$enddefinitions", "$dumpvars", "$end"):
            index += 1
            continue
        if word.startswith("#"):
            if scale is None:
                raise MeasurementError(f"{path}: a time comes before the time scale")
            try:
                time = int(word[1:]) * scale
            except ValueError:
                raise MeasurementError(f"{path}: {word} is not a time") from None
            if time < now:
                raise MeasurementError(f"{path}: time runs backwards at {word}")
            now = time
        elif word[0] in "01xzXZ" and word[1:] in names:
            changes[names[word[1:]]].append((now, word[0].lower()))
        else:
            raise MeasurementError(f"{path}: cannot read {word!r}")
        index += 1
    if not names:
        raise MeasurementError(f"{path} declares no signal")
    return changes


def signal(signals, name):
    if name not in signals or not signals[name]:
        raise MeasurementError(f"the logic record has no signal {name}")
    return signals[name]


def value_at(changes, time):
    """The value of a signal at a time, the change at that time included."""
    value = None
    for when, state in changes:
        if when > time:
            break
        value = state
    return value


def rising_edges(changes):
    """Times at which a signal goes from 0 to 1."""
    edges, previous = [], None
    for when, state in changes:
        if state == "1" and previous == "0":
            edges.append(when)
        previous = state
    return np.array(edges)


def done_time(signals, name="done"):
    edges = rising_edges(signal(signals, name))
    if not len(edges):
        raise MeasurementError(f"{name} never rises")
    return edges[0]


def read_count(signals, at, prefix="count", width=WIDTH):
    """The count that the bits hold at a time, most significant bit first."""
    count = 0
    for bit in reversed(range(width)):
        state = value_at(signal(signals, f"{prefix}{bit}"), at)
        if state not in ("0", "1"):
            raise MeasurementError(f"{prefix}{bit} is {state} when the count is read")
        count = 2 * count + int(state)
    return count


def counted_edges(edges, done_at, periods=PERIODS):
    """The rising edges of the last periods before done, which bound the counted window."""
    before = edges[edges < done_at]
    if len(before) < periods + 1:
        raise MeasurementError(f"{len(before)} rising edges of sq come before done, fewer than {periods + 1}")
    return before[-periods - 1:]


def count_frequency(count, clock_hz=CLOCK_HZ, periods=PERIODS):
    if not count > 0:
        raise MeasurementError(f"no frequency from a count of {count}")
    return periods * clock_hz / count


def crossing_frequency(time, output, edges):
    """Frequency of the output over the periods that the edges bound, and over their first and second halves,
    from its rising crossings of its mean level.

    Each edge is matched to the last crossing before it, which is the one that the comparator squared."""
    first, last = edges[0], edges[-1]
    if first < time[0] or last > time[-1]:
        raise MeasurementError(f"the counted window {first:g} to {last:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > first) & (time < last)
    window_time = np.concatenate(([first], time[inside], [last]))
    window_value = np.concatenate(([np.interp(first, time, output)], output[inside], [np.interp(last, time, output)]))
    level = np.trapezoid(window_value, window_time) / (last - first)
    crossings = rising_crossings(time, output, level)
    matched = []
    for edge in edges:
        before = crossings[crossings < edge]
        if not len(before):
            raise MeasurementError(f"the output does not cross its mean level before the edge at {edge:g} s")
        matched.append(before[-1])
    matched = np.array(matched)
    if len(np.unique(matched)) != len(edges) or np.count_nonzero((crossings >= matched[0]) & (crossings <= matched[-1])) != len(edges):
        raise MeasurementError("the output's crossings and the counted edges do not pair one to one")
    periods = len(edges) - 1
    half = periods // 2
    return periods / (matched[-1] - matched[0]), half / (matched[half] - matched[0]), (periods - half) / (matched[-1] - matched[half])


def error_pct(counted_hz, reference_hz):
    if not reference_hz > 0:
        raise MeasurementError(f"no reference frequency: {reference_hz}")
    return 100 * abs(counted_hz - reference_hz) / reference_hz


def counter_figures(table, signals, output="v(out)", edge="sq_d", periods=PERIODS):
    """Count, the frequency that it gives, and the output's frequency over the same periods."""
    if output not in table:
        raise MeasurementError(f"the record has no column {output}")
    time = table["time"] if "time" in table else next(iter(table.values()))
    done_at = done_time(signals)
    count = read_count(signals, done_at)
    edges = counted_edges(rising_edges(signal(signals, edge)), done_at, periods)
    counted = count_frequency(count, periods=periods)
    reference, first_half, second_half = crossing_frequency(time, table[output], edges)
    return {
        "count": count,
        "count_khz": 1e-3 * counted,
        "out_khz": 1e-3 * reference,
        "error_pct": error_pct(counted, reference),
        "window_start_ms": 1e3 * edges[0],
        "done_ms": 1e3 * done_at,
        "window_drift_pct": 100 * (second_half - first_half) / reference,
    }


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", ".")
    analog, logic = os.path.join(folder, "counter.dat"), os.path.join(folder, "counter.vcd")
    print(f"reading {analog} and {logic}", file=sys.stderr)
    try:
        figures = counter_figures(load_table(analog), read_vcd(logic))
    except MeasurementError as error:
        print(f"error: {error}")
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
