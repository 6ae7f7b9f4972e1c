"""Trim search and drift of the oscillator"""

import os
import re
import subprocess
import sys
from pathlib import Path

from measure.waveform import CYCLES, MeasurementError, control_trend, frequency, load_table, settled_crossings

TARGET_HZ = 100e3
MIDDLE_CODE = 32
CODES = 64
# First segment of a hold run. In the osc runs at tt, slow and fast the frequency over the
# last 20 cycles is within 0.02% of its value at 1.3 ms by 0.7 ms, and at -40 C, 3.0 V and
# the slow corner the sine reaches 90% of its amplitude by 0.45 ms, before that window.
STARTUP = 0.7e-3
# The middle code's frequency gives only the code to read first, whose step is 1.5 to 1.8%
MIDDLE_STARTUP = 0.6e-3
CODE_SETTLE = 0.1e-3
SUPPLY_SETTLE = 0.3e-3
WINDOW_CYCLES = 24
CODE_EDGE = 10e-9
SUPPLY_RAMP = 10e-6
TRIM_TEMP = 27
TRIM_VDD = 3.3
TRIM_VDDD = 1.2
HOLD_TEMPS = [-40, 125]
HOLD_VDDS = [3.0, 3.6]
DECK = "benches/osc.sp"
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


def bench_text(deck, settings, header, netlist, temp=None, sources=None, control=True):
    """The deck on signoff's header and cells, with its parameters set after its own and the corner's,
    and the named sources given new values. Without control, the deck's .control section is left out,
    for a run whose commands come from this module."""
    lines = Path(deck).read_text().splitlines()
    unknown = sorted(set(settings) - deck_parameters(lines))
    if unknown:
        raise MeasurementError(f"{deck} has no parameter {', '.join(unknown)}")
    if not any(keyword(line) == ".end" for line in lines):
        raise MeasurementError(f"{deck} has no .end line")
    sources = {name.lower(): value for name, value in (sources or {}).items()}
    missing = sorted(set(sources) - {keyword(line) for line in lines})
    if missing:
        raise MeasurementError(f"{deck} has no source {', '.join(missing)}")
    cells = defined_cells(netlist)
    run = ", ".join(f"{name} {value}" for name, value in settings.items())
    text = [f"{lines[0]}, {run}" + (f", {temp} C" if temp is not None else ""),
            f".include {header}", f".include {netlist}", f".include {os.path.expandvars(STDCELLS)}"]

    # Copy the deck up to .end, with its includes found from its own folder
    in_control = False
    for line in lines[1:]:
        if keyword(line) == ".end":
            break
        if not control and (in_control or keyword(line) == ".control"):
            in_control = keyword(line) != ".endc"
            continue
        if keyword(line) == ".include":
            path = (Path(deck).resolve().parent / line.split()[1]).resolve()
            if path.stem.lower() in cells:
                continue
            line = f".include {path}"
        if keyword(line) in sources:
            line = " ".join(line.split()[:3] + [sources[keyword(line)]])
        text.append(line)

    # Set the corner again over the deck's defaults, then this run's settings
    text.append("* corner, then this run")
    text += [line for line in Path(header).read_text().splitlines() if keyword(line) in (".param", ".temp")]
    text += [f".param {name}={value}" for name, value in settings.items()]
    if temp is not None:
        text.append(f".temp {temp}")
    text.append(".end")
    return "\n".join(text) + "\n"


def predicted(middle_hz, code):
    """Frequency at a code, scaled from the middle code's by 1/sqrt(R2)."""
    return middle_hz * ((44e3 + MIDDLE_CODE * 1.587e3) / (44e3 + code * 1.587e3)) ** 0.5


def schedule(segments):
    """Sources, measurement windows and stop time of a run that steps through segments of (code, vdd, expected Hz).

    The first segment starts the oscillator and ends at STARTUP, as a separate run would. Each later one
    waits after its step and then holds WINDOW_CYCLES of its expected frequency. After a code step the
    frequency settles within 15 us, but a supply step moves the amplitude loop's bias, and the
    frequency then overshoots by up to 0.14% and takes about 0.3 ms to settle again."""
    if not segments:
        raise MeasurementError("a run needs at least one segment")
    starts, edges, settles, windows = [0.0], [0.0], [0.0], []
    for index, (code, vdd, expected) in enumerate(segments[1:], 1):
        if not expected > 0:
            raise MeasurementError(f"no expected frequency for code {code}")
        supply_step = vdd != segments[index - 1][1]
        edges.append(SUPPLY_RAMP if supply_step else CODE_EDGE)
        settles.append(SUPPLY_SETTLE if supply_step else CODE_SETTLE)
        starts.append(STARTUP if index == 1 else starts[-1] + edges[-2] + settles[-2] + WINDOW_CYCLES / segments[index - 1][2])
    stop = STARTUP if len(segments) == 1 else starts[-1] + edges[-1] + settles[-1] + WINDOW_CYCLES / segments[-1][2]
    for index, start in enumerate(starts):
        begin = 0.0 if index == 0 else start + edges[index] + settles[index]
        windows.append((begin, starts[index + 1] if index + 1 < len(starts) else stop))

    def pwl(levels, lead=None):
        points = lead or [(0.0, levels[0])]
        for level, start, edge in zip(levels[1:], starts[1:], edges[1:]):
            points += [(start, points[-1][1]), (start + edge, level)]
        return "PWL(" + " ".join(f"{when if isinstance(when, str) else f'{when:.9g}'} {level:.6g}" for when, level in points) + ")"

    # Drive the trim pins at the supply of their segment
    supplies = [vdd for _, vdd, _ in segments]
    sources = {f"vt{bit}": pwl([bits(code, vdd)[bit] for code, vdd, _ in segments]) for bit in range(6)}

    # Step the supply, and en with it, only where the segments ask for it
    if len(set(supplies)) > 1:
        sources["vdd"] = pwl(supplies)
        sources["ven"] = pwl(supplies, [(0.0, 0.0), ("{en_at}", 0.0), ("{en_at + 10n}", supplies[0])])
    return sources, windows, stop


