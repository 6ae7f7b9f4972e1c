"""Model records outside CI: the trim codes over temperature and supply, frequency and amplitude over temperature"""

import os
import sys
from pathlib import Path

from measure.model import run_blocks, run_model, model_parameters, trim_step_pct, wiring
from measure.simrun import revision_text
from measure.waveform import MeasurementError

GRID_TEMPERATURES = (-40, 27, 125)
GRID_SUPPLIES = (3.0, 3.3, 3.6)
CURVE_TEMPERATURES = (-40, -15, 10, 27, 50, 75, 100, 125)
CURVE_SUPPLY = 3.3
TARGET_HZ = 100e3
TRIM_CODE = 14


def case_name(temp, vdd):
    return f"{'m' if temp < 0 else ''}{abs(temp)}c_{str(vdd).replace('.', 'v')}"


def nearest_code(frequencies):
    """Code whose frequency lies nearest 100 kHz."""
    return min(range(len(frequencies)), key=lambda code: abs(frequencies[code] - TARGET_HZ))


def run_case(folder, header, netlist, temp, vdd):
    """Block runs at one temperature and supply, then the Verilog-A oscillator on their parameters."""
    place = Path(folder, case_name(temp, vdd))
    print(f"running the model at {temp} C and {vdd} V", file=sys.stderr, flush=True)
    blocks = run_blocks(place / "blocks", header, netlist, temp, vdd)
    parameters = model_parameters(blocks, wiring(netlist), temp) | {"code": TRIM_CODE}
    return run_model(place / "oscillator", header, netlist, parameters)


def grid_table(results):
    lines = ["| Temperature | Supply | Code 0 | Code 22 | Code 32 | Code 63 | Largest step | Code nearest 100 kHz |",
             "|---|---|---|---|---|---|---|---|"]
    for temp in GRID_TEMPERATURES:
        for vdd in GRID_SUPPLIES:
            found = results[(temp, vdd)]
            if isinstance(found, str):
                lines.append(f"| {temp} C | {vdd} V | failed: {found} | | | | | |")
                continue
            codes = found[temp]
            best = nearest_code(codes)
            lines.append(f"| {temp} C | {vdd} V | {codes[0] / 1e3:.2f} kHz | {codes[22] / 1e3:.2f} kHz | "
                         f"{codes[32] / 1e3:.2f} kHz | {codes[63] / 1e3:.2f} kHz | {trim_step_pct(codes):.2f}% | "
                         f"{best} ({codes[best] / 1e3:.2f} kHz) |")
    return lines


def curve_table(results):
    lines = [f"| Temperature | Frequency at code {TRIM_CODE} | Amplitude | gm control |", "|---|---|---|---|"]
    for temp in CURVE_TEMPERATURES:
        found = results[(temp, CURVE_SUPPLY)]
        if isinstance(found, str):
            lines.append(f"| {temp} C | failed: {found} | | |")
            continue
        lines.append(f"| {temp} C | {found['model'] / 1e3:.2f} kHz | {found['amplitude_v'] * 1e3:.1f} mV | "
                     f"{found['ctl_v']:.3f} V |")
    return lines


def code_table(results):
    """Every code at each grid temperature and 3.3 V."""
    header = "| Code | " + " | ".join(f"{temp} C" for temp in GRID_TEMPERATURES) + " |"
    lines = [header, "|---|" + "---|" * len(GRID_TEMPERATURES)]
    found = {temp: results[(temp, CURVE_SUPPLY)] for temp in GRID_TEMPERATURES}
    for code in range(64):
        cells = [f"{found[temp][temp][code] / 1e3:.2f} kHz" if not isinstance(found[temp], str) else "failed"
                 for temp in GRID_TEMPERATURES]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return lines


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for temp in GRID_TEMPERATURES:
        found = results[(temp, CURVE_SUPPLY)]
        if not isinstance(found, str):
            axes.plot(range(64), [value / 1e3 for value in found[temp]], marker=".", label=f"{temp} C")
    axes.axhline(100, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("frequency (kHz)")
    axes.set_title("Verilog-A model at tt, 3.3 V")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def plot_temperature(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = [(temp, results[(temp, CURVE_SUPPLY)]) for temp in CURVE_TEMPERATURES]
    points = [(temp, found["model"] / 1e3) for temp, found in points if not isinstance(found, str)]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot([temp for temp, _ in points], [value for _, value in points], marker="o")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency (kHz)")
    axes.set_title(f"Verilog-A model at tt, code {TRIM_CODE}, {CURVE_SUPPLY} V")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")

    # Run every case, keeping a failed one as its reason
    cases = sorted({(temp, vdd) for temp in GRID_TEMPERATURES for vdd in GRID_SUPPLIES} |
                   {(temp, CURVE_SUPPLY) for temp in CURVE_TEMPERATURES})
    results = {}
    for temp, vdd in cases:
        try:
            results[(temp, vdd)] = run_case(folder, header, netlist, temp, vdd)
        except MeasurementError as error:
            results[(temp, vdd)] = str(error).replace("|", "/")
            print(f"failed at {temp} C and {vdd} V: {error}", file=sys.stderr, flush=True)
    failures = sum(isinstance(found, str) for found in results.values())

    # Write the record
    text = [
        "# Model records",
        "",
        f"These records come from the Verilog-A model on {revision_text()}, made by `make model-records` "
        f"at the {corner} corner. At each temperature and supply the block decks of benches/model/ ran first, "
        "on the extracted core and the schematic blocks, and the model took its parameters from them. "
        f"{failures} of {len(results)} cases failed.",
        "",
        "## Trim codes over temperature and supply",
        "",
        "The largest step is the largest frequency change between neighbouring codes.",
        "",
        *grid_table(results),
        "",
        f"## Frequency and amplitude over temperature at {CURVE_SUPPLY} V",
        "",
        *curve_table(results),
        "",
        f"The plot shows the same frequencies. Code {TRIM_CODE} is the code that the trim bench keeps at tt.",
        "",
        f"![Model frequency at code {TRIM_CODE} against temperature](model_temperature.png)",
        "",
        f"## Every code at {CURVE_SUPPLY} V",
        "",
        *code_table(results),
        "",
    ]
    (folder / "model_records.md").write_text("\n".join(text))
    plot(results, folder / "model_codes.png")
    plot_temperature(results, folder / "model_temperature.png")
    print(f"record_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError, OSError) as error:
        print(f"error: {error}")
        sys.exit(1)
