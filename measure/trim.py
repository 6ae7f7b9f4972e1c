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
SETTLE = "1.2m"
EXTREMES = [(-40, 3.0), (-40, 3.6), (125, 3.0), (125, 3.6)]
LEAVES = ("bias", "transconductor", "buffer", "trim_bank", "peak_detector", "integrator", "comparator", "level_down")
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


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


def bench_text(deck, code, temp, vdd, header, netlist, record):
    """The oscillator deck at another code, temperature and supply, on the given header and cells."""
    lines = [f"bianco-sine trim run, code {code}, {temp} C, {vdd} V"]
    header_text = Path(header).read_text()
    header_text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", header_text)
    header_text = re.sub(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", header_text)
    lines += header_text.splitlines()
    lines += [f".include {netlist}", f".include {os.path.expandvars(STDCELLS)}"]
    root = Path(deck).resolve().parent.parent
    for line in Path(deck).read_text().splitlines()[1:]:
        include = re.match(r"\.include\s+\.\./circuits/(\w+)\.spice", line)
        if include:
            if include[1] not in LEAVES:
                lines.append(f".include {root}/circuits/{include[1]}.spice")
            continue
        if re.match(r"(?i)\.param vdd=", line):
            continue
        bit = re.match(r"(?i)(Vt(\d) t\d_host 0) ", line)
        if bit:
            line = f"{bit[1]} {'{vdd}' if code >> int(bit[2]) & 1 else 0}"
        line = re.sub(r"^\.tran (\S+) \S+", rf".tran \1 {SETTLE}", line)
        line = line.replace("wrdata osc.dat", f"wrdata {record}")
        lines.append(line)
    if not any(line.startswith(".tran") for line in lines) or not any(f"wrdata {record}" in line for line in lines):
        raise MeasurementError(f"{deck} has no .tran or wrdata line to adapt")
    return "\n".join(lines) + "\n"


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
    deck = "benches/osc.sp"

    def run(name, code, temp=27, vdd=3.3):
        print(f"running {name}: code {code}, {temp} C, {vdd} V", file=sys.stderr, flush=True)
        return simulate(folder, name, bench_text(deck, code, temp, vdd, header, netlist, "osc.dat"))

    # measure the middle code and compute the trim
    middle = run("code32", MIDDLE_CODE)
    code = code_for(middle)
    print(f"middle_code_khz = {middle / 1e3:.6g}")
    print(f"computed_code = {code}")

    # confirm against the neighbours
    with concurrent.futures.ThreadPoolExecutor(3) as pool:
        found = dict(zip(neighbours(code), pool.map(lambda c: run(f"code{c}", c), neighbours(code))))
    chosen = closest(found)
    print(f"trimmed_code = {chosen}")
    print(f"trimmed_khz = {found[chosen] / 1e3:.6g}")
    print(f"error_pct = {error_pct(found[chosen]):.6g}")

    # hold the code over supply and temperature
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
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
