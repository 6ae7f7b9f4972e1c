"""Verilog-A model of the oscillator against the transistors"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.trim import bench_text
from measure.trim import simulate as simulate_transistors
from measure.waveform import CYCLES, MeasurementError, frequency, load_table, settled_crossings

BLOCKS = Path("benches/model")
TRANSISTOR_DECK = "benches/osc.sp"
CODE = 22
CODES = 64
SETTLE = "0.6m"
LEVELS = (0.50, 0.75, 1.00, 1.25, 1.50, 1.75, 2.00, 2.25, 2.50)
SWEEP_TEMPERATURES = (-40, 27, 125)
TERMS = ("buffer_lag", "gm_phase", "cz", "rz", "cn", "trim_cap", "buffer_gain")
R1A_UNITS, R1B_UNITS, CAP_UNITS = 2, 9, 4
VREF = 2.2
LIMIT_SWING = 0.3
OPEN_LOOP_HZ = 100e3
GM_AGREEMENT = 0.2
START_MARGIN = 1.15
LINEAR_SWING = 10.0
FAILED = re.compile(r"(?im)^(error|fatal).*|timestep too small.*|simulation\(s\) aborted")
FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = (.*)$")


def read_figures(text, names):
    """The named figures of a block run's 'name = value' lines; each must be there once, as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match[1], []).append(match[2].strip())
    figures = {}
    for name in names:
        values = found.get(name)
        if not values:
            raise MeasurementError(f"the run printed no {name}")
        if len(values) > 1:
            raise MeasurementError(f"the run printed {name} {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise MeasurementError(f"{name} is not a number: '{values[0]}'") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite: {values[0]}")
        figures[name] = value
    return figures


def run_deck(folder, text):
    """Run one deck in its own folder and return its output, failing on any ngspice error."""
    place = Path(folder)
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (place / "run.log").write_text(output)
    failed = FAILED.search(output)
    if done.returncode or failed:
        raise MeasurementError(f"ngspice failed in {place}: {failed[0] if failed else done.returncode}")
    return output


def level_tag(level):
    return f"ctl{level:.2f}"


def block_names(block):
    """Figures that each block deck prints."""
    if block == "passives":
        return ["r_unit", "c_unit", "c_r1", "r_trim_unit", "c_trim_unit"]
    if block == "trim_bank":
        return [f"r_bit{bit}" for bit in range(7)] + ["ron", "con", "coff"]
    if block == "transconductor":
        per_level = ["gm", "phase", "gz", "cz", "cn", "cp"]
        return [f"{name}_{level_tag(level)}" for level in LEVELS for name in per_level] + \
            ["iz_low", "iz_high", "iz_zero", "gm_zero"]
    if block == "buffer":
        return ["fb", "gain", "phase", "cz", "rout"]
    if block == "core":
        return ["gain", "phase"] + [f"{node}_{part}_{level_tag(level)}" for level in LEVELS
                                    for node in ("z", "n") for part in ("real", "imag")]
    raise MeasurementError(f"no block {block}")


def run_blocks(folder, header, netlist, temp=None, vdd=None):
    """Figures of every block deck at one corner, temperature and supply."""
    figures = {}
    for block in ("passives", "trim_bank", "transconductor", "buffer", "core"):
        settings = {"vdd": vdd} if vdd is not None and block != "passives" else {}
        text = bench_text(BLOCKS / f"{block}.sp", settings, header, netlist, temp)
        print(f"running block {block}", file=sys.stderr, flush=True)
        figures[block] = read_figures(run_deck(Path(folder, block), text), block_names(block))
    return figures


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE value such as 1.5e-15, 10f or 2.2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def wiring(netlist, cell="core"):
    """Extracted capacitance at z, n and out of the cell, each summed over every other net, and the z to n coupling."""
    total = {"z": 0.0, "n": 0.0, "out": 0.0}
    coupling = 0.0
    inside = found = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or len(words) < 4 or not keyword.startswith("c"):
            continue
        ends = {words[1].lower(), words[2].lower()}
        value = spice_number(words[3])
        if ends == {"z", "n"}:
            coupling += value
            continue
        for net in total:
            if net in ends:
                total[net] += value
    if not found:
        raise MeasurementError(f"{netlist} defines no cell {cell}")
    if not any(total.values()):
        raise MeasurementError(f"the cell {cell} in {netlist} holds no capacitance at z, n or out")
    return total | {"zn": coupling}


