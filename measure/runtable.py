"""Run count, CPU time and time-out of each bench in a sign-off run"""

import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from measure.simrun import revision_text

DEFAULT_MINUTES = 30


class TableError(RuntimeError):
    pass


def ngspice_runs(spec):
    """Bench, sign-off run, start and end of every ngspice run under a sign-off run's spec folder.

    Each run folder holds the deck as ngspice read it and the log it wrote to the end,
    and every ngspice run is one thread, so the time between the two is its CPU time.
    A command bench keeps its own runs in folders below its sign-off run's folder.
    """
    runs = []
    for log in sorted(spec.rglob("run.log")):
        deck = log.with_name("run.sp")
        if not deck.exists():
            raise TableError(f"{log} has no deck beside it")
        start, end = deck.stat().st_mtime, log.stat().st_mtime
        if end < start:
            raise TableError(f"{log} is older than its deck")
        parts = log.relative_to(spec).parts
        if len(parts) < 3:
            raise TableError(f"{log} lies outside a bench's run folder")
        runs.append((parts[0], parts[1], start, end))
    return runs


def time_outs(config):
    """Time-out in minutes of every bench of a sign-off configuration, 30 where it sets none."""
    try:
        with open(config, "rb") as handle:
            benches = tomllib.load(handle).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {config}: {error}") from None
    return {bench["name"]: bench.get("minutes", DEFAULT_MINUTES) for bench in benches}


def table(runs, limits):
    """Rows of bench, run count, CPU minutes, longest sign-off run and time-out, longest first, with a total."""
    if not runs:
        raise TableError("no ngspice run was found")
    count = defaultdict(int)
    seconds = defaultdict(float)
    spans = defaultdict(lambda: [float("inf"), 0.0])
    for bench, run, start, end in runs:
        count[bench] += 1
        seconds[bench] += end - start
        span = spans[bench, run]
        span[0], span[1] = min(span[0], start), max(span[1], end)
    longest = defaultdict(float)
    for (bench, _), (start, end) in spans.items():
        longest[bench] = max(longest[bench], end - start)
    missing = sorted(set(count) - set(limits))
    if missing:
        raise TableError(f"no bench {', '.join(missing)} in the configuration")
    rows = sorted(count, key=lambda bench: -seconds[bench])
    lines = ["| Bench | Runs | CPU minutes | Longest sign-off run, minutes | Time-out, minutes |",
             "|---|---|---|---|---|"]
    lines += [f"| {bench} | {count[bench]} | {seconds[bench] / 60:.1f} | {longest[bench] / 60:.1f} | {limits[bench]} |"
              for bench in rows]
    lines.append(f"| all | {sum(count.values())} | {sum(seconds.values()) / 60:.1f} | | |")
    return lines


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m measure.runtable RECORD RUN_FOLDER [RUN_FOLDER ...]")
        return 2
    record, folders = Path(arguments[0]), [Path(folder) for folder in arguments[1:]]
    text = ["# CPU time of the sign-off benches", "",
            f"Made by `make run-table` from the sign-off runs in {', '.join(str(folder) for folder in folders)} on {revision_text()}.",
            "Each ngspice run is one thread, so its time from deck to last log line is its CPU time while it has a core "
            "to itself. Where more runs are kept than there are cores, each run also counts its waiting. A sign-off run "
            "is one corner or sample of a bench, and a command bench makes its ngspice runs one after the other inside "
            "it, so its longest sign-off run is the time that the bench's time-out bounds.", ""]
    for folder in folders:
        spec = folder / "spec"
        config = Path("signoff") / f"{folder.name}.toml"
        print(f"reading {spec} against {config}", file=sys.stderr)
        if not spec.is_dir():
            print(f"error: {spec} does not exist")
            return 1
        try:
            lines = table(ngspice_runs(spec), time_outs(config))
        except TableError as error:
            print(f"error: {error}")
            return 1
        text += [f"## {folder.name}", ""] + lines + [""]
    record.write_text("\n".join(text))
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
