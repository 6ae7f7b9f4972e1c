"""Stock OpenROAD flow of the counter, with its slack and routing violations"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CONFIG = Path("flow/config.mk")
REPORT = Path("flow/report.tcl")
DESIGN = "ihp-sg13g2/sine_counter/base"
CORNERS = ["slow", "fast"]
THREADS = "2"
SECONDS = 1800
SLACK = re.compile(r"figure slack (\S+) (setup|hold) (\S+)")
ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
MARKER = re.compile(r"violation type:")


class FlowError(RuntimeError):
    pass


def read_slacks(text):
    """Setup and hold slack at each corner, in ns, from the report script's log."""
    slacks = {}
    for line in text.splitlines():
        match = SLACK.fullmatch(line.strip())
        if line.startswith("figure") and not match:
            raise FlowError(f"unreadable slack line: {line}")
        if match:
            corner, check, value = match.groups()
            try:
                slack = float(value)
            except ValueError:
                raise FlowError(f"slack is not a number: {line}")
            if not math.isfinite(slack) or abs(slack) > 1e6:
                raise FlowError(f"no constrained path behind: {line}")
            if (corner, check) in slacks:
                raise FlowError(f"slack given twice: {line}")
            slacks[(corner, check)] = slack
    wanted = {(corner, check) for corner in CORNERS for check in ("setup", "hold")}
    if set(slacks) != wanted:
        raise FlowError(f"expected slacks {sorted(wanted)}, found {sorted(slacks)}")
    return slacks


def read_antenna_nets(text):
    """Nets that break the antenna rules, from check_antennas in the report script's log."""
    counts = ANTENNA.findall(text)
    if len(counts) != 1:
        raise FlowError(f"expected one antenna summary, found {len(counts)}")
    return int(counts[0])


def count_markers(text):
    """DRC markers in the detailed router's report, which is empty when clean."""
    markers = len(MARKER.findall(text))
    if text.strip() and markers == 0:
        raise FlowError("the DRC report holds no marker that can be read")
    return markers


def tool(path):
    if not (path.is_file() and os.access(path, os.X_OK)):
        raise FlowError(f"{path} is not an executable")
    return path


def run(command, log, environment=None):
    print(f"running {' '.join(str(part) for part in command[:3])} ... (log {log})", file=sys.stderr)
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=SECONDS,
                                  env=environment)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} did not finish within {SECONDS} s")
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}")
    return Path(log).read_text()


def flow(work):
    """Run the flow into work and return its figures."""
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    home = Path(os.environ["FLOW_HOME"])
    openroad = tool(Path(os.environ.get("OPENROAD_EXE", home.parent / "tools/install/OpenROAD/bin/openroad")))
    tool(Path(os.environ.get("YOSYS_EXE", home.parent / "tools/install/yosys/bin/yosys")))
    for name in ("make", "klayout"):
        if shutil.which(name) is None:
            raise FlowError(f"{name} not found")

    # Start from an empty work folder so that make redoes every step
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    run(["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG.resolve()}", f"WORK_HOME={work.resolve()}",
         f"NUM_CORES={THREADS}"], work / "make.log")

    # Time the routed design and check its antennas
    results = work / "results" / DESIGN
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {results / name}")
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_PLATFORM=str(home / "platforms/ihp-sg13g2"))
    text = run([str(openroad), "-no_init", "-exit", "-threads", "1", str(REPORT.resolve())],
               work / "report.log", environment)
    slacks = read_slacks(text)
    antenna_nets = read_antenna_nets(text)

    # Count the router's markers
    drc = work / "reports" / DESIGN / "5_route_drc.rpt"
    if not drc.is_file():
        raise FlowError(f"the flow wrote no {drc}")
    markers = count_markers(drc.read_text())
    return slacks, markers, antenna_nets


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else Path("build/orfs")
    try:
        slacks, markers, antenna_nets = flow(work)
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[(corner, 'setup')]:.3f}")
        print(f"hold_slack_{corner}_ns = {slacks[(corner, 'hold')]:.3f}")
    print(f"drc_markers = {markers}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"setup_slack_ns = {min(slacks[(corner, 'setup')] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slacks[(corner, 'hold')] for corner in CORNERS):.3f}")
    print(f"violations = {markers + antenna_nets}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
