"""Runs of signoff sim for the records"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STOP = re.compile(r"timestep too small[^\n]*?time\s*=\s*([-+0-9.eE]+)(?:[^\n]*?trouble with ([^\n]+))?", re.IGNORECASE)


class RunError(RuntimeError):
    pass


def revision():
    """Commit of the working tree, with the folders that differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode:
        raise RunError(f"git rev-parse failed: {commit.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "signoff", "measure"],
                            cwd=ROOT, capture_output=True, text=True)
    changed = sorted({line[3:].split("/")[0] for line in status.stdout.splitlines() if line.strip()})
    return commit.stdout.strip(), changed


def revision_text():
    commit, changed = revision()
    if changed:
        return f"revision {commit} with uncommitted changes in {', '.join(changed)}/"
    return f"revision {commit}"


def sim(config, benches, out, corner=None, at=(), samples=0, seed=None, jobs=1):
    """Run signoff sim, keep its output in out/sim.log, and return its exit code and output."""
    command = ["signoff", "sim", str(config), *benches, "-j", str(jobs), "--out", str(out), "--samples", str(samples)]
    if corner:
        command += ["--corner", corner]
    for setting in at:
        command += ["--at", setting]
    if seed is not None:
        command += ["--seed", str(seed)]
    print("running " + " ".join(command), file=sys.stderr, flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"cannot start signoff: {error}") from None
    output = done.stdout + done.stderr
    Path(ROOT, out).mkdir(parents=True, exist_ok=True)
    Path(ROOT, out, "sim.log").write_text(" ".join(command) + "\n" + output)
    return done.returncode, output


def run_folders(out, bench):
    """Every run folder of a bench under an out folder, by name."""
    base = Path(ROOT, out, "spec", bench)
    return {folder.name: folder for folder in sorted(base.iterdir()) if folder.is_dir()} if base.is_dir() else {}


def stop_in(folder):
    """The time and node of a timestep stop in a run's logs, or None."""
    for log in sorted(folder.glob("*.log")):
        found = STOP.search(log.read_text(errors="replace"))
        if found:
            return float(found[1]), (found[2] or "nothing named").strip().replace('"', "")
    return None


def row_table(out):
    """signoff's own row table of a run, as a map of row name to its columns."""
    path = Path(ROOT, out, "spec", "table.md")
    if not path.is_file():
        raise RunError(f"signoff wrote no {path.relative_to(ROOT)}")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise RunError(f"{path.relative_to(ROOT)} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise RunError(f"{path.relative_to(ROOT)} has a row of another width: {line}")
        entry = dict(zip(header, cells))
        rows[entry["Row"]] = entry
    return rows


def cell(text):
    return str(text).replace("|", "/").replace("\n", " ")
