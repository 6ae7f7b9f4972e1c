"""Design review runs outside CI, written to a record"""

import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

from measure import blockrun
from measure.waveform import MeasurementError, load_table, settled_figures

LEAVES = ("bias", "transconductor", "buffer", "trim_bank", "peak_detector", "integrator", "comparator", "level_down")


def chip_deck(variant):
    """The oscillator bench for a hand run: models from the run folder, every block from circuits/."""
    text = Path(blockrun.ROOT, "benches/osc.sp").read_text()
    includes = ["models.spice"] + [f"circuits/{name}.spice" for name in ("bianco_sine", "core", *LEAVES)] + ["sg13g2_stdcell.spice"]
    text = re.sub(r"(?m)^\.include \.\./circuits/bianco_sine\.spice$", "\n".join(f".include {name}" for name in includes), text)
    text = re.sub(r"(?m)^\.include \.\./circuits/core\.spice\n", "", text)
    text = re.sub(r"(?m)^\.param vdd=3\.3 vddd=1\.2\n", "", text)
    if variant == "late_vref":
        text = re.sub(r"(?m)^Vref vref_host 0 2\.2$", "Vref vref_host 0 PWL(0 0 110u 0 111u 2.2)", text)
    elif variant == "highest_gm":
        text = re.sub(r"(?m)^Ven en_host 0 PWL.*$", "Ven en_host 0 {vdd}", text)
        text = text.replace(".tran", ".ic v(xdut.vctl)=2.5 v(xdut.xint.xfeedback.zero)=2.5\n.tran", 1)
    if "PWL(0 0 110u" not in text and variant == "late_vref" or variant == "highest_gm" and ".ic v(xdut.vctl)" not in text:
        raise MeasurementError(f"benches/osc.sp no longer has the lines that the {variant} run changes")
    return text


def chip_run(variant, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(chip_deck(variant))
    blockrun.run(deck, corner, folder)
    table = load_table(folder / "osc.dat")
    if variant == "highest_gm":
        # en is high from the start here, so start-up counts from t = 0
        table["v(en)"] = (table["time"] > 0).astype(float)
    return settled_figures(table)


RUNS = [
    ("R1", "peak detector residual, 400 mV sine, -40/27/125 C", "block", "benches/blocks/peak_detector.sp", "tt",
     ["residual_m40_mv", "residual_27_mv", "residual_125_mv", "droop_mv"]),
    ("R2", "buffer DC transfer over +-0.6 V with the real load", "block", "benches/blocks/buffer_dc.sp", "slow", ["dev_mv", "gain"]),
    ("R5", "transconductor current THD at 179 mV", "block", "benches/blocks/transconductor_thd.sp", "tt",
     ["thd_low_pct", "thd_nom_pct", "thd_high_pct"]),
    ("R5", "transconductor current THD at 179 mV", "block", "benches/blocks/transconductor_thd.sp", "slow",
     ["thd_low_pct", "thd_nom_pct", "thd_high_pct"]),
    ("R5", "transconductor current THD at 179 mV", "block", "benches/blocks/transconductor_thd.sp", "fast",
     ["thd_low_pct", "thd_nom_pct", "thd_high_pct"]),
    ("R4", "whole chip, vref arriving 100 us after en", "chip", "late_vref", "tt",
     ["amplitude_mv", "envelope_ripple_pct", "startup_ms", "settling_ms"]),
    ("C2", "whole chip, lock from the highest gm (ctl at 2.5 V)", "chip", "highest_gm", "tt",
     ["amplitude_mv", "envelope_ripple_pct", "startup_ms", "settling_ms"]),
    ("C2", "whole chip, lock from the highest gm (ctl at 2.5 V)", "chip", "highest_gm", "slow",
     ["amplitude_mv", "envelope_ripple_pct", "startup_ms", "settling_ms"]),
    ("C2", "whole chip, lock from the highest gm (ctl at 2.5 V)", "chip", "highest_gm", "fast",
     ["amplitude_mv", "envelope_ripple_pct", "startup_ms", "settling_ms"]),
]


def one(run):
    finding, what, kind, source, corner, names = run
    folder = Path("build/review", f"{finding}_{Path(source).stem}_{corner}")
    print(f"running {finding} {source} at {corner}", file=sys.stderr, flush=True)
    try:
        figures = chip_run(source, corner, folder) if kind == "chip" else blockrun.run(source, corner, folder)
        missing = [name for name in names if name not in figures]
        if missing:
            return run, f"no figure {', '.join(missing)}"
        return run, ", ".join(f"{name} = {figures[name]:.4g}" for name in names)
    except (RuntimeError, MeasurementError, subprocess.SubprocessError) as error:
        return run, f"failed: {error}"


def main(arguments):
    target = Path(arguments[0] if arguments else "doc/review_runs.md")
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        results = list(pool.map(one, RUNS))
    lines = ["# Review runs", "",
             "This file is written by `make review-runs` (measure/review.py). Each run is a schematic simulation outside CI, "
             "at the corner named, with the kit's models; a failed run is kept here with its error.", "",
             "| Finding | Run | Corner | Result |", "|---|---|---|---|"]
    lines += [f"| {run[0]} | {run[1]} ({run[3]}) | {run[4]} | {text} |" for run, text in results]
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}", file=sys.stderr)
    return 1 if any(text.startswith(("failed", "no figure")) for _, text in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