def cubic(levels, values):
    """Coefficients c0..c3 of a cubic in ctl - 1.5 V through the values, lowest order first."""
    if len(levels) != len(values) or len(levels) < 4:
        raise MeasurementError("a cubic needs at least four values at as many levels")
    return list(np.polyfit(np.asarray(levels) - 1.5, values, 3)[::-1])


def limiting_swing(gm, current, swing):
    """vlim of i = gm vlim tanh(v / vlim) that passes through the current at the swing."""
    ratio = current / (gm * swing)
    if not ratio > 0:
        raise MeasurementError(f"the current at {swing} V has the wrong sign against gm")
    # A stage that does not compress at the swing is taken as linear up to 10 V.
    if ratio >= math.tanh(swing / LINEAR_SWING) / (swing / LINEAR_SWING):
        return LINEAR_SWING
    low, high = 1e-3, LINEAR_SWING
    for _ in range(200):
        middle = math.sqrt(low * high)
        if middle * math.tanh(swing / middle) / swing < ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def drawn_gm(z, n, r1, c1, cz, gz):
    """Transconductor current per volt of out - n in the drawn core, from the node equation at z.

    With out forced at 1 V and vref and vss held, the current into z is the one that R1,
    the output conductance, the capacitance at z and C1 carry away."""
    omega = 2 * math.pi * OPEN_LOOP_HZ
    current = z * (1 / r1 + gz + 1j * omega * cz) + 1j * omega * c1 * (z - n)
    if abs(1 - n) < 1e-3:
        raise MeasurementError("n follows out, so the open loop holds no transconductor signal")
    return current / (1 - n)


def model_parameters(blocks, wires, temp):
    """Parameters of the Verilog-A model from the block figures and the extracted wiring."""
    passives, trim, gm, buffer, core = (blocks[name] for name in ("passives", "trim_bank", "transconductor", "buffer", "core"))
    ron = trim["ron"]
    code0 = trim["r_bit6"]
    segments = {f"r2seg{bit}": trim[f"r_bit{bit}"] - code0 + ron for bit in range(6)}
    conductances = [gm[f"gz_{level_tag(level)}"] for level in LEVELS]
    middle = len(LEVELS) // 2
    current = (gm["iz_high"] - gm["iz_low"]) / 2
    parameters = {
        "tmeas": temp,
        "celsius": temp,
        "r1a": R1A_UNITS * passives["r_unit"],
        "r1b": R1B_UNITS * passives["r_unit"],
        "c1": CAP_UNITS * passives["c_unit"],
        "czn": wires["zn"],
        "c2": CAP_UNITS * passives["c_unit"],
        "cz": wires["z"] + gm[f"cz_{level_tag(LEVELS[middle])}"] + buffer["cz"] + passives["c_r1"],
        "cn": wires["n"] + gm[f"cn_{level_tag(LEVELS[middle])}"],
        "cout": wires["out"] + gm[f"cp_{level_tag(LEVELS[middle])}"],
        "r2fixed": code0 - 6 * ron,
        "ron": ron,
        "con": trim["con"],
        "coff": trim["coff"],
        "cohm": passives["c_trim_unit"] / passives["r_trim_unit"],
        "vlim": limiting_swing(gm["gm_zero"], current, LIMIT_SWING),
        "bgain": core["gain"],
        "bphase": core["phase"],
        "rout": buffer["rout"],
    } | segments

    # Take gm and its phase from the drawn core's open loop, which holds the lag that extraction adds
    r1 = parameters["r1a"] * parameters["r1b"] / (parameters["r1a"] + parameters["r1b"])
    drawn = [drawn_gm(complex(core[f"z_real_{level_tag(level)}"], core[f"z_imag_{level_tag(level)}"]),
                      complex(core[f"n_real_{level_tag(level)}"], core[f"n_imag_{level_tag(level)}"]),
                      r1, parameters["c1"] + parameters["czn"], parameters["cz"], conductance)
             for level, conductance in zip(LEVELS, conductances)]
    gm_values = [abs(value) for value in drawn]
    phases = [math.degrees(math.atan2(value.imag, value.real)) for value in drawn]
    for level, value in zip(LEVELS, gm_values):
        schematic = gm[f"gm_{level_tag(level)}"]
        if abs(value / schematic - 1) > GM_AGREEMENT:
            raise MeasurementError(f"gm of the drawn core at ctl {level:.2f} V is {value * 1e6:.3g} uS, "
                                   f"against {schematic * 1e6:.3g} uS on the schematic")
    for name, values in (("gm", gm_values), ("phase", phases), ("gout", conductances)):
        parameters |= {f"{name}{order}": value for order, value in enumerate(cubic(LEVELS, values))}
    if code0 <= 6 * ron or any(value <= 0 for value in segments.values()):
        raise MeasurementError("the trim bank's resistances do not add up to a fixed part and six segments")
    return parameters


