"""Start-up and spectrum plot of an oscillator run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.waveform import CYCLES, MeasurementError, load_table, settled_crossings


def spectrum_db(time, signal, start, stop, periods=CYCLES, points_per_period=256):
    uniform = start + (stop - start) * np.arange(periods * points_per_period) / (periods * points_per_period)
    samples = np.interp(uniform, time, signal)
    magnitude = np.abs(np.fft.rfft((samples - samples.mean()) * np.hanning(len(uniform))))
    frequencies = np.arange(len(magnitude)) / (stop - start)
    return frequencies, 20 * np.log10(np.maximum(magnitude / magnitude.max(), 1e-12))


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m measure.plot RUN_FOLDER OUT.png")
        return 2
    found = sorted(Path(arguments[0]).rglob("osc.dat"))
    if not found:
        print(f"error: no osc.dat under {arguments[0]}")
        return 1
    print(f"plotting {found[0]}", file=sys.stderr)
    try:
        table = load_table(found[0])
        time, out = table["time"], table["v(out)"]
        _, crossings = settled_crossings(time, out)
    except MeasurementError as error:
        print(f"error: {error}")
        return 1

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.2), dpi=100)
    left.plot(1e3 * time, out, linewidth=0.3)
    left.set_xlabel("time (ms)")
    left.set_ylabel("out (V)")
    left.set_title("start-up from en")
    frequencies, level = spectrum_db(time, out, crossings[-CYCLES - 1], crossings[-1])
    right.plot(1e-3 * frequencies, level, linewidth=0.8)
    right.set_xlim(0, 1100)
    right.set_ylim(-120, 5)
    right.set_xlabel("frequency (kHz)")
    right.set_ylabel("dBc")
    right.set_title("settled spectrum, last 20 cycles")
    figure.tight_layout()
    figure.savefig(arguments[1])
    print(f"wrote {arguments[1]}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
