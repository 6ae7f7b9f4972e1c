# Drawn VD-DIBA core
import os

import pya

GDS = os.environ.get("CORE_GDS", "build/gds/core.gds")

# Transconductor devices: name, type, w, l, ng, drain, gate, source (um, bulk on vss or vdd)
TRANSCONDUCTOR = {
    "MNIB": ("n", 10, 2, 5, "ib", "ib", "vss"),
    "MNRP": ("n", 2, 2, 1, "pbias", "ib", "vss"),
    "MPRP": ("p", 2, 4, 1, "pbias", "pbias", "vdd"),
    "MTP": ("n", 15, 4, 4, "src_p", "ib", "vss"),
    "MTN": ("n", 15, 4, 4, "src_n", "ib", "vss"),
    "MOTP": ("n", 4, 2, 2, "ota_p", "ib", "vss"),
    "MOTN": ("n", 4, 2, 2, "ota_n", "ib", "vss"),
    "M1AP": ("n", 8, 4, 2, "ctl_p", "inp", "ota_p"),
    "M1BP": ("n", 8, 4, 2, "od_p", "src_p", "ota_p"),
    "M1AN": ("n", 8, 4, 2, "ctl_n", "inn", "ota_n"),
    "M1BN": ("n", 8, 4, 2, "od_n", "src_n", "ota_n"),
    "MLDP": ("p", 2, 4, 1, "od_p", "od_p", "vdd"),
    "MLMP": ("p", 2, 4, 1, "ctl_p", "od_p", "vdd"),
    "MLDN": ("p", 2, 4, 1, "od_n", "od_n", "vdd"),
    "MLMN": ("p", 2, 4, 1, "ctl_n", "od_n", "vdd"),
    "M2P": ("p", 8, 2, 2, "casc_p", "ctl_p", "vdd"),
    "M2N": ("p", 8, 2, 2, "casc_n", "ctl_n", "vdd"),
    "MC2P": ("p", 40, 1, 4, "src_p", "com", "casc_p"),
    "MC2N": ("p", 40, 1, 4, "src_n", "com", "casc_n"),
    "M3P": ("p", 16, 2, 4, "fold_p", "ctl_p", "vdd"),
    "M3N": ("p", 16, 2, 4, "fold_n", "ctl_n", "vdd"),
    "MSOP": ("p", 120, 1, 12, "z", "out", "fold_p"),
    "MSDP": ("p", 120, 1, 12, "vss", "dump", "fold_p"),
    "MSON": ("p", 120, 1, 12, "mir_in", "out", "fold_n"),
    "MSDN": ("p", 120, 1, 12, "vss", "dump", "fold_n"),
    "MNCI": ("n", 16, 4, 2, "mir_in", "mir_in", "mir_mid"),
    "MNBI": ("n", 16, 4, 2, "mir_mid", "mir_mid", "vss"),
    "MNCO": ("n", 16, 4, 2, "z", "mir_in", "mir_out"),
    "MNBO": ("n", 16, 4, 2, "mir_out", "mir_mid", "vss"),
    "MPSW": ("p", 8, 0.4, 1, "sw_top", "pbias", "vdd"),
    "MPREP": ("p", 30, 1, 3, "rep_top", "com", "com"),
    "MNREP": ("n", 2, 2, 1, "com", "ib", "vss"),
    "MBT": ("n", 4, 2, 2, "btail", "ib", "vss"),
    "MB1": ("n", 4, 2, 1, "bdiode", "vmid", "btail"),
    "MB2": ("n", 4, 2, 1, "buf", "buf", "btail"),
    "MB3": ("p", 4, 4, 1, "bdiode", "bdiode", "vdd"),
    "MB4": ("p", 4, 4, 1, "buf", "bdiode", "vdd"),
    "MNTSW": ("n", 10, 0.45, 1, "tap_low", "ib", "vss"),
}