def window_figures(table, start, stop, cycles=CYCLES):
    """Frequency over the last cycles of a window and the gm control's slope over them in V/ms."""
    for name in ("time", "v(out)", "v(xdut.vctl)"):
        if name not in table:
            raise MeasurementError(f"the record has no column {name}")
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    _, crossings = settled_crossings(time[inside], table["v(out)"][inside], cycles)
    _, slope = control_trend(time, table["v(xdut.vctl)"], crossings[-cycles - 1:])
    return frequency(crossings, cycles), 1e-3 * slope


def record(folder, name, text):
    """Run one deck in its own folder and return its record."""
    place = Path(folder, name)
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True)
    (place / "run.log").write_text(done.stdout + done.stderr)
    failed = re.search(r"(?im)^(error|fatal).*|timestep too small.*|simulation\(s\) aborted", done.stdout + done.stderr)
    if done.returncode or failed:
        raise MeasurementError(f"ngspice failed in {place}: {failed[0] if failed else done.returncode}")
    return load_table(place / "osc.dat")


def simulate(folder, name, text):
    """Run one deck in its own folder and return the frequency of its last 20 cycles."""
    table = record(folder, name, text)
    _, crossings = settled_crossings(table["time"], table["v(out)"])
    return frequency(crossings)


def bits(code, vdd):
    """Levels of the trim pins t0 to t5 for a code."""
    return [vdd * (code >> bit & 1) for bit in range(6)]


def step_pwl(history, bit):
    """PWL points of one trim pin over a history of (time, code, vdd): each code from its time on, with CODE_EDGE edges."""
    points = []
    for index, (when, code, vdd) in enumerate(history):
        level = bits(code, vdd)[bit]
        if index:
            points.append((when, points[-1][1]))
            when += CODE_EDGE
        points.append((when, level))
    return "[ " + " ".join(f"{when:.12g} {level:.6g}" for when, level in points) + " ]"


def neighbour(code, frequency_hz):
    """The code on the far side of the target from code, where the frequency falls as the code rises;
    the closer of the two is the closest of c - 1, c and c + 1. None where that code is outside the bank."""
    other = code + 1 if frequency_hz > TARGET_HZ else code - 1
    return other if 0 <= other < CODES else None


class Session:
    """One ngspice run driven command by command through its pipe, so that the search can step the
    trim pins by what the run has measured so far, as the tester does."""

    MARK = "trim-command-done"

    def __init__(self, place, text):
        self.place = Path(place)
        self.place.mkdir(parents=True, exist_ok=True)
        (self.place / "run.sp").write_text(text)
        self.log = open(self.place / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "run.sp"], cwd=self.place, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")

    def command(self, line):
        """Send one command and return what ngspice printed for it; fail on any error it reports."""
        self.process.stdin.write(f"{line}\necho {self.MARK}\n")
        self.process.stdin.flush()
        printed = []
        for text in self.process.stdout:
            if text.strip() == self.MARK:
                break
            printed.append(text)
        else:
            raise MeasurementError(f"ngspice ended during '{line}' in {self.place}")
        output = "".join(printed)
        self.log.write(output)
        self.log.flush()
        failed = re.search(r"(?im)^(error|fatal).*|timestep too small.*|simulation\(s\) aborted|no such command.*", output)
        if failed:
            raise MeasurementError(f"ngspice failed in {self.place}: {failed[0]}")
        return output

    def start(self):
        """Run the start at the option set's trtol until the deck's loose_at, and take its loose_trtol from there,
        as the deck's own .control section does."""
        self.command("stop when time > $&loose_at")
        self.command("run")
        self.command("option trtol=$&loose_trtol")

    def run_until(self, when, first=False):
        """Run or resume the transient until its first time point after when, and return the record so far."""
        self.command("delete all")
        self.command(f"stop when time > {when:.12g}")
        self.command("run" if first else "resume")
        self.command("wrdata osc.dat v(out) v(en) i(vdd) v(xdut.vctl)")
        return load_table(self.place / "osc.dat")

    def close(self):
        """Quit ngspice, paused or not, and keep the rest of what it printed. A second call does nothing."""
        if self.log.closed:
            return
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.write(self.process.stdout.read())
        self.log.close()