def start_state(parameters):
    """Initial node voltages: out and z at their positive peak, ctl where gm meets the condition of oscillation.

    The lags of the VD-DIBA raise the gm that oscillation needs, most at code 0, so ctl starts 15%
    above the condition and the sine grows until the transconductor's limit and the loop hold it."""
    ratio = parameters["r1b"] / (parameters["r1a"] + parameters["r1b"])
    r1 = parameters["r1a"] * ratio
    needed = START_MARGIN * (1 + (parameters["c1"] + parameters["czn"]) / (parameters["c2"] + parameters["cn"])) / r1
    levels = np.linspace(LEVELS[0], LEVELS[-1], 401)
    x = levels - 1.5
    gm = sum(parameters[f"gm{order}"] * x ** order for order in range(4))
    if gm.max() < needed:
        raise MeasurementError(f"gm reaches {gm.max() * 1e6:.3g} uS, short of the {needed * 1e6:.3g} uS that oscillation needs")
    ctl = float(levels[np.argmax(gm >= needed)])
    slope = 1.3 * 1.380649e-23 * (parameters["celsius"] + 273.15) / 1.602176634e-19
    middle = ratio * VREF
    return {"zstart": middle + (VREF - middle), "nstart": middle, "ctlstart": ctl,
            "pkstart": VREF - slope * math.log(8)}


def record_frequency(path):
    table = load_table(path)
    if "v(out)" not in table:
        raise MeasurementError(f"{path} has no column v(out)")
    _, crossings = settled_crossings(table["time"], table["v(out)"])
    return frequency(crossings)


def settled_state(path, control="v(ctl)"):
    """Frequency, amplitude and mean gm control over the last cycles of a model or transistor record."""
    table = load_table(path)
    for name in ("v(out)", control):
        if name not in table:
            raise MeasurementError(f"{path} has no column {name}")
    time, out = table["time"], table["v(out)"]
    _, crossings = settled_crossings(time, out)
    inside = (time >= crossings[-CYCLES - 1]) & (time <= crossings[-1])
    return {"freq_hz": frequency(crossings), "amplitude_v": (out[inside].max() - out[inside].min()) / 2,
            "ctl_v": float(np.mean(table[control][inside]))}


def error_pct(model_hz, transistor_hz):
    if not transistor_hz > 0 or not model_hz > 0:
        raise MeasurementError("no frequency to compare")
    return 100 * abs(model_hz - transistor_hz) / transistor_hz