# Buffer devices (buffer_core with sense on out)
BUFFER = {
    "MB": ("n", 16, 8, 2, "ib", "ib", "vss"),
    "MTZ": ("n", 24, 8, 3, "src_z", "ib", "vss"),
    "MTV": ("n", 24, 8, 3, "src_v", "ib", "vss"),
    "MTR": ("n", 24, 8, 3, "src_ref", "ib", "vss"),
    "MTO": ("n", 24, 8, 3, "src_out", "ib", "vss"),
    "M1": ("n", 20, 2, 2, "drive", "z", "src_z"),
    "M2": ("n", 20, 2, 2, "mirror", "v", "src_v"),
    "M3": ("n", 20, 2, 2, "drive", "ref", "src_ref"),
    "M4": ("n", 20, 2, 2, "mirror", "sense", "src_out"),
    "M5": ("p", 16, 4, 2, "mirror_source", "mirror", "vdd"),
    "M6": ("p", 16, 4, 2, "drive_source", "mirror", "vdd"),
    "M7": ("p", 24, 1, 4, "mirror", "cascode_bias", "mirror_source"),
    "M8": ("p", 24, 1, 4, "drive", "cascode_bias", "drive_source"),
    "MCN": ("n", 8, 8, 1, "cascode_bias", "ib", "vss"),
    "MCP": ("p", 2, 5, 1, "cascode_bias", "cascode_bias", "vdd"),
    "MO": ("p", 12, 0.4, 2, "out", "drive", "vdd"),
    "MS": ("n", 64, 8, 8, "out", "ib", "vss"),
    "MG1": ("n", 16, 8, 2, "hold", "ib", "vss"),
    "MG2": ("p", 1, 1, 1, "release", "hold", "vdd"),
    "MG3": ("n", 1, 1, 1, "release", "hold", "vss"),
    "MG4": ("p", 2, 0.5, 1, "drive", "release", "vdd"),
}

# Trim bank gate, one per segment
SWITCH = {
    "MP": ("p", 128, 0.4, 16, "p", "t", "m"),
    "MN": ("n", 40, 0.45, 8, "p", "t_bar", "m"),
    "MIP": ("p", 2, 0.4, 1, "t_bar", "t", "vdd"),
    "MIN": ("n", 1, 0.45, 1, "t_bar", "t", "vss"),
}

# Resistors: model, w, l, first node, second node, series pieces of at most 96 um
TRANSCONDUCTOR_RES = {
    "RSP": ("rppd", 0.5, 56.3, "src_p", "deg_mid", 1),
    "RSN": ("rppd", 0.5, 56.3, "deg_mid", "src_n", 1),
    "RGC": ("rppd", 0.5, 700, "sw_top", "rep_top", 8),
    "RT1": ("rhigh", 0.5, 147, "buf", "tap", 2),
    "RT2": ("rhigh", 0.5, 735, "tap", "tap_low", 8),
    "RCTL": ("rhigh", 0.5, 735, "vctl", "dump", 8),
    "RGD": ("rhigh", 0.5, 68, "com", "dump", 1),
    "RGO": ("rhigh", 0.5, 68, "com", "out", 1),
    "RTAP": ("rhigh", 0.5, 613, "tap", "out", 7),
}
BUFFER_RES = {
    "RA": ("rppd", 0.5, 236, "src_z", "src_v", 3),
    "RB": ("rppd", 0.5, 236, "src_ref", "src_out", 3),
    "RC": ("rppd", 0.5, 79, "compensation", "drive_source", 1),
    "RG": ("rhigh", 0.5, 930, "vdd", "hold", 10),
}

# Capacitors: name, side (um), top plate, bottom plate
TRANSCONDUCTOR_CAP = {"CCP": (11.5, "ctl_p", "deg_mid"), "CCN": (11.5, "ctl_n", "deg_mid")}
BUFFER_CAP = {"CC": (13, "out", "compensation")}

# Core passives
# R1 and vmid unit of 190 um, drawn as two halves in series to keep the row low
R1_HALF = ("rppd", 1, 95)
TRIM_UNIT = ("rppd", 1, 5.9)
TRIM_PIECE = ("rppd", 1, 4.3)
C_UNIT = 57.7
C_DUMMY = 5
SEGMENTS = (32, 16, 8, 4, 2, 1)
FIXED_UNITS = 27

