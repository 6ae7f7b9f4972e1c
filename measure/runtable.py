"""Run count and CPU time of each bench in a sign-off run"""

import sys
from collections import defaultdict
from pathlib import Path

from measure.simrun import revision_text


class TableError(RuntimeError):
    pass


def ngspice_runs(spec):
    """Bench name and seconds of every ngspice run under a sign-off run's spec folder.

    Each run folder holds the deck as ngspice read it and the log it wrote to the end,
    and every ngspice run is one thread, so the time between the two is its CPU time.
    """
    runs = []
    for log in sorted(spec.rglob("run.log")):
        deck = log.with_name("run.sp")
        if not deck.exists():
            raise TableError(f"{log} has no deck beside it")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        if seconds < 0:
            raise TableError(f"{log} is older than its deck")
        bench = log.relative_to(spec).parts[0]
        runs.append((bench, seconds))
    return runs


def table(runs):
    """Rows of bench, run count and CPU minutes, longest first, with a total."""
    if not runs:
        raise TableError("no ngspice run was found")
    count = defaultdict(int)
    seconds = defaultdict(float)
    for bench, duration in runs:
        count[bench] += 1
        seconds[bench] += duration
    rows = sorted(count, key=lambda bench: -seconds[bench])
    lines = ["| Bench | Runs | CPU minutes |", "|---|---|---|"]
    lines += [f"| {bench} | {count[bench]} | {seconds[bench] / 60:.1f} |" for bench in rows]
    lines.append(f"| all | {sum(count.values())} | {sum(seconds.values()) / 60:.1f} |")
    return lines


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m measure.runtable RECORD RUN_FOLDER [RUN_FOLDER ...]")
        return 2
    record, folders = Path(arguments[0]), [Path(folder) for folder in arguments[1:]]
    text = ["# CPU time of the sign-off benches", "",
            f"Made by `make run-table` from the sign-off runs in {', '.join(str(folder) for folder in folders)} on {revision_text()}.",
            "Each ngspice run is one thread, so its time from deck to last log line is its CPU time while it has a core "
            "to itself. Where more runs are kept than there are cores, each run also counts its waiting. The model command "
            "runs its transistor oscillator beside its own runs, and the trim command runs one at a time.", ""]
    for folder in folders:
        spec = folder / "spec"
        print(f"reading {spec}", file=sys.stderr)
        if not spec.is_dir():
            print(f"error: {spec} does not exist")
            return 1
        try:
            lines = table(ngspice_runs(spec))
        except TableError as error:
            print(f"error: {error}")
            return 1
        text += [f"## {folder.name}", ""] + lines + [""]
    record.write_text("\n".join(text))
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
