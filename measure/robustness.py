"""Mismatch draws of the oscillator beyond CI's"""

import argparse
import csv
import sys
import time
from pathlib import Path

from measure.simrun import ROOT, RunError, cell, revision_text, run_folders, sim, stop_in
from measure.waveform import MeasurementError, load_table, settled_figures

CONFIG = "signoff/bianco_sine.toml"
OUT = Path("build/robustness")
FIGURES = [("amplitude_mv", "mV"), ("envelope_ripple_pct", "%"), ("startup_ms", "ms"), ("startup_overshoot_pct", "%"),
           ("settling_ms", "ms"), ("thd_pct", "%"), ("freq_khz", "kHz")]


def seed_of(folder):
    """The mismatch seed that signoff gave a run, from its deck."""
    for line in (folder / "run.sp").read_text().splitlines():
        words = line.split()
        if words[:1] == [".option"]:
            for word in words[1:]:
                if word.startswith("seed="):
                    return word.split("=", 1)[1]
    return "not found"


def signoff_rows(output):
    return [line for line in output.splitlines() if line.startswith("row amplitude_mismatch")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", nargs="?", default="doc/robustness.md")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--seed", type=int, default=2)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    revision = revision_text()
    started = time.strftime("%Y-%m-%d %H:%M %Z")

    # Run the draws two at a time
    clock = time.monotonic()
    code, output = sim(CONFIG, ["osc"], OUT, corner="tt", samples=arguments.samples, seed=arguments.seed, jobs=arguments.jobs)
    minutes = (time.monotonic() - clock) / 60

    # Measure every run, nominal first
    # signoff sim also runs the rows' variants, such as the lock from the top, which are no draws
    folders = {name: folder for name, folder in run_folders(OUT, "osc").items()
               if name == "tt" or name.startswith("tt_sample_")}
    if not folders:
        raise RunError(f"signoff sim left no osc runs under {OUT} (exit {code})")
    ordered = sorted(folders.items(), key=lambda item: (item[0] != "tt", len(item[0]), item[0]))
    rows, failures = [], 0
    for name, folder in ordered:
        stop = stop_in(folder)
        try:
            if stop:
                raise MeasurementError(f"timestep too small at {stop[0] * 1e3:.4g} ms, trouble with {stop[1]}")
            figures = settled_figures(load_table(folder / "osc.dat"))
            values = [f"{figures[figure]:.4g}" for figure, _ in FIGURES]
            note = ""
        except MeasurementError as error:
            failures += 1
            values = [""] * len(FIGURES)
            note = str(error)
        rows.append(f"| {name.replace('_', ' ')} | {seed_of(folder)} | " + " | ".join(values) + f" | {cell(note)} |")
        print(f"{name}: {note or 'measured'}", file=sys.stderr, flush=True)

    # Take signoff's own verdict on the amplitude row
    verdicts = signoff_rows(output) or ["signoff sim printed no verdict on amplitude_mismatch"]
    amplitudes = []
    values_path = ROOT / OUT / "spec" / "values.csv"
    if values_path.is_file():
        with open(values_path, newline="") as handle:
            amplitudes = [float(line["value"]) for line in csv.DictReader(handle) if line["row"] == "amplitude_mismatch"]

    samples = len(folders) - ("tt" in folders)
    lines = ["# Mismatch robustness", "",
             "The osc bench is run at tt (3.3 V, 27 C) under mismatch draws that CI does not make. CI's amplitude_mismatch "
             "row runs the first ten draws of the default seed. This record runs "
             f"{arguments.samples} draws of seed {arguments.seed}, with "
             f"`signoff sim {CONFIG} osc --corner tt --samples {arguments.samples} --seed {arguments.seed}`, "
             "with the core from its extracted layout and every other block from its schematic. The nominal run without mismatch comes first for reference.", "",
             f"This record is written by `make robustness` (measure/robustness.py). It ran on {revision}, started {started}, "
             f"and took {minutes:.0f} minutes with {arguments.jobs} runs at a time. signoff sim exited with {code}."]
    if arguments.samples < 20:
        lines += ["", f"Only {arguments.samples} of the 20 planned draws were run, because of the time available. "
                  "Run `make robustness` for all 20."]
    lines += ["", "## Runs", "",
              "Figures are taken by measure/osc.py from each run's waveform. The amplitude row of the specification "
              "holds each draw to 360 to 440 mV.", "",
              "| Run | Seed | " + " | ".join(f"{figure} ({unit})" for figure, unit in FIGURES) + " | Stop or failure |",
              "|---|---|" + "---|" * len(FIGURES) + "---|"] + rows
    lines += ["", "## Verdict", "",
              f"{samples} draws ran, and {failures} of the {len(folders)} runs gave no figures. "
              + (f"signoff read amplitudes from {min(amplitudes):.4g} to {max(amplitudes):.4g} mV in {len(amplitudes)} draws. "
                 if amplitudes else "signoff read no amplitude. ")
              + "Its verdict on the row over these draws:", ""]
    lines += [f"    {line}" for line in verdicts]
    Path(arguments.target).write_text("\n".join(lines) + "\n")
    print(f"wrote {arguments.target}", file=sys.stderr)
    return 1 if code or failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RunError as error:
        print(f"error: {error}")
        sys.exit(1)