# Subcircuit ports in core nets
GM_PORTS = {"vdd": "vdd", "vss": "vss", "inp": "out", "inn": "n", "z": "z", "vctl": "vctl", "vmid": "vmid", "ib": "ib_gm"}
BUF_PORTS = {"vdd": "vdd", "vss": "vss", "z": "z", "v": "vmid", "ref": "vmid", "out": "out", "sense": "out", "ib": "ib_buf"}
PORTS = ["vdd", "vss", "vref", "vctl", "ib_gm", "ib_buf", "t0", "t1", "t2", "t3", "t4", "t5", "out", "vmid"]

# Drawing rules used by the wiring (um)
GAP = {"n": 0.8, "p": 0.8, "r": 1.4, "c": 4.0}
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
SPINE_PITCH = 0.8
PAD = 0.29
STACK_PAD = 0.4
ROW_MARGIN = 1.0

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "m1": (8, 0), "psd": (14, 0),
    "m2": (10, 0), "via1": (19, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "tgo": (44, 0),
    "via3": (49, 0), "m4": (50, 0), "m4_label": (50, 25), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
devices = {}


target = [top]


def rect(name, x1, y1, x2, y2):
    target[0].shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, side):
    rect(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def snap(value):
    return round(value / 0.005) * 0.005


def device(pcell, **parameters):
    key = (pcell, tuple(sorted(parameters.items())))
    if key not in devices:
        devices[key] = layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in parameters.items()})
    return devices[key]


def boxes(cell, name):
    return sorted((shape.dbbox() for shape in cell.each_shape(layer[name]) if shape.is_box()), key=lambda b: (b.left, b.bottom))


# Row items

class Mos:
    def __init__(self, name, kind, w, l, ng, drain, gate, source):
        self.name, self.kind = name, kind
        self.cell = device("nmosHV" if kind == "n" else "pmosHV", w=f"{w}u", l=f"{l}u", ng=str(ng))
        self.nets = (drain, gate, source)
        self.bbox = self.cell.dbbox()
        self.finger = max(b.top for b in boxes(self.cell, "activ"))
        self.low, self.high = -2.6, self.finger + 0.9

    def draw(self, x, y):
        target[0].insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(x, y)))
        drain, gate, source = self.nets
        terminals = []
        strips = [b for b in boxes(self.cell, "m1") if b.top <= self.finger + 1e-6 and b.height() > 0.1]
        for index, strip in enumerate(strips):
            center = x + strip.center().x
            rect("m1", x + strip.left, y + strip.top - 0.01, x + strip.right, y + self.finger + 0.8)
            terminals.append((source if index % 2 == 0 else drain, center, y + self.finger + 0.65, "up", "m1"))
        gates = [b for b in boxes(self.cell, "poly") if b.bottom < 0]
        for finger in gates:
            rect("poly", x + finger.left, y - 0.5, x + finger.right, y + finger.bottom + 0.01)
        rect("poly", x + gates[0].left, y - 0.86, x + gates[-1].right, y - 0.5)
        contact = x + gates[0].center().x
        square("cont", contact, y - 0.68, 0.16)
        square("m1", contact, y - 0.68, 0.32)
        terminals.append((gate, contact, y - 0.68, "down", "m1"))
        return terminals


class Res:
    def __init__(self, name, model, w, l, bottom, top_net):
        self.name, self.kind = name, "r"
        self.cell = device(model, w=f"{w}u", l=f"{l}u", b="0")
        self.w, self.l = w, l
        self.nets = (bottom, top_net)
        self.bbox = self.cell.dbbox()
        self.low, self.high = -0.7, l + 0.7

    def draw(self, x, y):
        target[0].insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(x, y)))
        center = x + self.w / 2
        return [(self.nets[0], center, y - 0.28, "down", "m1"), (self.nets[1], center, y + self.l + 0.28, "up", "m1")]


