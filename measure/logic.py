"""Icarus benches of the reciprocal counter"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/sine_counter.sv", "benches/logic/sine_source.sv"]
BENCHES = {
    "sine_counter_tb": "benches/logic/sine_counter_tb.sv",
    "sine_counter_reset_tb": "benches/logic/sine_counter_reset_tb.sv",
}
TOOLS = ["iverilog", "vvp"]
RESULT = re.compile(r"result: checks = (\d+) failures = (\d+) unknown_outputs = (\d+)")
SECONDS = 600


class BenchError(RuntimeError):
    pass


def parse(text):
    """Checks, failures and unknown outputs from the one result line of a bench's log."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("result:")]
    if len(lines) != 1:
        raise BenchError(f"expected one result line, found {len(lines)}")
    match = RESULT.fullmatch(lines[0])
    if not match:
        raise BenchError(f"unreadable result line: {lines[0]}")
    checks, failures, unknown = (int(value) for value in match.groups())
    if checks == 0:
        raise BenchError("the bench made no check")
    return checks, failures, unknown


def run(command, log):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish within {SECONDS} s")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {done.returncode}, see {log}")
    return done.stdout


def run_bench(top, path, folder):
    """Compile one bench with the counter, run it and read its result."""
    image = folder / f"{top}.vvp"
    print(f"compiling {path}", file=sys.stderr)
    run(["iverilog", "-g2012", "-Wall", "-I", "benches/logic", "-s", top, "-o", str(image), *SOURCES, path], folder / f"{top}.compile.log")
    print(f"running {top}", file=sys.stderr)
    text = run(["vvp", "-n", str(image)], folder / f"{top}.log")
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"  {top}: {line}", file=sys.stderr)
    checks, failures, unknown = parse(text)
    print(f"{top}: {checks} checks, {failures} failed, {unknown} unknown outputs", file=sys.stderr)
    return failures, unknown


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/icarus"))
    folder.mkdir(parents=True, exist_ok=True)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"error: {', '.join(missing)} not found", file=sys.stderr)
        return 1

    failures = unknown = 0
    try:
        for top, path in BENCHES.items():
            bench_failures, bench_unknown = run_bench(top, path, folder)
            failures += bench_failures
            unknown += bench_unknown
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