def trim_step_pct(frequencies):
    """Largest frequency step between neighbouring codes, in percent of the higher code's frequency."""
    if len(frequencies) < 2:
        raise MeasurementError("a trim step needs two codes or more")
    values = np.asarray(frequencies, dtype=float)
    if not np.all(values > 0):
        raise MeasurementError("a code has no frequency")
    return float(np.max(100 * np.abs(values[:-1] - values[1:]) / values[1:]))


def shift_pct(term_hz, passive_hz):
    return 100 * (term_hz / passive_hz - 1)


def run_model(folder, header, netlist, parameters):
    """Run the Verilog-A oscillator deck and return its frequencies: the model, each shift term and the sweep."""
    settings = parameters | start_state(parameters)
    text = bench_text(BLOCKS / "oscillator.sp", settings, header, netlist)
    print("running the Verilog-A oscillator", file=sys.stderr, flush=True)
    run_deck(folder, text)
    place = Path(folder)
    found = settled_state(place / "model.dat")
    found["model"] = found["freq_hz"]
    for term in ("passive",) + TERMS:
        found[term] = record_frequency(place / f"term_{term}.dat")
    for temp in SWEEP_TEMPERATURES:
        found[temp] = [record_frequency(place / f"sweep_{temp}_{code}.dat") for code in range(CODES)]
    return found


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])

    # Take the parameters from the blocks and the extracted wiring
    blocks = run_blocks(folder / "blocks", header, netlist)
    wires = wiring(netlist)
    parameters = model_parameters(blocks, wires, temp)
    for name, value in parameters.items():
        print_figure(f"param_{name}", value)
    print_figure("buffer_fb_mhz", blocks["buffer"]["fb"] / 1e6)

    # Run the model, its shift terms and the sweep
    found = run_model(folder / "oscillator", header, netlist, parameters)

    # Run the transistor oscillator last, one ngspice run at a time in this worker
    print(f"running the transistor oscillator at code {CODE}", file=sys.stderr, flush=True)
    transistor_text = bench_text(TRANSISTOR_DECK, {"code": CODE, "tstop": SETTLE}, header, netlist)
    transistor_hz = simulate_transistors(folder, "transistors", transistor_text)

    print_figure("model_khz", found["model"] / 1e3)
    print_figure("model_amplitude_mv", found["amplitude_v"] * 1e3)
    print_figure("model_ctl_v", found["ctl_v"])
    schematic = cubic(LEVELS, [blocks["transconductor"][f"phase_{level_tag(level)}"] for level in LEVELS])
    offset = found["ctl_v"] - 1.5
    print_figure("gm_phase_deg", sum(parameters[f"phase{order}"] * offset ** order for order in range(4)))
    print_figure("gm_phase_schematic_deg", sum(schematic[order] * offset ** order for order in range(4)))
    print_figure("transistor_khz", transistor_hz / 1e3)
    settled = settled_state(folder / "transistors" / "osc.dat", "v(xdut.vctl)")
    print_figure("transistor_amplitude_mv", settled["amplitude_v"] * 1e3)
    print_figure("transistor_ctl_v", settled["ctl_v"])
    print_figure("freq_error_pct", error_pct(found["model"], transistor_hz))
    print_figure("passive_khz", found["passive"] / 1e3)
    for term in TERMS:
        print_figure(f"shift_{term}_pct", shift_pct(found[term], found["passive"]))
    print_figure("shift_total_pct", shift_pct(found["model"], found["passive"]))
    steps = {}
    for temp in SWEEP_TEMPERATURES:
        name = f"{'m' if temp < 0 else ''}{abs(temp)}c"
        print_figure(f"code0_{name}_khz", found[temp][0] / 1e3)
        print_figure(f"code63_{name}_khz", found[temp][-1] / 1e3)
        steps[temp] = trim_step_pct(found[temp])
        print_figure(f"trim_step_{name}_pct", steps[temp])
    print_figure("trim_step_pct", max(steps.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError, OSError) as error:
        print(f"error: {error}")
        sys.exit(1)