class Cap:
    def __init__(self, name, w, l, top_net, bottom):
        self.name, self.kind = name, "c"
        self.cell = device("cmim", w=f"{w}u", l=f"{l}u")
        self.w, self.l = w, l
        self.nets = (top_net, bottom)
        self.bbox = self.cell.dbbox()
        self.low, self.high = -2.4, l + 3.4

    def draw(self, x, y):
        target[0].insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(x, y)))
        center = x + self.w / 2
        upper, lower = y + self.l + 2.4, y - 1.7
        # top plate out through a TopMetal1 tab to a via stack
        rect("tm1", center - 0.85, y + self.l - 1, center + 0.85, upper + 0.65)
        square("topvia1", center, upper, 0.42)
        square("m5", center, upper, 0.62)
        stack(center, upper, 4)
        # bottom plate through a Metal5 tab
        rect("m5", center - 0.4, lower - 0.3, center + 0.4, y)
        stack(center, lower, 4)
        return [(self.nets[0], center, upper, "up", "m2"), (self.nets[1], center, lower, "down", "m2")]


def stack(x, y, upper):
    """Vias from Metal2 up to Metal(upper) at one point."""
    for level in range(2, upper + 1):
        square(f"via{level}", x, y, 0.19)
        if level < upper:
            square(f"m{level + 1}", x, y, STACK_PAD)
    square("m2", x, y, PAD)


class Tap:
    """Substrate tie (ptap) or well tie (ntap) along the bottom of a transistor row."""

    def __init__(self, kind, net):
        self.kind, self.net = kind, net

    def draw(self, x1, x2, y):
        low, high = y - 2.1, y - 1.5
        rect("activ", x1, low, x2, high)
        if self.kind == "p":
            rect("psd", x1 - 0.1, low - 0.1, x2 + 0.1, high + 0.1)
        count = int((x2 - x1 - 0.3) / 0.36)
        start = (x1 + x2) / 2 - (count - 1) * 0.36 / 2
        for index in range(count):
            square("cont", start + index * 0.36, (low + high) / 2, 0.16)
        rect("m1", x1 + 0.05, low + 0.12, x2 - 0.05, high - 0.12)
        square("m1", x1 + 0.4, (low + high) / 2, PAD)
        return [(self.net, x1 + 0.4, (low + high) / 2, "down", "m1")]


class Row:
    def __init__(self, name, kind, items):
        self.name, self.kind, self.items = name, kind, items
        self.low = min(item.low for item in items)
        self.high = max(item.high for item in items)
        self.width = sum(item.bbox.width() + GAP[item.kind] for item in items) + 3.0

    def draw(self, x0, y):
        terminals = []
        x = x0 + 2.0
        for item in self.items:
            terminals += item.draw(x - item.bbox.left, y)
            x += item.bbox.width() + GAP[item.kind]
        right = x
        if self.kind in "np":
            rect("tgo", x0 + 1.4, y - 1.1, right, y + max(i.finger for i in self.items) + 1.0)
            terminals += Tap("p" if self.kind == "n" else "n", "vss" if self.kind == "n" else "vdd").draw(x0, right + 0.6, y)
        if self.kind == "p":
            rect("nwell", x0 - 0.5, y - 2.6, right + 1.1, y + max(i.finger for i in self.items) + 0.65)
        return terminals


# Device lists

def mos(table, prefix, ports, names=None):
    items = []
    for name in names or table:
        kind, w, l, ng, *nets = table[name]
        items.append(Mos(prefix + name, kind, w, l, ng, *(ports.get(n, f"{prefix}{n}") for n in nets)))
    return items


