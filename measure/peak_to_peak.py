"""Amplitude against out's level at the detector"""

import os
import sys

from measure.trim import bench_text, record
from measure.waveform import MeasurementError, settled_figures

DECK = "benches/osc_shift.sp"
CODE = 22
TSTOP = "1.0m"
SHIFTS_MV = [0, -20, 20]


def shift_name(shift_mv):
    return f"{'m' if shift_mv < 0 else 'p' if shift_mv > 0 else ''}{abs(shift_mv)}"


def largest_change(amplitudes):
    """Largest change of the amplitude from the unshifted run, with its sign, from a map of shift to amplitude."""
    if 0 not in amplitudes or len(amplitudes) < 2:
        raise MeasurementError(f"no unshifted run to compare with: {sorted(amplitudes)}")
    changes = [value - amplitudes[0] for shift, value in amplitudes.items() if shift != 0]
    if not all(abs(change) < float("inf") for change in changes):
        raise MeasurementError(f"an amplitude is not a number: {amplitudes}")
    return max(changes, key=abs)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # Run the shifts one after the other, inside this one worker
    amplitudes = {}
    for shift_mv in SHIFTS_MV:
        name = f"shift_{shift_name(shift_mv)}"
        print(f"running {name}: {shift_mv} mV at the detector", file=sys.stderr, flush=True)
        settings = {"code": CODE, "tstop": TSTOP, "shift": f"{shift_mv}m"}
        figures = settled_figures(record(folder, name, bench_text(DECK, settings, header, netlist)))
        amplitudes[shift_mv] = figures["amplitude_mv"]
        print(f"amplitude_{shift_name(shift_mv)}_mv = {figures['amplitude_mv']:.6g}")
        print(f"ctl_slope_{shift_name(shift_mv)}_v_per_ms = {figures['ctl_slope_v_per_ms']:.6g}")

    # Compare with the unshifted run
    print(f"amplitude_shift_mv = {largest_change(amplitudes):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError) as error:
        print(f"error: {error}")
        sys.exit(1)