def search(folder, header, netlist, settings):
    """Middle code and the tester's search in one run at 27 C and 3.3 V.

    The middle code runs to MIDDLE_STARTUP. The code computed from its frequency then holds for CODE_SETTLE
    and WINDOW_CYCLES, and so does the neighbour on the far side of the target. Returns the middle
    code's figures and {code: (frequency, slope)} of the codes read."""
    history = [(0.0, MIDDLE_CODE, TRIM_VDD)]
    sources = {f"vt{bit}": f"PWL(0 {level:.6g} 1 {level:.6g})" for bit, level in enumerate(bits(MIDDLE_CODE, TRIM_VDD))}
    longest = MIDDLE_STARTUP + 2 * (CODE_EDGE + CODE_SETTLE + WINDOW_CYCLES / (0.5 * TARGET_HZ))
    run_settings = settings | {"code": MIDDLE_CODE, "tstop": f"{longest * 1e3:.6g}m", "vdd": TRIM_VDD}
    print(f"running search: code {MIDDLE_CODE} at {TRIM_VDD} V, {TRIM_TEMP} C, then the computed code and its neighbour",
          file=sys.stderr, flush=True)
    text = bench_text(DECK, run_settings, header, netlist, TRIM_TEMP, sources, control=False)
    session = Session(Path(folder, "search"), text)
    try:
        session.start()
        table = session.run_until(MIDDLE_STARTUP)
        middle = window_figures(table, 0.0, table["time"][-1])
        found, code = {}, code_for(middle[0])
        while code is not None and code not in found:
            now = table["time"][-1]
            history.append((now, code, TRIM_VDD))
            for bit in range(6):
                session.command(f"alter @vt{bit}[pwl] = {step_pwl(history, bit)}")
            begin = now + CODE_EDGE + CODE_SETTLE
            table = session.run_until(begin + WINDOW_CYCLES / predicted(middle[0], code))
            found[code] = window_figures(table, begin, table["time"][-1])
            code = neighbour(code, found[code][0]) if len(found) == 1 else None
    finally:
        session.close()
    return middle, found


def label(temp, vdd=None):
    name = f"{'m' if temp < 0 else ''}{abs(temp)}c"
    return name if vdd is None else f"{name}_{str(vdd).replace('.', 'v')}"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    def run(name, segments, temp, extra=None):
        sources, windows, stop = schedule(segments)
        settings = {"code": segments[0][0], "tstop": f"{stop * 1e3:.6g}m", "vdd": segments[0][1]} | (extra or {})
        steps = ", ".join(f"code {code} at {vdd} V" for code, vdd, _ in segments)
        print(f"running {name}: {steps}, {temp} C, {stop * 1e3:.3g} ms", file=sys.stderr, flush=True)
        table = record(folder, name, bench_text(DECK, settings, header, netlist, temp, sources))
        return [window_figures(table, *window) for window in windows]

    # Trim at 27 C and 3.3 V at every process corner, as the tester does
    trim_point = {"vddd": TRIM_VDDD}

    # Read the middle code, then the computed code and its neighbour across the target, in one run
    (middle, middle_slope), found_figures = search(folder, header, netlist, trim_point)
    print(f"middle_code_khz = {middle / 1e3:.6g}")
    print(f"code32_ctl_slope_v_per_ms = {middle_slope:.4g}")
    print(f"computed_code = {code_for(middle)}")
    for candidate, (value, slope) in found_figures.items():
        print(f"code{candidate}_khz = {value / 1e3:.6g}")
        print(f"code{candidate}_ctl_slope_v_per_ms = {slope:.4g}")
    found = {candidate: value for candidate, (value, _) in found_figures.items()}
    chosen = closest(found)
    print(f"trimmed_code = {chosen}")
    print(f"trimmed_khz = {found[chosen] / 1e3:.6g}")
    print(f"error_pct = {error_pct(found[chosen]):.6g}")

    # Hold the code at each temperature in one run whose supply steps from 3.0 to 3.6 V
    extremes = []
    for temp in HOLD_TEMPS:
        held = run(f"hold_{label(temp)}", [(chosen, vdd, found[chosen]) for vdd in HOLD_VDDS], temp)
        for vdd, (value, slope) in zip(HOLD_VDDS, held):
            print(f"hold_{label(temp, vdd)}_khz = {value / 1e3:.6g}")
            print(f"hold_{label(temp, vdd)}_ctl_slope_v_per_ms = {slope:.4g}")
            extremes.append(value)
    print(f"drift_pct = {drift_pct(found[chosen], extremes):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError) as error:
        print(f"error: {error}")
        sys.exit(1)