def split(table, prefix, ports, order):
    """Common-centroid line of equal copies, each name once per copy, with a dummy finger at each end."""
    items = []
    kind, w, l, ng, *_ = table[order[0]]
    rail = "vss" if kind == "n" else "vdd"
    dummy = Mos(prefix + "dummy", kind, w / ng, l, 1, rail, rail, rail)
    for name in order:
        kind, w, l, ng, *nets = table[name]
        copies = order.count(name)
        items.append(Mos(prefix + name, kind, w / copies, l, ng // copies, *(ports.get(n, f"{prefix}{n}") for n in nets)))
    return [dummy] + items + [dummy]


def chain(prefix, model, w, l, nodes):
    """Series resistor pieces that alternate their orientation, so that each joint sits on one side."""
    items = []
    for index in range(len(nodes) - 1):
        ends = (nodes[index], nodes[index + 1]) if index % 2 == 0 else (nodes[index + 1], nodes[index])
        items.append(Res(f"{prefix}{index}", model, w, l, *ends))
    return items


def resistor(table, prefix, ports, name):
    model, w, l, first, second, pieces = table[name]
    first, second = (ports.get(n, f"{prefix}{n}") for n in (first, second))
    joints = [f"{prefix}{name}_{index}" for index in range(1, pieces)]
    return chain(prefix + name, model, w, snap(l / pieces), [first, *joints, second])


def r1_and_vmid():
    """R1 (2 up, 9 down) and the vmid divider (4 up, 18 down) interleaved two vmid units to one R1 unit."""
    r1 = ["vref", "r1a", "z"] + [f"r1b{i}" for i in range(1, 9)] + ["vss"]
    vmid = ["vref", "m1", "m2", "m3", "vmid"] + [f"m{i}" for i in range(5, 22)] + ["vss"]
    r1_units = units("R1_", r1)
    vmid_units = units("Rm", vmid)
    items = [Res("R1_dummy", *R1_HALF, "vss", "vss")]
    for index, unit in enumerate(r1_units):
        order = [vmid_units[2 * index], unit, vmid_units[2 * index + 1]] if index % 2 else [vmid_units[2 * index], vmid_units[2 * index + 1], unit]
        items += [piece for group in order for piece in group]
    items.append(Res("R1_dummy", *R1_HALF, "vss", "vss"))
    return items


def units(prefix, nodes):
    """Chain of 190 um units, each two halves joined at the top, so that both ends of a unit are at the bottom."""
    joined = []
    for index, node in enumerate(nodes[:-1]):
        joined += [node, f"{prefix}joint{index}"]
    pieces = chain(prefix, *R1_HALF, joined + [nodes[-1]])
    return [pieces[index:index + 2] for index in range(0, len(pieces), 2)]


def trim_bank():
    nodes = ["n"] + [f"fixed_{i}" for i in range(1, FIXED_UNITS + 1)]
    items = chain("Rfixed", *TRIM_UNIT, nodes)
    items.append(Res("RTRIM", *TRIM_PIECE, "tap5", "fixed_27") if FIXED_UNITS % 2 else Res("RTRIM", *TRIM_PIECE, "fixed_27", "tap5"))
    taps = ["tap5", "tap4", "tap3", "tap2", "tap1", "tap0", "out"]
    for index, count in enumerate(SEGMENTS):
        bit = 5 - index
        nodes = [taps[index]] + [f"seg{bit}_{i}" for i in range(1, count)] + [taps[index + 1]]
        items += chain(f"Rseg{bit}_", *TRIM_UNIT, nodes)
    return items


def switches(kind):
    taps = ["tap5", "tap4", "tap3", "tap2", "tap1", "tap0", "out"]
    items = []
    for index in range(6):
        bit = 5 - index
        ports = {"p": taps[index], "m": taps[index + 1], "t": f"t{bit}", "vdd": "vdd", "vss": "vss"}
        names = [name for name in SWITCH if SWITCH[name][0] == kind]
        items += mos(SWITCH, f"sw{bit}_", ports, names)
    return items


def capacitor_rows():
    """C1 and C2 as a 2 x 4 common-centroid array inside a ring of narrow dummies, and the vmid filter."""
    ring = lambda: Cap("CD", C_DUMMY, C_UNIT, "vss", "vss")
    edge = lambda: [Cap("CD", C_DUMMY, C_DUMMY, "vss", "vss")] + [Cap("CD", C_UNIT, C_DUMMY, "vss", "vss") for _ in range(4)] + [Cap("CD", C_DUMMY, C_DUMMY, "vss", "vss")]
    c1 = lambda name: Cap(name, C_UNIT, C_UNIT, "z", "n")
    c2 = lambda name: Cap(name, C_UNIT, C_UNIT, "n", "vss")
    return [
        Row("cap_bottom", "c", edge()),
        Row("cap_lower", "c", [ring(), c1("C1a"), c2("C2a"), c2("C2b"), c1("C1b"), ring()]),
        Row("cap_upper", "c", [ring(), c2("C2c"), c1("C1c"), c1("C1d"), c2("C2d"), ring(), Cap("Cm", C_UNIT, C_UNIT, "vmid", "vss")]),
        Row("cap_top", "c", edge()),
    ]


def passive_row():
    items = r1_and_vmid()
    for name in TRANSCONDUCTOR_RES:
        items += resistor(TRANSCONDUCTOR_RES, "gm_", GM_PORTS, name)
    for name in BUFFER_RES:
        items += resistor(BUFFER_RES, "buf_", BUF_PORTS, name)
    for name, (side, first, second) in TRANSCONDUCTOR_CAP.items():
        items.append(Cap("gm_" + name, side, side, *(GM_PORTS.get(n, f"gm_{n}") for n in (first, second))))
    for name, (side, first, second) in BUFFER_CAP.items():
        items.append(Cap("buf_" + name, side, side, *(BUF_PORTS.get(n, f"buf_{n}") for n in (first, second))))
    return Row("passives", "r", items)


def transistor_rows():
    gm_pairs = split(TRANSCONDUCTOR, "gm_", GM_PORTS, ["M1AP", "M1BN", "M1BP", "M1AN", "M1AN", "M1BP", "M1BN", "M1AP"])
    gm_n = [name for name in TRANSCONDUCTOR if TRANSCONDUCTOR[name][0] == "n" and not name.startswith("M1")]
    gm_p = [name for name in TRANSCONDUCTOR if TRANSCONDUCTOR[name][0] == "p"]
    buf_pairs = split(BUFFER, "buf_", BUF_PORTS, ["M1", "M2", "M3", "M4", "M4", "M3", "M2", "M1"])
    buf_n = [name for name in BUFFER if BUFFER[name][0] == "n" and name not in ("M1", "M2", "M3", "M4")]
    buf_p = [name for name in BUFFER if BUFFER[name][0] == "p"]
    return [
        Row("trim_gm_n", "n", switches("n") + gm_pairs + mos(TRANSCONDUCTOR, "gm_", GM_PORTS, gm_n)),
        Row("trim_gm_p", "p", switches("p") + mos(TRANSCONDUCTOR, "gm_", GM_PORTS, gm_p)),
        Row("buf_n", "n", buf_pairs + mos(BUFFER, "buf_", BUF_PORTS, buf_n)),
        Row("buf_p", "p", mos(BUFFER, "buf_", BUF_PORTS, buf_p)),
    ]


# Floorplan, bottom to top

rows = capacitor_rows() + [passive_row(), Row("trim", "r", trim_bank())] + transistor_rows()

# Draw each row in its own cell at y = 0
terminals = []
for row in rows:
    target[0] = layout.create_cell("row_" + row.name)
    row.cell = target[0]
    terminals.append(row.draw(0.0, 0.0))
target[0] = top

# Join neighbouring resistor heads on Metal1 where the net goes nowhere else
count = {}
for found in terminals:
    for net, *_ in found:
        count[net] = count.get(net, 0) + 1
for row, found in zip(rows, terminals):
    for side in ("up", "down"):
        line = sorted((t for t in found if t[3] == side), key=lambda t: t[1])
        for left, right in zip(line, line[1:]):
            if left[0] == right[0] and count[left[0]] == 2 and abs(left[2] - right[2]) < 1e-6 and left[4] == "m1":
                row.cell.shapes(layer["m1"]).insert(pya.DBox(left[1] - 0.15, left[2] - 0.15, right[1] + 0.15, right[2] + 0.15))
                count[left[0]] = 0

# Collect each channel: its lower half takes the up terminals of the row below, its upper
# half the down terminals of the row above, each net on its own track.
channels = []
for index in range(len(rows) + 1):
    lower = [t for t in (terminals[index - 1] if index > 0 else []) if t[3] == "up" and count[t[0]]]
    upper = [t for t in (terminals[index] if index < len(rows) else []) if t[3] == "down" and count[t[0]]]
    lower_nets = sorted({t[0] for t in lower})
    upper_nets = sorted({t[0] for t in upper})
    channels.append((lower, upper, lower_nets, upper_nets))

# Stack channels and rows
bases, tracks = [], {}
y = 0.0
for index, (lower, upper, lower_nets, upper_nets) in enumerate(channels):
    y += TRACK_PITCH
    for half, nets in ((0, lower_nets), (1, upper_nets)):
        for net in nets:
            tracks[(index, half, net)] = y
            y += TRACK_PITCH
    if index < len(rows):
        y += ROW_MARGIN - rows[index].low
        bases.append(y)
        y += rows[index].high + ROW_MARGIN
height = y

# Spines on Metal4 for every net on more than one track and for every port, each placed
# inside the span of its own terminals so that its tracks stay short
halves, spans = {}, {}
for (index, half, net), track_y in tracks.items():
    halves.setdefault(net, []).append(track_y)
for index, (lower, upper, _, _) in enumerate(channels):
    for half, found in ((0, lower), (1, upper)):
        for net, x, *_ in found:
            spans.setdefault(net, {}).setdefault((index, half), []).append(x)
blocked = []
for found, base in zip(terminals, bases):
    blocked += [(x, base + ty - 0.2, base + ty + 0.2) for net, x, ty, side, level in found if level == "m2"]
spine_nets = [net for net in halves if len(halves[net]) > 1 or net in PORTS]
spine_nets.sort(key=lambda net: min(halves[net]) - max(halves[net]))
spine_x = {}
for net in spine_nets:
    low, high = min(halves[net]) - 0.3, max(halves[net]) + 0.3
    lefts = [min(xs) for xs in spans[net].values()]
    rights = [max(xs) for xs in spans[net].values()]
    want = (max(lefts) + min(rights)) / 2 if max(lefts) <= min(rights) else sorted(lefts + rights)[len(lefts)]
    for step in range(100000):
        x = snap(want + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
        if all(abs(x - bx) >= SPINE_PITCH or high + 0.5 < low2 or high2 < low - 0.5 for bx, low2, high2 in blocked):
            break
    spine_x[net] = x
    blocked.append((x, low, high))
width = max(max(row.width for row in rows), max(spine_x.values()) + 2.0)

# Place rows, drop every terminal to its track and run the track to its spine
for row, base in zip(rows, bases):
    top.insert(pya.DCellInstArray(row.cell.cell_index(), pya.DTrans(0, base)))
for index, (lower, upper, lower_nets, upper_nets) in enumerate(channels):
    for half, found, shift in ((0, lower, bases[index - 1] if index > 0 else 0), (1, upper, bases[index] if index < len(rows) else 0)):
        ends = {}
        for net, x, ty, side, level in found:
            track_y = tracks[(index, half, net)]
            ty += shift
            if level == "m1":
                square("via1", x, ty, 0.19)
                square("m1", x, ty, PAD)
            square("m2", x, ty, PAD)
            rect("m2", x - 0.1, ty, x + 0.1, track_y)
            square("m2", x, track_y, PAD)
            square("via2", x, track_y, 0.19)
            ends.setdefault(net, []).append(x)
        for net, xs in ends.items():
            track_y = tracks[(index, half, net)]
            x2 = spine_x.get(net, max(xs))
            left, right = min(xs + [x2]) - PAD / 2, max(xs + [x2]) + PAD / 2
            if right - left < 0.6:
                left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
            rect("m3", left, track_y - TRACK_WIDTH / 2, right, track_y + TRACK_WIDTH / 2)
            if net in spine_x:
                square("via3", x2, track_y, 0.19)
                square("m4", x2, track_y, PAD)
for net, x in spine_x.items():
    low, high = min(halves[net]), max(halves[net])
    rect("m4", x - TRACK_WIDTH / 2, low - 0.3, x + TRACK_WIDTH / 2, high + 0.3)
    if net in PORTS:
        top.shapes(layer["m4_label"]).insert(pya.DText(net, pya.DTrans(x, (low + high) / 2)))

print(f"core: {len(rows)} rows, {len(tracks)} tracks, {len(spine_nets)} spines, {width:.1f} x {height:.1f} um")
os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)
print(f"wrote {GDS}")
