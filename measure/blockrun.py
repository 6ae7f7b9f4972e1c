"""Run a block bench at one corner outside sign-off"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from measure.waveform import print_figures

ROOT = Path(__file__).resolve().parent.parent
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {
    "tt": dict(process="tt", passive="typ", vdd=3.3, vddd=1.2, temp=27),
    "slow": dict(process="ss", passive="wcs", vdd=3.0, vddd=1.08, temp=-40),
    "fast": dict(process="ff", passive="bcs", vdd=3.6, vddd=1.32, temp=125),
}


def options():
    """The simulator options of the sign-off configuration, so that hand runs match it."""
    with open(ROOT / "signoff/bianco_sine.toml", "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def models(corner, temp=None, vdd=None):
    """The kit's model sections, temperature and supplies of a corner."""
    settings = CORNERS[corner]
    folder = Path(os.environ["PDK_ROOT"], MODELS)
    process, passive = settings["process"], settings["passive"]
    lines = [f".lib {folder}/cornerMOSlv.lib mos_{process}", f".lib {folder}/cornerMOShv.lib mos_{process}",
             f".lib {folder}/cornerRES.lib res_{passive}", f".lib {folder}/cornerCAP.lib cap_{passive}",
             f".lib {folder}/cornerHBT.lib hbt_{passive}", f".lib {folder}/cornerDIO.lib dio_{process}",
             f".temp {settings['temp'] if temp is None else temp}",
             f".param vdd={settings['vdd'] if vdd is None else vdd} vddd={settings['vddd']}",
             f".option {options()}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    folder = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(folder.glob("*.osdi"))]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )")
    return "\n".join(lines) + "\n"


def run(deck, corner, folder, temp=None, vdd=None):
    """Run the deck in folder and return its printed figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.spice").write_text(models(corner, temp, vdd))
    (folder / ".spiceinit").write_text(spiceinit())
    done = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    failed = re.search(r"(?im)^(error|fatal).*|timestep too small.*|simulation\(s\) aborted|failed", log)
    if done.returncode or failed:
        raise RuntimeError(f"{deck} at {corner}: {failed[0] if failed else 'exit ' + str(done.returncode)}; see {folder}/run.log")
    return {name: float(value) for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("deck")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--out", default="build/blocks")
    arguments = parser.parse_args()
    name = f"{Path(arguments.deck).stem}_{arguments.corner}" + (f"_{arguments.temp:g}C" if arguments.temp is not None else "")
    print(f"running {arguments.deck} at {arguments.corner}", file=sys.stderr, flush=True)
    try:
        figures = run(arguments.deck, arguments.corner, Path(arguments.out, name), arguments.temp, arguments.vdd)
    except RuntimeError as error:
        print(f"error: {error}")
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
