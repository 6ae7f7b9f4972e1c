"""Trim search and drift of the oscillator"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

from measure.waveform import MeasurementError, load_table, settled_crossings, frequency

TARGET_HZ = 100e3
MIDDLE_CODE = 32
CODES = 64
SETTLE = "0.8m"
TRIM_TEMP = 27
TRIM_VDD = 3.3
TRIM_VDDD = 1.2
EXTREMES = [(-40, 3.0), (-40, 3.6), (125, 3.0), (125, 3.6)]
DECK = "benches/osc.sp"
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
JOBS = int(os.environ.get("TRIM_JOBS", "4"))


def code_for(frequency_hz):
    """Code that brings the frequency measured at the middle code to the target, from R2 = 44k + code x 1.587k."""
    if not frequency_hz > 0:
        raise MeasurementError(f"no frequency to trim from: {frequency_hz}")
    code = round(59.72 * (frequency_hz / TARGET_HZ) ** 2 - 27.72)
    return min(max(code, 0), CODES - 1)


def neighbours(code):
    return [candidate for candidate in (code - 1, code, code + 1) if 0 <= candidate < CODES]


def error_pct(frequency_hz):
    return 100 * abs(frequency_hz - TARGET_HZ) / TARGET_HZ


def closest(frequencies):
    """The code whose frequency lies nearest the target, from a map of code to frequency."""
    if not frequencies:
        raise MeasurementError("no code was measured")
    return min(frequencies, key=lambda code: error_pct(frequencies[code]))


def drift_pct(reference_hz, frequencies):
    """Largest deviation from the reference, in percent."""
    if not frequencies or not reference_hz > 0:
        raise MeasurementError("no frequencies to compare")
    return max(100 * abs(value - reference_hz) / reference_hz for value in frequencies)


def keyword(line):
    words = line.split()
    return words[0].lower() if words else ""


def deck_parameters(lines):
    """Names that the deck's own .param lines define."""
    names = set()
    for line in lines:
        if keyword(line) == ".param":
            names.update(word.split("=")[0].lower() for word in line.split()[1:] if "=" in word)
    return names


def defined_cells(netlist):
    """Subcircuits that a netlist defines."""
    return {line.split()[1].lower() for line in Path(netlist).read_text().splitlines()
            if keyword(line) == ".subckt" and len(line.split()) > 1}


def bench_text(deck, settings, header, netlist, temp=None):
    """The deck on signoff's header and cells, with its parameters set after its own and the corner's."""
    lines = Path(deck).read_text().splitlines()
    unknown = sorted(set(settings) - deck_parameters(lines))
    if unknown:
        raise MeasurementError(f"{deck} has no parameter {', '.join(unknown)}")
    if not any(keyword(line) == ".end" for line in lines):
        raise MeasurementError(f"{deck} has no .end line")
    cells = defined_cells(netlist)
    run = ", ".join(f"{name} {value}" for name, value in settings.items())
    text = [f"{lines[0]}, {run}" + (f", {temp} C" if temp is not None else ""),
            f".include {header}", f".include {netlist}", f".include {os.path.expandvars(STDCELLS)}"]

    # Copy the deck up to .end, with its includes found from its own folder
    for line in lines[1:]:
        if keyword(line) == ".end":
            break
        if keyword(line) == ".include":
            path = (Path(deck).resolve().parent / line.split()[1]).resolve()
            if path.stem.lower() in cells:
                continue
            line = f".include {path}"
        text.append(line)

    # Set the corner again over the deck's defaults, then this run's settings
    text.append("* corner, then this run")
    text += [line for line in Path(header).read_text().splitlines() if keyword(line) in (".param", ".temp")]
    text += [f".param {name}={value}" for name, value in settings.items()]
    if temp is not None:
        text.append(f".temp {temp}")
    text.append(".end")
    return "\n".join(text) + "\n"


def simulate(folder, name, text):
    """Run one deck in its own folder and return the frequency of its last 20 cycles."""
    place = Path(folder, name)
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True)
    (place / "run.log").write_text(done.stdout + done.stderr)
    failed = re.search(r"(?im)^(error|fatal).*|timestep too small.*|simulation\(s\) aborted", done.stdout + done.stderr)
    if done.returncode or failed:
        raise MeasurementError(f"ngspice failed in {place}: {failed[0] if failed else done.returncode}")
    table = load_table(place / "osc.dat")
    _, crossings = settled_crossings(table["time"], table["v(out)"])
    return frequency(crossings)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    def run(name, code, temp, vdd, extra=None):
        settings = {"code": code, "tstop": SETTLE, "vdd": vdd} | (extra or {})
        print(f"running {name}: code {code}, {temp} C, {vdd} V", file=sys.stderr, flush=True)
        return simulate(folder, name, bench_text(DECK, settings, header, netlist, temp))

    # Trim at 27 C and 3.3 V at every process corner, as the tester does
    def trim_run(name, code):
        return run(name, code, TRIM_TEMP, TRIM_VDD, {"vddd": TRIM_VDDD})

    # Measure the middle code and compute the trim
    middle = trim_run("code32", MIDDLE_CODE)
    code = code_for(middle)
    print(f"middle_code_khz = {middle / 1e3:.6g}")
    print(f"computed_code = {code}")

    # Confirm against the neighbours
    with concurrent.futures.ThreadPoolExecutor(min(JOBS, 3)) as pool:
        found = dict(zip(neighbours(code), pool.map(lambda c: trim_run(f"code{c}", c), neighbours(code))))
    chosen = closest(found)
    print(f"trimmed_code = {chosen}")
    print(f"trimmed_khz = {found[chosen] / 1e3:.6g}")
    print(f"error_pct = {error_pct(found[chosen]):.6g}")

    # Hold the code over supply and temperature
    with concurrent.futures.ThreadPoolExecutor(min(JOBS, 4)) as pool:
        extremes = list(pool.map(lambda point: run(f"hold_{point[0]}C_{point[1]}V", chosen, *point), EXTREMES))
    for (temp, vdd), value in zip(EXTREMES, extremes):
        print(f"hold_{'m' if temp < 0 else ''}{abs(temp)}c_{str(vdd).replace('.', 'v')}_khz = {value / 1e3:.6g}")
    print(f"drift_pct = {drift_pct(found[chosen], extremes):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError) as error:
        print(f"error: {error}")
        sys.exit(1)
