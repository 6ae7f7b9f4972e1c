# Finger merge of an extracted netlist
import argparse
import re
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVE_MODELS = {"rppd", "rhigh", "rsil", "cap_cmim"}
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise NetlistError(f"not a number: {text}")
    return float(found[1]) * SCALE.get((found[2] or "").lower(), 1.0)


def form(number, unit=""):
    return f"{number / SCALE[unit]:.6g}{unit}" if unit else f"{number:.6g}"


def logical_lines(text):
    """Join continuation lines, keeping the line number where each statement starts."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation without a statement")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


class Mos:
    def __init__(self, name, nets, model, parameters):
        self.name, self.model = name, model
        self.drain, self.gate, self.source, self.bulk = nets
        self.parameters = parameters
        self.fingers = int(value(parameters.get("ng", "1")))
        self.sums = {key: value(parameters.get(key, "0")) for key in SUMMED}

    def key(self):
        # Keep the finger width in the key as well, because the model derives its
        # narrow-width terms from w/ng, which must stay each finger's own width.
        fixed = tuple(sorted((k, v) for k, v in self.parameters.items() if k not in SUMMED + ("ng",)))
        finger = round(self.sums["w"] / self.fingers * 1e9)
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), finger, fixed)

    def add(self, other):
        flipped = other.drain != self.drain
        for key in SUMMED:
            if flipped and key in ("as", "ad", "ps", "pd"):
                key_here = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key]
                self.sums[key_here] += other.sums[key]
            else:
                self.sums[key] += other.sums[key]
        self.fingers += other.fingers

    def line(self):
        fixed = [f"{k}={v}" for k, v in self.parameters.items() if k not in SUMMED + ("ng",)]
        units = {"w": "u", "as": "p", "ad": "p", "ps": "u", "pd": "u"}
        sums = [f"{k}={form(self.sums[k], units[k])}" for k in SUMMED if k == "w" or k in self.parameters]
        nets = " ".join((self.drain, self.gate, self.source, self.bulk))
        return " ".join([self.name, nets, self.model] + sums + [f"ng={self.fingers}"] + fixed)


def parse_parameters(tokens, number):
    parameters = {}
    for token in tokens:
        if "=" not in token:
            raise NetlistError(f"line {number}: expected a parameter, found {token}")
        key, text = token.split("=", 1)
        parameters[key.lower()] = text
    return parameters


def merge(text):
    """Return the merged netlist and counts of what was read and written."""
    out, devices, capacitors = [], {}, {}
    counts = {"fingers": 0, "transistors": 0, "capacitors_in": 0, "capacitors": 0, "resistors": 0, "passives": 0}
    order = []
    for number, line in logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            out.append(("text", line))
            continue
        head = tokens[0].lower()

        # keep subcircuit bounds in place
        if head in (".subckt", ".ends"):
            if head == ".ends":
                out.append(("devices", None))
            out.append(("text", line))
            continue

        # collect parallel wiring capacitors
        if head.startswith("c"):
            if len(tokens) != 4:
                raise NetlistError(f"line {number}: capacitor with {len(tokens)} fields: {line}")
            pair = tuple(sorted(tokens[1:3]))
            counts["capacitors_in"] += 1
            if pair in capacitors:
                capacitors[pair][1] += value(tokens[3])
            else:
                capacitors[pair] = [tokens[0], value(tokens[3])]
                order.append(("c", pair))
            continue

        # keep every resistor as written
        if head.startswith("r"):
            if len(tokens) != 4:
                raise NetlistError(f"line {number}: resistor with {len(tokens)} fields: {line}")
            value(tokens[3])
            counts["resistors"] += 1
            out.append(("text", line))
            continue

        # subcircuit devices from the kit
        if head.startswith("x"):
            model_at = next((i for i, t in enumerate(tokens) if i > 0 and "=" not in t and t.lower() in MOS_MODELS | PASSIVE_MODELS), None)
            if model_at is None:
                raise NetlistError(f"line {number}: unknown device model: {line}")
            model = tokens[model_at].lower()
            parameters = parse_parameters(tokens[model_at + 1:], number)
            if model in PASSIVE_MODELS:
                counts["passives"] += 1
                out.append(("text", line))
                continue
            if model_at != 5:
                raise NetlistError(f"line {number}: transistor without four terminals: {line}")
            if "l" not in parameters or "w" not in parameters:
                raise NetlistError(f"line {number}: transistor without w or l: {line}")
            finger = Mos(tokens[0], tokens[1:5], model, parameters)
            counts["fingers"] += finger.fingers
            key = finger.key()
            if key in devices:
                devices[key].add(finger)
            else:
                devices[key] = finger
                order.append(("m", key))
            continue
        raise NetlistError(f"line {number}: cannot read: {line}")

    # write merged devices where the subcircuit ends
    merged = []
    for kind, key in order:
        if kind == "m":
            merged.append(devices[key].line())
        else:
            name, total = capacitors[key]
            merged.append(f"{name} {key[0]} {key[1]} {form(total)}")
    counts["transistors"] = len(devices)
    counts["capacitors"] = len(capacitors)
    if sum(1 for kind, _ in out if kind == "devices") != 1:
        raise NetlistError("expected exactly one subcircuit")
    lines = []
    for kind, line in out:
        lines += merged if kind == "devices" else [line]
    return "\n".join(lines) + "\n", counts


def main():
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers and parallel capacitors of a flat extracted netlist")
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()
    print(f"reading {arguments.source}")
    with open(arguments.source) as handle:
        text = handle.read()
    try:
        merged, counts = merge(text)
    except NetlistError as error:
        print(f"error: {arguments.source}: {error}", file=sys.stderr)
        return 1
    title = f"* merged from {arguments.source} by layout/merge_fingers.py\n"
    with open(arguments.target, "w") as handle:
        handle.write(title + merged)
    print(f"{counts['fingers']} fingers into {counts['transistors']} transistors")
    print(f"{counts['capacitors_in']} wiring capacitors into {counts['capacitors']}")
    print(f"kept {counts['resistors']} plain resistors and {counts['passives']} kit passives")
    print(f"wrote {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
