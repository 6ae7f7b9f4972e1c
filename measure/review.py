"""Design review runs outside CI, written to a record"""

import concurrent.futures
import re
import sys
from pathlib import Path

from measure.simrun import ROOT, RunError, cell, revision_text, run_folders, sim, stop_in
from measure.waveform import MeasurementError, load_table, settled_figures

CONFIG = "signoff/bianco_sine.toml"
OUT = Path("build/review")
CHIP = ["amplitude_mv", "envelope_ripple_pct", "startup_ms", "settling_ms"]
FALLBACK = "transient fallback"

# Finding, what is run, bench, corner, settings, figures
RUNS = [
    ("R1", "peak detector residual, 400 mV sine, -40/27/125 C", "peak_detector", "tt", [],
     ["residual_m40_mv", "residual_27_mv", "residual_125_mv", "droop_mv"]),
    ("R2", "buffer DC transfer over +-0.6 V with the real load", "buffer_dc", "slow", [], ["dev_mv", "gain"]),
    ("R5", "transconductor current THD at 179 mV", "transconductor_thd", "tt", [], ["thd_low_pct", "thd_nom_pct", "thd_high_pct"]),
    ("R5", "transconductor current THD at 179 mV", "transconductor_thd", "slow", [], ["thd_low_pct", "thd_nom_pct", "thd_high_pct"]),
    ("R5", "transconductor current THD at 179 mV", "transconductor_thd", "fast", [], ["thd_low_pct", "thd_nom_pct", "thd_high_pct"]),
    ("R4", "whole chip, vref arriving 100 us after en", "osc", "tt", ["vref_delay=100u"], CHIP),
    ("C2", "whole chip, lock from the highest gm (ctl at 2.5 V, en at 10 ns)", "osc", "tt", ["ctl_start=2.5", "en_at=10n"], CHIP),
    ("C2", "whole chip, lock from the highest gm (ctl at 2.5 V, en at 10 ns)", "osc", "slow", ["ctl_start=2.5", "en_at=10n"], CHIP),
    ("C2", "whole chip, lock from the highest gm (ctl at 2.5 V, en at 10 ns)", "osc", "fast", ["ctl_start=2.5", "en_at=10n"], CHIP),
]


def printed(output, bench, names):
    """Figures of one bench from the line that signoff sim prints for it."""
    line = next((line for line in output.splitlines() if line.startswith(f"{bench} ")), None)
    if line is None:
        raise RunError(f"signoff sim printed no figures of {bench}")
    figures = {}
    for name in names:
        found = re.search(rf"\b{name}=([-+0-9.eE]+)(?=[,\s]|$)", line)
        if found:
            figures[name] = float(found[1])
    return figures


def one(index, run):
    finding, _, bench, corner, settings, names = run
    out = OUT / f"{index}_{finding}_{bench}_{corner}"
    try:
        code, output = sim(CONFIG, [bench], out, corner=corner, at=settings, jobs=1)
        folders = run_folders(out, bench)
        stops = [(folder, stop_in(folder)) for folder in folders.values() if stop_in(folder)]
        if stops:
            folder, (when, node) = stops[0]
            return run, f"failed: timestep too small at {when * 1e3:.4g} ms, trouble with {node} ({folder.relative_to(ROOT)})"
        if FALLBACK in output:
            return run, "failed: the operating point converged only by ngspice's transient fallback, so the start state is not the circuit's"
        if bench == "osc":
            if len(folders) != 1:
                raise RunError(f"expected one run folder of osc, found {len(folders)}")
            figures = settled_figures(load_table(next(iter(folders.values())) / "osc.dat"))
        else:
            figures = printed(output, bench, names)
        missing = [name for name in names if name not in figures]
        if missing:
            return run, f"no figure {', '.join(missing)} (signoff sim exit {code})"
        return run, ", ".join(f"{name} = {figures[name]:.4g}" for name in names)
    except (RunError, MeasurementError, OSError) as error:
        return run, f"failed: {error}"


def main(arguments):
    target = Path(arguments[0] if arguments else "doc/review_runs.md")
    revision = revision_text()

    # Run two at a time, one ngspice run each
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda pair: one(*pair), enumerate(RUNS)))

    lines = ["# Review runs", "",
             f"This file is written by `make review-runs` (measure/review.py) on {revision}. Each run is a "
             f"`signoff sim {CONFIG}` of the bench named, on the schematic view at the corner named, with the "
             "settings given by --at and without mismatch. A failed run is kept here with its error.", "",
             "| Finding | Run | Bench and settings | Corner | Result |", "|---|---|---|---|---|"]
    for run, text in results:
        finding, what, bench, corner, settings, _ = run
        lines.append(f"| {finding} | {what} | {' '.join([bench, *settings])} | {corner} | {cell(text)} |")
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}", file=sys.stderr)
    return 1 if any(text.startswith(("failed", "no figure")) for _, text in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
