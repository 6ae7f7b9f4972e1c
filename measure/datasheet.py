"""Electrical characteristics of the datasheet from a sign-off run"""

import csv
import re
import sys
from pathlib import Path

START = "<!-- characteristics: written by measure/datasheet.py -->"
END = "<!-- end of characteristics -->"

EXTRACTED = "extracted core"
SCHEMATIC = "schematic"

# Row, parameter, conditions, view
ROWS = [
    ("amplitude", "Output amplitude, untrimmed", "code 22, 10 pF and 100 kOhm load", EXTRACTED),
    ("amplitude_mismatch", "Output amplitude under mismatch", "tt, 10 fixed seeds", EXTRACTED),
    ("function", "Envelope ripple, last 20 cycles", "", EXTRACTED),
    ("thd", "THD, harmonics 2 to 10", "20 settled cycles", EXTRACTED),
    ("startup", "Start-up to 90% of the final amplitude", "from en rising", EXTRACTED),
    ("startup_overshoot", "Start-up overshoot over the final amplitude", "from en rising", EXTRACTED),
    ("out_dc_level", "DC level of out", "mean over the last 20 cycles", EXTRACTED),
    ("out_dc_level_mismatch", "DC level of out under mismatch", "tt, 10 fixed seeds", EXTRACTED),
    ("peak_to_peak_regulation", "Amplitude change for out's level moved at the detector", "-20 and +20 mV, tt", EXTRACTED),
    ("off_current", "vdd current with en low", "out into 10 pF and 100 kOhm", EXTRACTED),
    ("supply_current", "Supply current", "settled, tt only", EXTRACTED),
    ("freq_trimmed", "Frequency error after trim", "trimmed at 27 C and 3.3 V", EXTRACTED),
    ("drift", "Frequency drift, trimmed code held", "3.0 to 3.6 V, -40 to 125 C", EXTRACTED),
    ("lock_from_top", "Lock from the highest gm", "gm control started at 2.5 V", EXTRACTED),
    ("lock_control_level", "gm control level when locked", "", EXTRACTED),
    ("buffer_stability", "Output buffer phase margin", "10 pF and 100 kOhm load", SCHEMATIC),
    ("counter_accuracy", "Counter frequency error", "64 periods at 10 MHz tclk", "extracted core, counter RTL"),
    ("model_agreement", "Model against transistors, frequency", "same corner and code", "model, extracted core"),
    ("model_trim_step", "Largest trim step", "64 codes at -40, 27 and 125 C", "model"),
]


class DatasheetError(RuntimeError):
    pass


def number(text):
    return f"{float(text):.4g}"


def load_values(path):
    """Map of row to a list of (where, value, unit) from a sign-off run's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where, value and unit columns")
        for line in reader:
            if not line["value"]:
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from None
            values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    if not values:
        raise DatasheetError(f"{path} holds no figure")
    return values


def characteristic(entries):
    """Least, typical (tt, or the mean of the tt samples) and greatest of a row's figures."""
    figures = [value for _, value, _ in entries]
    # A run variant such as "tt ctl_start=2.5" is typical too, a mismatch sample is not
    typical = [value for where, value, _ in entries if where.split()[:1] == ["tt"] and "sample" not in where]
    if not typical:
        samples = [value for where, value, _ in entries if where.startswith("tt sample")]
        typical = [sum(samples) / len(samples)] if samples else []
    return min(figures), typical[0] if typical else None, max(figures)


def table(values):
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | View |", "|---|---|---|---|---|---|---|"]
    missing = []
    for row, parameter, conditions, view in ROWS:
        if row not in values:
            missing.append(row)
            lines.append(f"| {parameter} | {conditions} | | | | | not measured in this run |")
            continue
        least, typical, greatest = characteristic(values[row])
        unit = values[row][0][2]
        spread = len(values[row]) > 1
        cells = [number(least) if spread else "", number(typical) if typical is not None else "",
                 number(greatest) if spread else ""]
        lines.append(f"| {parameter} | {conditions} | {' | '.join(cells)} | {unit} | {view} |")
    return lines, missing


def rewrite(document, lines, source):
    text = Path(document).read_text()
    pattern = re.compile(re.escape(START) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise DatasheetError(f"{document} has no characteristics section between its two markers")
    block = "\n".join([START, "", f"From {source}.", "", *lines, "", END])
    Path(document).write_text(pattern.sub(lambda _: block, text))


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m measure.datasheet DATASHEET VALUES_CSV RUN_NAME")
        return 2
    document, source, run = arguments
    try:
        print(f"reading {source}", file=sys.stderr)
        lines, missing = table(load_values(source))
        rewrite(document, lines, run)
    except DatasheetError as error:
        print(f"error: {error}")
        return 1
    for row in missing:
        print(f"not measured: {row}")
    print(f"wrote {document}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
