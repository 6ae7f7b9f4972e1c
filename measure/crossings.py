"""Crossing runs"""

import concurrent.futures
import sys
import time
import tomllib
from pathlib import Path

from measure.simrun import ROOT, RunError, cell, revision_text, row_table, run_folders, sim, stop_in
from measure.waveform import MeasurementError, load_table, settled_figures

CONFIG = "benches/crossings.toml"
OUT = Path("build/crossings")

# Shortest bench of each block, then the loops and the whole chip
BENCHES = [
    ("bias", "bias"),
    ("transconductor", "transconductor_gm"),
    ("buffer", "buffer_ac"),
    ("trim bank", "trim_bank"),
    ("peak detector", "peak_detector"),
    ("integrator", "integrator"),
    ("comparator and level-down inverter", "comparator"),
    ("buffer and integrator loops", "stability"),
    ("whole chip", "osc"),
]
OSC_FIGURES = [("amplitude_mv", "mV"), ("envelope_ripple_pct", "%"), ("thd_pct", "%"), ("startup_ms", "ms"),
               ("startup_overshoot_pct", "%"), ("settling_ms", "ms"), ("supply_ua", "uA"), ("freq_khz", "kHz"), ("dc_level_v", "V")]


def crossings():
    """The corners that the crossing configuration adds to the sign-off ones."""
    with open(ROOT / CONFIG, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        raise RunError(f"{CONFIG} names no crossing")
    return corners


def one(corner):
    """Run every bench at one crossing and gather its rows, oscillator figures and stops."""
    name = corner["name"]
    out = OUT / name
    started = time.monotonic()
    code, output = sim(CONFIG, [bench for _, bench in BENCHES], out, corner=name, jobs=1)
    result = {"corner": corner, "code": code, "minutes": (time.monotonic() - started) / 60,
              "tail": [line for line in output.splitlines() if line.strip()][-3:], "stops": [], "problems": []}
    try:
        result["rows"] = row_table(out)
    except RunError as error:
        result["rows"] = {}
        result["problems"].append(str(error))
    for _, bench in BENCHES:
        for folder_name, folder in run_folders(out, bench).items():
            stop = stop_in(folder)
            if stop:
                result["stops"].append((bench, folder.relative_to(ROOT), *stop))
    osc = run_folders(out, "osc").get(name)
    try:
        if osc is None:
            raise MeasurementError("no run folder")
        result["osc"] = settled_figures(load_table(osc / "osc.dat"))
    except MeasurementError as error:
        result["osc"] = None
        result["problems"].append(f"osc: {error}")
    print(f"{name}: signoff sim exit {code}, {len(result['rows'])} rows, {len(result['stops'])} stops "
          f"in {result['minutes']:.1f} min", file=sys.stderr, flush=True)
    return result


def describe(corner):
    passives = corner.get("res", "typ") if corner.get("res") == corner.get("cap") else f"res {corner.get('res')}, cap {corner.get('cap')}"
    supplies = f"{corner['vdd']:.1f} V" + "".join(f", {key} {value} V" for key, value in corner.get("params", {}).items())
    return f"| {corner['name']} | {corner['process']} | {passives} | {corner.get('hbt', 'typ')} | {supplies} | {corner['temp']} C |"


def verdict(entry):
    if not entry:
        return ""
    status = entry["Status"].replace(" on the schematic", "")
    return entry["Worst"] if status.startswith("met") else f"{entry['Worst']} {status}"


def write(target, results, revision, started):
    names = [result["corner"]["name"] for result in results]
    lines = ["# Crossing runs", "",
             "The sign-off corners pair slow transistors with slow passives, cold and at low supply, and fast with fast, "
             "hot and at high supply. The crossings below take every pairing of ss and ff transistors with wcs and bcs "
             "passives (resistors, capacitors and bipolars together), at -40 and 125 C and at 3.0 and 3.6 V, with vddd "
             "at 1.08 and 1.32 V as at the sign-off corners. At each crossing the shortest bench of every block, the "
             "stability bench and the osc bench with its rows' variants are run once with `signoff sim " + CONFIG
             + " BENCH --corner NAME --samples 0`, without mismatch.", "",
             f"This record is written by `make crossings` (measure/crossings.py). It ran on {revision}, "
             f"started {started}. Rerun it after a change to the circuits or benches, and commit the new record.", "",
             "## Crossings", "",
             "| Crossing | MOS | Passives | HBT | Supplies | Temperature |", "|---|---|---|---|---|---|"]
    lines += [describe(result["corner"]) for result in results]
    lines += ["", "Note that ss_wcs_cold_3v0 is the sign-off corner slow and ff_bcs_hot_3v6 the sign-off corner fast, "
              "run again so that every crossing is in one record.", "",
              "## Rows", "",
              "Each cell gives the figure at that crossing, followed by signoff's verdict where the row is not met. Rows of the osc bench simulate "
              "the core from its extracted layout and every other block from its schematic, and rows of the block "
              "benches and the stability bench simulate schematics. A blank cell means that the row has no figure there, "
              "and the run is listed under stops and failures.", "",
              "| Row | Limit | Unit | " + " | ".join(names) + " |", "|---|---|---|" + "---|" * len(names)]
    order = []
    for result in results:
        order += [row for row in result["rows"] if row not in order]
    for row in order:
        entries = [result["rows"].get(row) for result in results]
        first = next(entry for entry in entries if entry)
        values = [verdict(entry) for entry in entries]
        lines.append(f"| {row} | {cell(first['Limit'])} | {cell(first['Unit'])} | "
                     + " | ".join(cell(value) for value in values) + " |")
    lines += ["", "## Oscillator", "",
              "The osc bench's figures, taken by measure/osc.py from the run's waveform, with the core from its extracted layout.", "",
              "| Figure | Unit | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    for figure, unit in OSC_FIGURES:
        values = [f"{result['osc'][figure]:.4g}" if result["osc"] else "no figure" for result in results]
        lines.append(f"| {figure} | {unit} | " + " | ".join(values) + " |")
    lines += ["", "## Stops and failures", ""]
    failures = []
    for result in results:
        corner = result["corner"]["name"]
        for bench, folder, when, node in result["stops"]:
            failures.append(f"| {corner} | {bench} | timestep too small at {when * 1e3:.4g} ms, trouble with {cell(node)} | {folder} |")
        for problem in result["problems"]:
            failures.append(f"| {corner} | | {cell(problem)} | |")
        if result["code"]:
            failures.append(f"| {corner} | | signoff sim exit {result['code']}: {cell(' / '.join(result['tail']))} | {OUT / corner} |")
    if failures:
        lines += ["| Crossing | Bench | Failure | Run folder |", "|---|---|---|---|"] + failures
    else:
        lines.append("No run stopped, and every bench gave its figures.")
    lines += ["", "## Runs", "",
              "| Crossing | Benches | signoff sim exit | Minutes | Run folder |", "|---|---|---|---|---|"]
    benches = ", ".join(bench for _, bench in BENCHES)
    for result in results:
        name = result["corner"]["name"]
        lines.append(f"| {name} | {benches} | {result['code']} | {result['minutes']:.1f} | {OUT / name} |")
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}", file=sys.stderr)


def main(arguments):
    target = Path(arguments[0] if arguments else "doc/crossings.md")
    jobs = int(arguments[1]) if len(arguments) > 1 else 2
    revision = revision_text()
    started = time.strftime("%Y-%m-%d %H:%M %Z")

    # Run as many crossings at a time as there are jobs, one ngspice run each
    print(f"running {len(crossings())} crossings, {jobs} at a time", file=sys.stderr)
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, crossings()))

    write(target, results, revision, started)
    missed = any(not entry["Status"].startswith("met") for result in results for entry in result["rows"].values())
    return 1 if missed or any(result["code"] or result["stops"] or result["problems"] for result in results) else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except RunError as error:
        print(f"error: {error}")
        sys.exit(1)
