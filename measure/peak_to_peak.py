"""Amplitude against out's level at the detector"""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure.trim import bench_text
from measure.waveform import MeasurementError, load_table, settled_figures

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


def simulate(folder, name, text):
    """Run one deck in its own folder and return the oscillator figures of its record."""
    place = Path(folder, name)
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True)
    (place / "run.log").write_text(done.stdout + done.stderr)
    failed = re.search(r"(?im)^(error|fatal).*|timestep too small.*|simulation\(s\) aborted", done.stdout + done.stderr)
    if done.returncode or failed:
        raise MeasurementError(f"ngspice failed in {place}: {failed[0] if failed else done.returncode}")
    return settled_figures(load_table(place / "osc.dat"))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # Run the shifts one after the other, inside this one worker
    amplitudes = {}
    for shift_mv in SHIFTS_MV:
        name = f"shift_{shift_name(shift_mv)}"
        print(f"running {name}: {shift_mv} mV at the detector", file=sys.stderr, flush=True)
        settings = {"code": CODE, "tstop": TSTOP, "shift": f"{shift_mv}m"}
        figures = simulate(folder, name, bench_text(DECK, settings, header, netlist))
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
