"""Oscillator bench figures"""

import os
import sys

from measure.waveform import MeasurementError, load_table, print_figures, settled_figures


def main(arguments):
    path = arguments[0] if arguments else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "osc.dat")
    print(f"reading {path}", file=sys.stderr)
    try:
        figures = settled_figures(load_table(path))
    except MeasurementError as error:
        print(f"error: {error}")
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
