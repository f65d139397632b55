# ============================================================================
# calibration_loop.py    drawn calibration loop, one KLayout cell
# ============================================================================
#
# Run with the kit's KLayout setup, so that the SG13_dev PCells are there:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -zz -r layout/calibration_loop.py -rd out=build/gds/calibration_loop.gds
#
# The Q core is placed by hand (section "Q core" below): every device on q_p
# or q_n, the bank and the detectors' couplings, around two TopMetal1 spines,
# in one cell that hangs below the lower row. The rest of the loop sits in
# two rows that face one wiring channel. NMOS devices sit in the lower row
# over a substrate-tie strip and a vss floor, PMOS devices, resistors and
# capacitors in the upper row under an n-tap strip. Every terminal outside Q
# rises on its own Metal4 column (upper row: Metal4, then Metal2 inside the
# channel) to one Metal3 track a net; no Q net enters the channel. Sizes and
# nets come from the four block subcircuits, so the drawing follows the
# schematic that LVS compares it with.

import math
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from centroid_check import GROUPS  # noqa: E402

OUT = globals().get("out") or "build/gds/calibration_loop.gds"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
VIA1     = (19, 0)
METAL2   = (10, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
METAL3_PIN  = (30, 2)
METAL3_TEXT = (30, 25)
VIA3     = (49, 0)
METAL4   = (50, 0)
VIA4     = (66, 0)
METAL5   = (67, 0)
NWELL    = (31, 0)
TOPVIA1  = (125, 0)
TOPMETAL1 = (126, 0)


def fail(message):
    """Stop with an error. KLayout ends a script that raises SystemExit with a
    message silently and with status 0, so the message is printed here and the
    process leaves with status 1."""
    print(message, file=sys.stderr)
    sys.stderr.flush()
    os._exit(1)

# ----------------------------------------------------------------------------
# Wiring rules (um)
# ----------------------------------------------------------------------------
PITCH      = 0.9     # column pitch, wide to keep coupling down
PAD        = 0.39    # via landing pad and narrow wire width
VIA        = 0.19
TRACK_GAP  = 0.30    # above the 0.24 of wide metal
CHANNEL_MARGIN = 1.0
LEG_MAX    = 12.0    # longest resistor leg
SOURCE_BAR = (-0.95, -0.30)   # wide, because it carries the whole source current

STRAPPED   = {"vss": 6.6, "vdd": 6.6}   # TopMetal1 width
# vss floor under the lower row: Metal1 apron over the tie strip, Metal2 to
# TopMetal1 below it, and TopMetal1 risers at the row's ties up to the vss
# strap. The NMOS sources on vss carry their current down to it instead of
# up thin Metal4 columns (65 to 73 mV under the tail mirror in the extraction
# with wire resistance).
MORE_COLUMNS = {"xint.xmt": 21}
FLOOR_APRON = (-2.75, -1.45)
FLOOR       = (-5.6, -2.2)
RISER_W     = 1.7
STRAP_STEP = 8.0

# tracks drawn narrower than their lane (none since Q left the channel)
DRAWN_WIDTH = {}
# wide tracks for the supply, the integrator's tail and the I nodes, in lane
# order; the tail carries the pair's current from the mirror to the core
TRACK_WIDTH = {
    "vdd": 8.0, "vss": 8.0, "xint.tail": 4.5, "i_p": 1.0, "i_n": 1.0,
    "vctrl": 0.99,
}

def um(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / 0.005) * 0.005


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def read_subckt(cell):
    text = open(os.path.join(ROOT, "circuits", cell + ".spice")).read()
    text = re.sub(r"\n\+", " ", text)
    ports, devices, inside = None, [], False
    for line in text.splitlines():
        line = re.split(r"[;$]", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            params = dict(w.split("=") for w in words if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            devices.append((words[0].lower(), plain[-1], plain[:-1], params))
    return ports, devices


def flat_devices():
    """Devices of the four blocks under calibration_loop, named xblock.xdevice."""
    devices = {}
    _, blocks = read_subckt("calibration_loop")
    for inst, cell, nets, _ in blocks:
        ports, subdevices = read_subckt(cell)
        mapping = dict(zip(ports, nets))
        for name, model, nodes, params in subdevices:
            flat = [mapping.get(n, inst + "." + n) for n in nodes]
            if model.startswith("sg13_lv") and "m" in params:
                # m fingers of w each (the form of an RF device, which is
                # simulated finger by finger) are drawn as one device
                count = int(params.pop("m"))
                params["w"] = f"{spice_value(params['w']) * 1e6 * count:.4f}u"
                params["ng"] = str(int(params.get("ng", 1)) * count)
            devices[inst + "." + name] = (model, flat, params)
    return devices


PORTS = read_subckt("calibration_loop")[0]


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.cell).shapes(index).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def square(self, layer, x, y, size, cell=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)

    def text(self, layer, name, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Text(name, db.Trans(um(x), um(y))))


def via_grid(x1, y1, x2, y2, size, pitch, margin):
    """Centres of the vias of one level that fill a box, `margin` inside it."""
    nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch) + 1)
    ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch) + 1)
    x0 = snap((x1 + x2) / 2 - (nx - 1) * pitch / 2)
    y0 = snap((y1 + y2) / 2 - (ny - 1) * pitch / 2)
    return [(snap(x0 + i * pitch), snap(y0 + j * pitch)) for i in range(nx) for j in range(ny)]


def grid(canvas, layer, x1, y1, x2, y2, size, pitch, margin):
    """Vias of one level filling a box of the top cell."""
    for x, y in via_grid(x1, y1, x2, y2, size, pitch, margin):
        canvas.square(layer, x, y, size)


def via_stack(canvas, cell, x, y, bottom, top, count=1):
    """Vias and landing pads from metal `bottom` up to metal `top` (1 to 4).

    A via is about 9 ohm, so terminals with room take two on every level,
    one above the other.
    """
    metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4}
    vias = {1: VIA1, 2: VIA2, 3: VIA3}
    offsets = [0.0] if count == 1 else [-0.205, 0.205]
    half = PAD / 2 + (0.205 if count == 2 else 0.0)
    for level in range(bottom, top):
        for offset in offsets:
            canvas.square(vias[level], x, y + offset, VIA, cell)
        canvas.box(metals[level + 1], x - PAD / 2, y - half, x + PAD / 2, y + half, cell)
    if bottom == 1:
        canvas.box(METAL1, x - 0.145, y - half + 0.075, x + 0.145, y + half - 0.075, cell)


# ----------------------------------------------------------------------------
# Elements: each is a cell with its terminal columns
# ----------------------------------------------------------------------------
class Element:
    """A placed device: cell, slot width, and columns (x, y, net) in cell units."""

    def __init__(self, name, cell, width, columns, kind):
        self.name, self.cell, self.width = name, cell, width
        self.columns, self.kind = columns, kind


def shapes_of(layout, cell, layer):
    index = layout.layer(*layer)
    boxes = set()
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        box = iterator.shape().bbox().transformed(iterator.trans())
        boxes.add((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        iterator.next()
    return sorted(boxes)


def mos_element(canvas, name, model, nets, width, length, fingers, wrapper):
    """MOS with its gate bar on top, source bar below and drain bar on Metal2."""
    layout = canvas.layout
    kind = "nmos" if "nmos" in model else "pmos"
    pcell = layout.create_cell(kind, "SG13_dev", {
        "w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": str(fingers)})
    cell = layout.create_cell(wrapper)
    strips = [b for b in shapes_of(layout, pcell, METAL1) if b[3] - b[1] > 0.2]
    strips = sorted(set(strips))
    gates = sorted(set(shapes_of(layout, pcell, GATPOLY)))
    active = max(shapes_of(layout, pcell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    height = active[3]
    span = active[2] - active[0]
    slot = PITCH * math.ceil((span + 0.9) / PITCH)
    slot = max(slot, 3 * PITCH)
    offset = snap((slot - span) / 2)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(um(offset), 0)))
    drain, gate, source = nets[0], nets[1], nets[2]

    # gate bar: poly strap with one contact a finger
    top = height + 0.18
    left = min(g[0] for g in gates) + offset
    right = max(g[2] for g in gates) + offset
    canvas.box(GATPOLY, left - 0.1, top, right + 0.1, top + 0.36, cell)
    for g in gates:
        centre = snap((g[0] + g[2]) / 2 + offset)
        canvas.square(CONT, centre, top + 0.18, 0.16, cell)
    canvas.box(METAL1, 0.15, top + 0.05, slot - 0.15, top + 0.72, cell)
    gate_y = top + 0.385

    # source bar below, drain bar on Metal2 across the fingers; an NMOS source
    # on vss reaches down onto the substrate-tie strip, over the vss floor
    source_y = snap((SOURCE_BAR[0] + SOURCE_BAR[1]) / 2)
    canvas.box(METAL1, 0.15, SOURCE_BAR[0], slot - 0.15, SOURCE_BAR[1], cell)
    if kind == "nmos" and source == "vss":
        canvas.box(METAL1, 0.15, FLOOR_APRON[1] - 0.1, slot - 0.15, SOURCE_BAR[1], cell)
    # a narrow drain bar across the middle keeps the drain off the gates
    if height < 1.2:
        via_ys = [snap(height / 2)]
    else:
        via_ys = [snap(height / 2 - 0.205), snap(height / 2 + 0.205)]
    for index, strip in enumerate(strips):
        x = snap((strip[0] + strip[2]) / 2 + offset)
        if index % 2 == 0:
            canvas.box(METAL1, strip[0] + offset, source_y, strip[2] + offset, 0.0, cell)
        else:
            canvas.box(METAL1, x - 0.105, via_ys[0] - 0.145, x + 0.105, via_ys[-1] + 0.145, cell)
            for y in via_ys:
                canvas.square(VIA1, x, y, VIA, cell)
    drain_y = snap((via_ys[0] + via_ys[-1]) / 2)
    canvas.box(METAL2, 0.15, via_ys[0] - 0.145, slot - 0.15, via_ys[-1] + 0.145, cell)

    # columns: gate first, then drain and source alternately, five at most,
    # because every column adds coupling on its way to the channel; the tail
    # mirror, which carries the pair's current, takes more
    count = int(round(slot / PITCH))
    most = MORE_COLUMNS.get(name, 5)
    picks = sorted({round(k * (count - 1) / (most - 1)) for k in range(most)}) if count > most else range(count)
    xs = [snap(PITCH / 2 + k * PITCH) for k in picks]
    columns = []
    roles = ["g"] + ["d", "s"] * count
    if drain == source and len(xs) >= 4:
        # a varactor: its gate carries the signal, so the gate takes every
        # other column
        roles = ["g", "d", "g", "s"] * count
    for x, role in zip(xs, roles):
        if role == "g":
            via_stack(canvas, cell, x, gate_y, 1, 4, 2)
            columns.append((x, gate_y, gate))
        elif role == "d":
            via_stack(canvas, cell, x, drain_y, 2, 4, 2 if len(via_ys) == 2 else 1)
            columns.append((x, drain_y, drain))
        else:
            via_stack(canvas, cell, x, source_y, 1, 4, 2)
            columns.append((x, source_y, source))
    return Element(name, cell, slot, columns, kind)


def resistor_element(canvas, name, nets, width, leg, bends, wrapper):
    """rppd as the schematic writes it: legs of length l joined by b bends.

    The schematic gives a long resistor an odd number of bends, so that an
    even number of legs puts both heads on the channel side. A short or wide
    resistor is one straight leg.
    """
    layout = canvas.layout
    legs = bends + 1
    if legs > 1 and (leg > LEG_MAX or legs % 2):
        fail(f"calibration_loop: {name} needs an even number of legs "
             f"of at most {LEG_MAX} um in the schematic")
    pcell = layout.create_cell("rppd", "SG13_dev", {
        "w": f"{width:.3f}u", "l": f"{leg:.3f}u", "b": str(bends)})
    cell = layout.create_cell(wrapper)
    body = pcell.bbox()
    span = body.width() / 1000
    slot = max(2 * PITCH, PITCH * math.ceil((span + 0.9) / PITCH))
    offset = snap((slot - span) / 2 - body.left / 1000)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(um(offset), 0)))

    # one column on a narrow head, up to four on a wide one; a straight
    # resistor has its heads at both ends, so they take alternate columns
    columns = []
    heads = sorted(shapes_of(layout, pcell, METAL1), key=lambda b: (b[1], b[0]))
    for number, (head, net) in enumerate(zip(heads, nets[:2])):
        y = snap((head[1] + head[3]) / 2)
        left, right = head[0] + offset, head[2] + offset
        if right - left < 1.2:
            xs = [snap((left + right) / 2)]
        else:
            xs = [snap(left + 0.3 + k * PITCH) for k in range(int((right - left - 0.6) / PITCH) + 1)]
            if legs == 1:
                xs = xs[number::2]
            xs = xs[:8]
        for x in xs:
            via_stack(canvas, cell, x, y, 1, 4)
            columns.append((x, y, net))
    return Element(name, cell, slot, columns, "res")


def cap_element(canvas, name, nets, width, length, wrapper):
    """MIM with a Metal5 tab (bottom plate) and a TopMetal1 lead (top plate) below."""
    layout = canvas.layout
    pcell = layout.create_cell("cmim", "SG13_dev", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"})
    cell = layout.create_cell(wrapper)
    span = width + 1.2
    slot = PITCH * math.ceil((span + 2.0) / PITCH)
    offset = snap((slot - width) / 2)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(um(offset), 0)))
    plate_bottom = -0.6
    tab_x = snap(PITCH / 2 + PITCH * round((offset + width * 0.25 - PITCH / 2) / PITCH))
    lead_x = snap(PITCH / 2 + PITCH * round((offset + width * 0.75 - PITCH / 2) / PITCH))
    if lead_x - tab_x < 2.4:
        tab_x = snap(lead_x - 2.4)

    # bottom plate tab
    canvas.box(METAL5, tab_x - 0.3, plate_bottom - 1.6, tab_x + 0.3, plate_bottom + 0.1, cell)
    tab_y = plate_bottom - 1.3
    canvas.square(VIA4, tab_x, tab_y, VIA, cell)
    canvas.square(METAL4, tab_x, tab_y, PAD, cell)

    # top plate lead through TopVia1 to a Metal5 island
    island_y = plate_bottom - 0.3 - 0.31
    canvas.box(TOPMETAL1, lead_x - 0.82, island_y - 0.73, lead_x + 0.82, 0.32 + 1.0, cell)
    canvas.box(METAL5, lead_x - 0.31, island_y - 0.31, lead_x + 0.31, island_y + 0.31, cell)
    canvas.square(TOPVIA1, lead_x, island_y, 0.42, cell)
    canvas.square(VIA4, lead_x, island_y, VIA, cell)
    canvas.square(METAL4, lead_x, island_y, PAD, cell)
    columns = [(lead_x, island_y, nets[0]), (tab_x, tab_y, nets[1])]
    return Element(name, cell, slot, columns, "cap")


def tie_element(name, wrapper, layout, net, strip_y):
    cell = layout.create_cell(wrapper)
    return Element(name, cell, 2 * PITCH, [(PITCH, strip_y, net)], "tie")


def gap_element(name, layout, width):
    return Element(name, layout.create_cell(name), width, [], "gap")


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
def common_centroid(group, members, units):
    """ABBA order for two members, ABCDDCBA for four, dummies at both ends."""
    half = [m for m in members]
    order = []
    for k in range(units // 2):
        order += half if k % 2 == 0 else half[::-1]
        order += half[::-1] if k % 2 == 0 else half
    return ["dummy:" + group] + order + ["dummy:" + group]


def group_tokens(group, units=2):
    members = GROUPS[group]
    return [m if m.startswith("dummy") else f"{group}:{m}"
            for m in common_centroid(group, members, units)]


MEMBER_DEVICE = {
    ("pair", "m1"): "xint.xm1", ("pair", "m2"): "xint.xm2",
    ("varactor0", "kp0"): "xint.xkp0", ("varactor0", "kn0"): "xint.xkn0",
    ("varactor1", "kp1"): "xint.xkp1", ("varactor1", "kn1"): "xint.xkn1",
    ("varactor2", "kp2"): "xint.xkp2", ("varactor2", "kn2"): "xint.xkn2",
    ("detector", "mip"): "xdet.xmip", ("detector", "min"): "xdet.xmin",
    ("detector", "mqp"): "xdet.xmqp", ("detector", "mqn"): "xdet.xmqn",
    ("amplifier", "ma"): "xamp.xma", ("amplifier", "mq"): "xamp.xmq",
}


def names(block, text):
    return [f"{block}.x{n}" for n in text.split()]


# Regions, left to right, each drawn in both rows: bias, common-mode loop,
# input coupling with the tail and pair, the Q core (varactors, bank, loads),
# the detectors and the amplifier. Both rows start every region at the same
# x, so that a net stays inside its region and its track stays short. NMOS
# devices go in the lower row, PMOS devices in the upper one.
REGIONS = [
    (names("xint", "mb mrn mrd mrm mri mn2 mbn mn3 mr sr mfs") + ["tie"]
     + names("xint", "rx rr rh1 rh2 rh3 rh4"),
     ["tie"] + names("xint", "mrp mrx mro mrk mpd mpn") + ["tie"]
     + names("xint", "mpd3 mpr") + ["tie"]),
    (names("xint", "mc1 mc2 mc5 ttn ei1") + ["tie"] + names("xint", "rf1 rf2 rz rs3"),
     ["tie"] + names("xint", "mc3 mc4 ttp tu ei2") + ["tie", "gap"] + names("xint", "cc")),
    (["tie"] + names("xint", "mt") + ["tie"] + names("xint", "mf") + ["tie", "core", "tie"]
     + names("xint", "sx hgn hcn hf") + ["tie"],
     names("xbank", "u1p u1n u2p u2n") + names("xint", "rxt rt") + ["gap", "tie"]
     + names("xint", "hgp hcp") + ["tie", "gap"]
     + names("xint", "rgp rgn cp rbp rbn cn")),
    (names("xdet", "mb mn") + ["tie"]
     + names("xdet", "rigp rqgp rign rqgn rsip rsqp rsin rsqn"),
     ["gap", "tie"] + group_tokens("detector") + ["tie"] + names("xdet", "mr") + ["tie", "gap"]
     + names("xdet", "rli rlq rr")),
    (["tie"] + names("xamp", "mb mn mcd mcr mps") + ["tie"] + names("xamp", "mda mdq")
     + ["tie"] + names("xamp", "moa mca") + ["tie"] + names("xamp", "moq mcq") + ["tie"],
     ["tie"] + names("xamp", "mpd mt mcp mpc mpr") + ["tie"] + group_tokens("amplifier")
     + ["tie"] + names("xamp", "mcpq mpq mpo mcpo") + ["tie"]),
]
LOWER = [token for lower, _ in REGIONS for token in lower + ["anchor"]]
UPPER = [token for _, upper in REGIONS for token in upper + ["anchor"]]


def make_elements(canvas, devices, tokens, row):
    layout = canvas.layout
    elements, used = [], {}
    for index, token in enumerate(tokens):
        if token == "tie":
            net = "vss" if row == "lower" else "vdd"
            strip_y = -1.5 if row == "lower" else 0.0
            elements.append(tie_element(token, f"tie_{row}_{index}", layout, net, strip_y))
            continue
        if token == "gap":
            elements.append(gap_element(f"gap_{row}_{index}", layout, 2.4))
            continue
        if token == "core":
            element = core_element(canvas, devices)
            for device in element.placed:
                used[device] = used.get(device, 0) + 1
            elements.append(element)
            continue
        if token == "anchor":
            elements.append(gap_element(f"anchor_{row}_{index}", layout, 0.0))
            continue
        if token.startswith("dummy:"):
            group = token.split(":")[1]
            device = MEMBER_DEVICE[(group, GROUPS[group][0])]
            model, nets, params = devices[device]
            rail = "vss" if "nmos" in model else "vdd"
            count = used.setdefault(token, 0)
            used[token] += 1
            units = 2
            element = mos_element(canvas, token, model, [rail, rail, rail, rail],
                                  spice_value(params["w"]) * 1e6 / units,
                                  spice_value(params["l"]) * 1e6,
                                  int(params.get("ng", 1)) // units,
                                  f"dummy_{group}_{count}")
            elements.append(element)
            continue
        if ":" in token:
            group, member = token.split(":")
            device = MEMBER_DEVICE[(group, member)]
            units = 2
            count = used.setdefault(device, 0)
            used[device] += 1
            wrapper = f"match_{group}_{member}_{count}"
        else:
            device, units, wrapper = token, 1, "dev_" + token.replace(".", "_")
            used[device] = used.get(device, 0) + 1
        model, nets, params = devices[device]
        width = spice_value(params["w"]) * 1e6
        length = spice_value(params["l"]) * 1e6
        if model.startswith("sg13_lv"):
            element = mos_element(canvas, device, model, nets, width / units, length,
                                  int(params.get("ng", 1)) // units, wrapper)
        elif model == "rppd":
            element = resistor_element(canvas, device, nets, width, length,
                                       int(params.get("b", 0)), wrapper)
        elif model == "cap_cmim":
            element = cap_element(canvas, device, nets, width, length, wrapper)
        else:
            fail(f"calibration_loop: no drawing for {device} ({model})")
        element.units = units
        elements.append(element)
    return elements, used


# ----------------------------------------------------------------------------
# Q core, placed by hand
# ----------------------------------------------------------------------------
# The integrator pair, its loads and trim loads, the cross-coupled pair, the
# hold switches, the varactors, the bank with its switches, the sense
# resistors and the detectors' couplings sit in one cell that hangs below the
# lower row. Core coordinates: x = 0 on the mirror axis, y = 0 on the lower
# row's active line. The left half carries q_p, the right half q_n, and the
# right half is the mirror of the left with the n member in place of the p
# member. Two TopMetal1 spines, at x = -5 (q_p) and +5 (q_n), run down over
# the devices; every Q terminal rises to Metal5 by a via tower and reaches its
# spine along Metal5 or TopMetal1. No Q net enters the channel. The matched
# groups are cross-quads: the second row of a group swaps its members, and its
# Q bars cross the axis on Metal5 to the other spine.

TOPMETAL1_PIN  = (126, 2)
TOPMETAL1_TEXT = (126, 25)
SPINE_X   = 5.0     # spine centres
SPINE_W   = 3.0     # TopMetal1, 0.02 ohm a square; three TopVia1 across
CORE_HALF = 84.5    # half width of the core's slot

# rows (active bottom); R1 is centred on its own line, the others start on it
R1_CENTRE = 3.3775  # PMOS loads, in one n-well
R2 = -13.3          # pair and varactors, first row of the cross-quads
R3 = -26.2          # pair and varactors, members swapped
R4 = -32.0          # cross-coupled pair, hold switches, bank switches
R5_TOP = -35.5      # bank capacitors (top of the MIM)
DET_TOP = -1.0      # detector couplings, beside the rows, plates just under the channel

MIRROR = {
    "xint.xmp1": "xint.xmp2", "xint.xmq1": "xint.xmq2", "xint.xhqpp": "xint.xhqnp",
    "xint.xhqpn": "xint.xhqnn", "xint.xmx1": "xint.xmx2", "xint.xrs1": "xint.xrs2",
    "xbank.xs1p": "xbank.xs1n", "xbank.xs2p": "xbank.xs2n",
    "xbank.xc1p": "xbank.xc1n", "xbank.xc2p": "xbank.xc2n",
    "xdet.xcqgp": "xdet.xcqgn", "xdet.xcqsn": "xdet.xcqsp",
    "xdet.xcigp": "xdet.xcign", "xdet.xcisn": "xdet.xcisp",
    "m1": "m2", "kp0": "kn0", "kp1": "kn1", "kp2": "kn2",
}
MIRROR.update({v: k for k, v in list(MIRROR.items())})

# left half: token, slot centre x, row (active bottom, or "R1" to centre)
CORE_MOS = [
    ("xint.xmq1", -5.45, "R1"),           # trim load, under the spine
    ("xint.xmp1", -18.5, "R1"),           # load, 16.2 um slot
    ("xint.xhqpp", -27.95, "R1"),         # hold switch, PMOS half
    ("pair:m1", -5.0, R2), ("dummy:pair", -10.85, R2),
    ("varactor0:kp0", -14.0, R2), ("varactor1:kp1", -17.6, R2),
    ("varactor2:kp2", -21.2, R2), ("dummy:varactor2", -24.35, R2),
    ("pair:m2", -5.0, R3), ("dummy:pair", -10.85, R3),
    ("varactor0:kn0", -14.0, R3), ("varactor1:kn1", -17.6, R3),
    ("varactor2:kn2", -21.2, R3), ("dummy:varactor2", -24.35, R3),
    ("xint.xmx1", -2.75, R4),             # cross-coupled pair
    ("xint.xhqpn", -8.75, R4),            # hold switch, NMOS half, clear of the spine's towers
    ("xbank.xs2p", -15.05, R4), ("xbank.xs1p", -22.7, R4),
]
# left half: capacitor, left edge and top of its MIM
CORE_CAPS = [
    ("xbank.xc2p", -21.0, R5_TOP), ("xbank.xc1p", -35.0, R5_TOP),
    ("xdet.xcqgp", -46.0, DET_TOP), ("xdet.xcqsn", -58.0, DET_TOP),
    ("xdet.xcigp", -70.0, DET_TOP), ("xdet.xcisn", -82.0, DET_TOP),
]
CORE_SENSE = ("xint.xrs1", -42.0, -47.0)  # PCell origin
# ptap strips under R2, R3 and R4 (active bottom), ntap strip under R1
PTAP_Y = [R2 - 2.0, R3 - 2.0, R4 - 2.0]
NTAP_Y = -2.3
# Q tower of each half-row of varactors (left half); the swapped row's q_p
# bar drops 2 um below its q_n bar
VARACTOR_TOWER_X = -13.1   # between the inner unit and the pair's dummy, clear of their columns
SPINE_TOP = 6.0
VDD_RISER_X = -31.0   # the loads' vdd riser, on the n-tap strip beyond the loads
# drain towers not on the slot centre (left half), kept clear of the columns
# that rise from the rows below
TOWER_X = {"xint.xmp1": -11.4}
# half height of the drain's Metal2 under a Q tower: the pair's carries the
# current to the varactors, so it takes the most vias; the others' add wiring
DRAIN_REACH = {"xint.xm1": 1.2, "xint.xm2": 1.2}
DRAIN_JOIN = {"xint.xhqpp": "xint.xmp1", "xint.xhqpn": "xint.xmx1"}
SWITCH_X = {"xbank.xc1p": -22.7, "xbank.xc2p": -15.05}
COLUMN_GAP = 0.8    # Metal4 column pitch inside the core


def core_member(token, side):
    """Device name, wrapper and unit count of a core token on one side."""
    if token.startswith("dummy:"):
        return None
    if ":" in token:
        group, member = token.split(":")
        if side > 0:
            member = MIRROR[member]
        return group, member
    return token if side < 0 else MIRROR[token]


class CoreDrawing:
    """Geometry of the core in core coordinates, drawn into one cell."""

    def __init__(self, canvas, devices):
        self.canvas, self.layout, self.devices = canvas, canvas.layout, devices
        self.cell = self.layout.create_cell("q_core")
        self.shift = CORE_HALF          # core x = 0 lies at cell x = CORE_HALF
        self.requests = []              # (net, y, xs allowed, preferred)
        self.obstacles = []             # Metal4 boxes that columns avoid
        self.metal5 = []                # (box, net), to check Q bars
        self.used = {}
        self.placed = set()
        self.counts = {}
        self.slots = []
        self.topvia = []
        self.pins = []
        self.plate_boxes = {}
        self.vdd_risers = []

    # drawing in core coordinates ------------------------------------------
    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, x1 + self.shift, y1, x2 + self.shift, y2, self.cell)

    def square(self, layer, x, y, size):
        self.canvas.square(layer, x + self.shift, y, size, self.cell)

    def insert(self, child, x, y, mirror=False):
        trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0,
                         um(x + self.shift), um(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))

    def array(self, layer, x1, y1, x2, y2, size, pitch, margin):
        """Vias of one level filling a box, with `margin` of enclosure."""
        for x, y in via_grid(x1, y1, x2, y2, size, pitch, margin):
            if layer == TOPVIA1:
                # where two bars meet a spine at one place, their arrays
                # overlap; the first one stands
                if any(abs(x - a) < pitch - 1e-6 and abs(y - b) < pitch - 1e-6
                       for a, b in self.topvia):
                    continue
                self.topvia.append((x, y))
            self.square(layer, x, y, size)

    def tower(self, x, y, width, height, bottom, net, first=None):
        """Via tower from metal `bottom` (1 or 2) to Metal5, vias filling it.

        `first` is the box (half width, half height) that the lowest vias
        must keep inside, where the bottom metal is narrower than the tower."""
        x1, x2 = snap(x - width / 2), snap(x + width / 2)
        y1, y2 = snap(y - height / 2), snap(y + height / 2)
        metals = {2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
        vias = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}
        if bottom == 2:
            self.box(METAL2, x1, y1, x2, y2)
        for level in range(bottom, 5):
            if level + 1 in metals:
                self.box(metals[level + 1], x1, y1, x2, y2)
            if level == bottom and first:
                hx, hy = first
                self.array(vias[level], x - hx, y - hy, x + hx, y + hy, VIA, 0.48, 0.0)
            else:
                self.array(vias[level], x1, y1, x2, y2, VIA, 0.48, 0.1)
        self.obstacles.append((x1, y1, x2, y2, net))
        self.metal5.append(((x1, y1, x2, y2), net))

    def bar5(self, net, x1, y1, x2, y2):
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.box(METAL5, *box)
        self.metal5.append((box, net))

    def topvias(self, x, y, width, height):
        """TopVia1 array where a Metal5 bar meets a spine."""
        self.box(METAL5, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.array(TOPVIA1, x - width / 2, y - height / 2, x + width / 2, y + height / 2,
                   0.42, 0.84, 0.1)

    def spine_x(self, net):
        return -SPINE_X if net == "q_p" else SPINE_X

    def request(self, net, y, xs, prefer, stack):
        """A column from (x, y) to the channel for a net outside the core.

        xs is the span along the terminal's bar, stack the via stack to draw
        there (bottom metal, count)."""
        self.requests.append((net, y, xs, prefer, stack))

    # devices ---------------------------------------------------------------
    def mos(self, token, side, cx, row):
        member = core_member(token, side)
        if member is None:                       # dummy: two fingers of a unit
            group = token.split(":")[1]
            base = MEMBER_DEVICE[(group, GROUPS[group][0])]
            model, _, params = self.devices[base]
            fingers = int(params.get("ng", 1)) // 2
            finger_w = spice_value(params["w"]) * 1e6 / 2 / fingers
            nets = ["vss"] * 4
            width, length, ng = 2 * finger_w, spice_value(params["l"]) * 1e6, 2
            count = self.counts.setdefault("dummy:" + group, 0)
            self.counts["dummy:" + group] += 1
            wrapper, device = f"dummy_{group}_{count}", None
        else:
            if isinstance(member, tuple):
                group, name = member
                device = MEMBER_DEVICE[(group, name)]
                units = 2
                count = self.counts.setdefault(device, 0)
                self.counts[device] += 1
                wrapper = f"match_{group}_{name}_{count}"
            else:
                device, units = member, 1
                wrapper = "dev_" + device.replace(".", "_")
            model, nets, params = self.devices[device]
            width = spice_value(params["w"]) * 1e6 / units
            length = spice_value(params["l"]) * 1e6
            ng = int(params.get("ng", 1)) // units
            self.placed.add(device)
        kind = "nmos" if "nmos" in model else "pmos"
        pcell = self.layout.create_cell(kind, "SG13_dev", {
            "w": f"{width:.3f}u", "l": f"{length:.3f}u", "ng": str(ng)})
        cell = self.layout.create_cell(wrapper)
        c = self.canvas
        strips = sorted(set(b for b in shapes_of(self.layout, pcell, METAL1) if b[3] - b[1] > 0.2))
        gates = sorted(set(shapes_of(self.layout, pcell, GATPOLY)))
        active = max(shapes_of(self.layout, pcell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        height, span = active[3], active[2] - active[0]
        slot = max(3 * PITCH, PITCH * math.ceil((span + 0.9) / PITCH))
        offset = snap((slot - span) / 2)
        cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(um(offset), 0)))
        drain, gate, source = nets[0], nets[1], nets[2]
        varactor = drain == source and device is not None

        # gate bar: one contact a finger, or, where the gate is Q, contacts
        # all along the strap (a contact is about 17 ohm in the extraction)
        top = height + 0.18
        left = min(g[0] for g in gates) + offset
        right = max(g[2] for g in gates) + offset
        c.box(GATPOLY, left - 0.1, top, right + 0.1, top + 0.36, cell)
        if device is not None and nets[1] in ("q_p", "q_n"):
            count = int((right - left + 0.2 - 0.14 - 0.16) / 0.34) + 1
            start = snap((left + right) / 2 - (count - 1) * 0.34 / 2)
            xs = [snap(start + k * 0.34) for k in range(count)]
        else:
            xs = [snap((g[0] + g[2]) / 2 + offset) for g in gates]
        for x in xs:
            c.square(CONT, x, top + 0.18, 0.16, cell)
        c.box(METAL1, 0.15, top + 0.05, slot - 0.15, top + 0.72, cell)
        gate_y = snap(top + 0.385)
        source_y = snap((SOURCE_BAR[0] + SOURCE_BAR[1]) / 2)
        c.box(METAL1, 0.15, SOURCE_BAR[0], slot - 0.15, SOURCE_BAR[1], cell)

        # drain: a tall Metal2 region under a Q tower, a bar otherwise
        drain_y = snap(height / 2)
        q_drain = drain in ("q_p", "q_n")
        if q_drain:
            reach = min(DRAIN_REACH.get(device, 0.5), height / 2 - 0.5)
            via_ys = [snap(drain_y - reach + 0.2 + k * 0.45)
                      for k in range(int((2 * reach - 0.4) / 0.45) + 1)]
        elif height < 1.2:
            via_ys = [drain_y]
        else:
            via_ys = [snap(drain_y - 0.205), snap(drain_y + 0.205)]
        for index, strip in enumerate(strips):
            x = snap((strip[0] + strip[2]) / 2 + offset)
            if index % 2 == 0 or varactor:
                c.box(METAL1, strip[0] + offset, source_y, strip[2] + offset, 0.0, cell)
            else:
                c.box(METAL1, x - 0.105, via_ys[0] - 0.145, x + 0.105, via_ys[-1] + 0.145, cell)
                for y in via_ys:
                    c.square(VIA1, x, y, VIA, cell)
        if not varactor:
            c.box(METAL2, 0.15, via_ys[0] - 0.145, slot - 0.15, via_ys[-1] + 0.145, cell)
        if device is None:
            # dummy: gate, drain and source tied on a Metal2 strap at its edge
            x = 0.45
            c.box(METAL2, x - 0.2, source_y - 0.2, x + 0.2, gate_y + 0.2, cell)
            c.square(VIA1, x, gate_y, VIA, cell)
            c.square(VIA1, x, source_y, VIA, cell)

        # placement in core coordinates
        mirror = side > 0
        if row == "R1":
            y0 = snap(R1_CENTRE - height / 2)
        else:
            y0 = row
        xl = snap(cx - slot / 2)
        self.insert(cell, xl + slot if mirror else xl, y0, mirror)
        self.slots.append((xl, xl + slot, y0 + SOURCE_BAR[0], y0 + top + 0.72, wrapper))
        info = {"device": device, "kind": kind, "nets": nets, "x1": xl, "x2": xl + slot,
                "gate_y": y0 + gate_y, "source_y": y0 + source_y, "drain_y": y0 + drain_y,
                "y0": y0, "height": height, "varactor": varactor, "side": side}
        return info

    def cap(self, name, side, x_left, top):
        device = name if side < 0 else MIRROR[name]
        model, nets, params = self.devices[device]
        w = spice_value(params["w"]) * 1e6
        l = spice_value(params["l"]) * 1e6
        pcell = self.layout.create_cell("cmim", "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u"})
        wrapper = self.layout.create_cell("dev_" + device.replace(".", "_"))
        wrapper.insert(db.CellInstArray(pcell.cell_index(), db.Trans(0, 0)))
        x1 = x_left if side < 0 else -x_left - w
        self.insert(wrapper, x1, top - l)
        self.placed.add(device)
        plate = pcell.bbox_per_layer(self.layout.layer(*TOPMETAL1))
        self.plate_boxes[device] = (x1 + plate.left / 1000, top - l + plate.bottom / 1000,
                                    x1 + plate.right / 1000, top - l + plate.top / 1000)
        # bottom plate: a tab below, placed once its column is chosen, under
        # the switch of a bank capacitor
        prefer = SWITCH_X.get(name, x_left + w / 2) * -side
        if top == DET_TOP:
            # the couplings' tabs point up, so their columns stay out of the core
            self.requests.append((nets[1], snap(top + 1.7), (x1 + 0.6, x1 + w - 0.6),
                                  prefer, ("tab", top + 0.6)))
        else:
            self.requests.append((nets[1], snap(top - l - 1.7), (x1 + 0.6, x1 + w - 0.6),
                                  prefer, ("tab", top - l - 0.6)))
        return {"device": device, "nets": nets, "x1": x1, "x2": x1 + w,
                "y1": top - l, "y2": top}

    def tab(self, x, y, plate_edge):
        self.box(METAL5, x - 0.3, min(y - 0.3, plate_edge - 0.1), x + 0.3, max(y + 0.3, plate_edge + 0.1))
        self.square(VIA4, x, y, VIA)
        self.square(METAL4, x, y, PAD)

    # assembly of the core --------------------------------------------------
    def build(self):
        info = []
        for side in (-1, 1):
            for token, cx, row in CORE_MOS:
                info.append(self.mos(token, side, cx if side < 0 else -cx, row))
        caps = []
        for side in (-1, 1):
            for name, x_left, top in CORE_CAPS:
                caps.append(self.cap(name, side, x_left, top))
        # slots must not overlap
        for k, a in enumerate(self.slots):
            for b in self.slots[k + 1:]:
                if a[0] < b[1] - 1e-6 and b[0] < a[1] - 1e-6 and a[2] < b[3] and b[2] < a[3]:
                    fail(f"calibration_loop: core slots {a[4]} and {b[4]} overlap")

        self.vdd_towers()
        self.q_drains(info)
        self.varactor_gates(info)
        self.cross_gates(info)
        self.terminals(info)
        self.taps(info)
        self.sense()
        self.plates(caps)
        self.spines()
        columns = self.allocate()
        self.varactor_straps(info, columns)
        self.check_metal5()
        return columns

    # Q wiring ----------------------------------------------------------------
    def q_drains(self, info):
        by_device = {d["device"]: d for d in info}
        for d in info:
            net = d["nets"][0]
            if d["device"] is None or net not in ("q_p", "q_n"):
                continue
            left = d["device"] if d["side"] < 0 else MIRROR.get(d["device"])
            if left in DRAIN_JOIN:
                # a small switch's drain joins its neighbour's on Metal2
                partner = DRAIN_JOIN[left] if d["side"] < 0 else MIRROR[DRAIN_JOIN[left]]
                p = by_device[partner]
                x1 = (d["x1"] + d["x2"]) / 2
                x2 = (p["x1"] + p["x2"]) / 2
                self.box(METAL2, min(x1, x2), d["drain_y"] - 0.2, max(x1, x2), d["drain_y"] + 0.2)
                continue
            spine = self.spine_x(net)
            reach = min(DRAIN_REACH.get(d["device"], 0.5), d["height"] / 2 - 0.5)
            height = snap(2 * reach - 0.2)
            if d["x1"] + 0.8 <= spine <= d["x2"] - 0.8:
                width = min(SPINE_W, 2 * min(spine - d["x1"], d["x2"] - spine) - 1.6)
                self.tower(spine, d["drain_y"], width, height, 2, net)
                self.topvias(spine, d["drain_y"], width, height)
                continue
            centre = (d["x1"] + d["x2"]) / 2
            left = d["device"] if d["side"] < 0 else MIRROR.get(d["device"])
            if left in TOWER_X:
                centre = TOWER_X[left] * -d["side"]
            if d["device"] in ("xint.xm1", "xint.xm2"):
                # swapped row: q_n crosses above the drain line, q_p below
                width, height = 3.0, 1.0
                y = snap(d["drain_y"] + (1.1 if net == "q_n" else -1.1))
            else:
                width = min(1.6, d["x2"] - d["x1"] - 1.8)
                y = d["drain_y"]
            self.tower(centre, y, width, height, 2, net)
            bar = min(1.0 if d["device"] in DRAIN_REACH else 0.8, height)
            self.bar5(net, centre, y - bar / 2, spine, y + bar / 2)
            self.topvias(spine, y, 2.4, bar)

    def varactor_gates(self, info):
        halves = {}
        for d in info:
            if d["varactor"]:
                halves.setdefault((d["y0"], d["side"]), []).append(d)
        for (y0, side), units in halves.items():
            net = units[0]["nets"][1]
            gate_y = units[0]["gate_y"]
            x1 = min(u["x1"] for u in units) + 0.15
            x2 = max(u["x2"] for u in units) - 0.15
            self.box(METAL1, x1, gate_y - 0.335, x2, gate_y + 0.335)
            x = side * -VARACTOR_TOWER_X
            self.tower(x, gate_y, 1.6, 1.0, 1, net, first=(0.8, 0.3))
            spine = self.spine_x(net)
            if (spine < 0) == (side < 0) or net == "q_n":
                y = gate_y
            else:
                # the swapped row's q_p bar drops below its q_n bar
                y = snap(gate_y - 2.0)
                self.bar5(net, x - 0.5, y - 0.5, x + 0.5, gate_y + 0.5)
            self.bar5(net, x, y - 0.5, spine, y + 0.5)
            self.topvias(spine, y, 2.4, 1.0)

    def varactor_straps(self, info, columns):
        """The varactors' own virtual ground. A unit of the first row and the
        unit under it in the swapped row hold q_p and q_n gates on one
        source-drain net, so a Metal2 strap joins their source bars directly,
        and the differential current does not pass through the columns' via
        stacks (about 28 ohm there in the extraction with wire resistance)."""
        first = {round(d["x1"], 3): d for d in info if d["varactor"] and d["y0"] == R2}
        for d in info:
            if not (d["varactor"] and d["y0"] == R3):
                continue
            up = first[round(d["x1"], 3)]
            x1, x2 = d["x1"] + 0.3, d["x2"] - 0.3
            # clear of the varactors' Q towers on the gate lines
            for tower in (VARACTOR_TOWER_X, -VARACTOR_TOWER_X):
                if x1 < tower + 1.05 and tower - 1.05 < x2:
                    if tower < (x1 + x2) / 2:
                        x1 = tower + 1.05
                    else:
                        x2 = tower - 1.05
            taken = [c[0] - self.shift for c in columns if c[2] == d["nets"][0]]
            for unit in (up, d):
                bottom = unit["y0"] + SOURCE_BAR[0] - 0.35
                self.box(METAL1, unit["x1"] + 0.15, bottom, unit["x2"] - 0.15, unit["y0"] + SOURCE_BAR[1])
                for y in (bottom + 0.25, bottom + 0.73):
                    x = snap(x1 + 0.25)
                    while x < x2 - 0.2:
                        if all(abs(x - t) > 0.6 for t in taken):
                            self.square(VIA1, x, y, VIA)
                        x = snap(x + 0.48)
            self.box(METAL2, x1, d["y0"] + SOURCE_BAR[0] - 0.35, x2, up["y0"] + SOURCE_BAR[1])

    def cross_gates(self, info):
        """The cross-coupled pair's gates reach the opposite spine: q_n from
        the left device drops to the drain line and joins the right device's
        drain bar, q_p from the right device rises and runs left above."""
        for d in info:
            if d["device"] not in ("xint.xmx1", "xint.xmx2"):
                continue
            net = d["nets"][1]
            if d["side"] < 0:
                x = d["x2"] - 0.8
                self.tower(x, d["gate_y"], 0.8, 1.0, 1, net, first=(0.3, 0.3))
                self.bar5(net, x - 0.3, d["drain_y"] - 0.5, x + 0.3, d["gate_y"])
                self.bar5(net, x - 0.3, d["drain_y"] - 0.5, -x + 1.2, d["drain_y"] + 0.5)
            else:
                x = d["x1"] + 0.8
                y = snap(d["gate_y"] + 1.6)
                self.tower(x, d["gate_y"], 0.8, 1.0, 1, net, first=(0.3, 0.3))
                self.bar5(net, x - 0.4, d["gate_y"], x + 0.4, y + 0.5)
                self.bar5(net, x + 0.4, y - 0.5, self.spine_x(net), y + 0.5)
                self.topvias(self.spine_x(net), y, 2.4, 1.0)

    # terminals outside Q -----------------------------------------------------
    def terminals(self, info):
        for d in info:
            if d["device"] is None:
                self.bridges(d)
                continue
            drain, gate, source = d["nets"][:3]
            span = (d["x1"] + 0.45, d["x2"] - 0.45)
            centre = (d["x1"] + d["x2"]) / 2
            if gate not in ("q_p", "q_n"):
                self.request(gate, d["gate_y"], span, centre, (1, 2))
            rail = "vss" if d["kind"] == "nmos" else "vdd"
            if source == rail:
                self.bridges(d)
            elif d["device"] in ("xint.xmx1", "xint.xmx2"):
                # the cross-coupled pair's sources meet on the axis, where
                # their one column passes between the towers
                self.box(METAL1, -0.8, d["source_y"] - 0.325, 0.8, d["source_y"] + 0.325)
                self.request(source, d["source_y"], (0.0, 0.0), 0.0, (1, 2))
            else:
                self.request(source, d["source_y"], span, centre, (1, 2))
            if drain not in ("q_p", "q_n") and not d["varactor"]:
                self.request(drain, d["drain_y"], span, centre, (2, 2 if d["height"] >= 1.2 else 1))

    def bridges(self, d):
        """Metal1 from a source bar on a rail to the tap strip below it."""
        if d["kind"] == "pmos":
            tap_top = NTAP_Y + 0.97
        else:
            tap_top = max(y for y in PTAP_Y if y < d["y0"]) + 0.38
        bottom = d["y0"] + SOURCE_BAR[0]
        x = d["x1"] + 0.3
        while x + 0.5 <= d["x2"] - 0.3:
            self.box(METAL1, x, tap_top - 0.1, x + 0.5, bottom + 0.1)
            x += 2.0

    def taps(self, info):
        rows = {}
        for d in info:
            rows.setdefault(d["y0"] if d["kind"] == "nmos" else "R1", []).append(d)
        for key, units in rows.items():
            x1 = min(u["x1"] for u in units) + 0.3
            x2 = max(u["x2"] for u in units) - 0.3
            if key == "R1":
                # out to the vdd risers' towers
                x1 = min(x1, -abs(VDD_RISER_X) - 1.8)
                x2 = max(x2, abs(VDD_RISER_X) + 1.8)
                y, name, length, net = NTAP_Y, "ntap1", 1.0, "vdd"
                top = max(u["y0"] + u["height"] for u in units)
                self.box(NWELL, x1 - 0.3, NTAP_Y - 0.35, x2 + 0.3, top + 0.35)
                tie_y = NTAP_Y + 0.5
            else:
                y, name, length, net = key - 2.0, "ptap1", 0.5, "vss"
                tie_y = y + 0.25
            strip = self.layout.create_cell(name, "SG13_dev", {"w": f"{x2 - x1:.3f}u", "l": f"{length}u"})
            self.insert(strip, x1, y)
            # two columns a half at the outer ends of a p-tap strip, over the
            # dummies, clear of the varactors' straps; the n-tap strip has the
            # vdd risers instead
            for side in (-1, 1) if key != "R1" else ():
                outer = x1 if side < 0 else x2
                self.request(net, tie_y, tuple(sorted((outer - side * 0.3, outer - side * 2.2))),
                             outer - side * 0.3, (1, 1))

    def sense(self):
        name, x0, y0 = CORE_SENSE
        for side in (-1, 1):
            device = name if side < 0 else MIRROR[name]
            model, nets, params = self.devices[device]
            pcell = self.layout.create_cell("rppd", "SG13_dev", {
                "w": f"{spice_value(params['w']) * 1e6:.3f}u",
                "l": f"{spice_value(params['l']) * 1e6:.3f}u", "b": params.get("b", "0")})
            wrapper = self.layout.create_cell("dev_" + device.replace(".", "_"))
            wrapper.insert(db.CellInstArray(pcell.cell_index(), db.Trans(0, 0)))
            x = x0 if side < 0 else -x0
            self.insert(wrapper, x, y0, side > 0)
            self.placed.add(device)
            heads = sorted(shapes_of(self.layout, pcell, METAL1), key=lambda b: (b[1], b[0]))
            (q_head, other) = heads[:2]
            for head, net in ((q_head, nets[0]), (other, nets[1])):
                hx = snap((head[0] + head[2]) / 2)
                hy = snap(y0 + (head[1] + head[3]) / 2)
                hx = x + (hx if side < 0 else -hx)
                if net in ("q_p", "q_n"):
                    self.tower(hx, hy, 0.8, 0.8, 1, net, first=(0.1, 0.1))
                    self.topvias(hx, hy, 0.8, 0.8)
                    self.box(TOPMETAL1, hx - 0.85, hy - 0.85, hx + 0.85, hy + 0.85)
                    # into the first bank capacitor's plate, inside the MIM's
                    # height (TopMetal1 keeps 0.6 um from a MIM edge)
                    first = self.plate_boxes["xbank.xc1p" if side < 0 else "xbank.xc1n"]
                    plate = -33.0 if side < 0 else 33.0
                    self.box(TOPMETAL1, min(hx, plate) - 0.85 * (side < 0), first[1],
                             max(hx, plate) + 0.85 * (side > 0), first[1] + 1.7)
                else:
                    self.request(net, hy, (hx, hx), hx, (1, 1))

    def plates(self, caps):
        """TopMetal1 bridges between the plates of one net, and the lead of the
        I couplings, whose top plates are on i_p and i_n."""
        for c in caps:
            plate = (c["x1"] - 0.6, c["y1"] - 0.6, c["x2"] + 0.6, c["y2"] + 0.6)
            self.metal5.append((plate, c["nets"][1]))
        for side in (-1, 1):
            def bridge(a, b):
                # 1 um into both plates (the kit's plate sits inside the MIM
                # by a margin that depends on its size), 0.5 um inside their
                # common height
                a, b = (self.plate_boxes[n if side < 0 else MIRROR[n]] for n in (a, b))
                if a[0] > b[0]:
                    a, b = b, a
                self.box(TOPMETAL1, a[2] - 1.0, max(a[1], b[1]) + 0.5, b[0] + 1.0, min(a[3], b[3]) - 0.5)
            bridge("xbank.xc1p", "xbank.xc2p")
            bridge("xdet.xcqsn", "xdet.xcqgp")
            bridge("xdet.xcisn", "xdet.xcigp")
            x = side * 83.6
            y = DET_TOP - 5.0
            self.box(TOPMETAL1, min(x, side * 80.8) - 0.85, y - 1.0, max(x, side * 80.8) + 0.85, y + 1.0)
            self.topvias(x, y, 0.8, 0.8)
            self.square(VIA4, x, y, VIA)
            self.square(METAL4, x, y, PAD)
            self.metal5.append(((x - 0.4, y - 0.4, x + 0.4, y + 0.4), "i"))
            net = "i_p" if side < 0 else "i_n"
            self.request(net, y, (x, x), x, ("lead",))

    def vdd_towers(self):
        """Towers on the n-tap strip under the loads, for the TopMetal1 risers
        that the top cell carries on to the vdd strap."""
        # Metal2 over the strip's Metal1, a via every 0.48 um between the towers
        x = abs(VDD_RISER_X) - 2.4
        self.box(METAL2, -x - 2.4, NTAP_Y + 0.1, x + 2.4, NTAP_Y + 0.9)
        self.array(VIA1, -x, NTAP_Y + 0.3, x, NTAP_Y + 0.7, VIA, 0.48, 0.0)
        for side in (-1, 1):
            x = side * VDD_RISER_X
            self.box(METAL1, x - 2.0, NTAP_Y + 0.03, x + 2.0, NTAP_Y + 0.97)
            self.tower(x, NTAP_Y + 0.37, 4.0, 1.4, 1, "vdd", first=(1.9, 0.3))
            self.box(TOPMETAL1, x - 2.0, NTAP_Y - 0.45, x + 2.0, SPINE_TOP)
            self.array(TOPVIA1, x - 2.0, NTAP_Y - 0.33, x + 2.0, NTAP_Y + 1.07, 0.42, 0.84, 0.45)
            self.vdd_risers.append(x + self.shift)

    def spines(self):
        for net in ("q_p", "q_n"):
            x = self.spine_x(net)
            bottom = self.plate_boxes["xbank.xc2p"][1] + 1.0
            self.box(TOPMETAL1, x - SPINE_W / 2, bottom, x + SPINE_W / 2, SPINE_TOP)
            # branch to the detector's Q couplings beside the rows
            plate = self.plate_boxes["xdet.xcqgp" if net == "q_p" else "xdet.xcqgn"]
            edge = plate[2] - 1.0 if net == "q_p" else plate[0] + 1.0
            self.box(TOPMETAL1, min(x, edge), DET_TOP - 7.0, max(x, edge), DET_TOP - 5.0)
            self.pins.append((net, x + self.shift))

    # columns -------------------------------------------------------------------
    def clear(self, x, y1, y2, net, columns):
        """True if a column of `net` at x may run from y1 up to y2."""
        for c in columns:
            if c["net"] != net and abs(c["x"] - x) < COLUMN_GAP - 1e-6:
                return False
        for ox1, oy1, ox2, oy2, onet in self.obstacles:
            if x + 0.45 > ox1 and x - 0.45 < ox2 and y1 - 0.45 < oy2 and y2 > oy1:
                return False
        return True

    def allocate(self):
        top = 9.0
        columns = []
        # fixed columns first (resistor heads, leads), then narrow spans (the
        # varactors' and small devices'), then the deepest first
        def order(r):
            span = r[2][1] - r[2][0]
            return (0 if span < 1e-6 else 1 if span <= 3.0 else 2, r[1])

        for net, y, (lo, hi), prefer, stack in sorted(self.requests, key=order):
            chosen = None
            for c in sorted((c for c in columns if c["net"] == net and lo - 1e-6 <= c["x"] <= hi + 1e-6),
                            key=lambda c: abs(c["x"] - prefer)):
                if c["y"] <= y or self.clear(c["x"], y, c["y"], net, columns):
                    chosen = c
                    break
            if chosen is None:
                steps = int(round((hi - lo) / 0.05))
                xs = sorted({snap(lo + k * 0.05) for k in range(steps + 1)}, key=lambda x: abs(x - prefer))
                for x in xs:
                    if self.clear(x, y, top, net, columns):
                        chosen = {"x": x, "y": y, "net": net}
                        columns.append(chosen)
                        break
                else:
                    for c in columns:
                        if lo - 1.5 < c["x"] < hi + 1.5:
                            print("column", c, file=sys.stderr)
                    for o in self.obstacles:
                        if o[0] < hi + 1 and o[2] > lo - 1 and o[3] > y - 1:
                            print("obstacle", o, file=sys.stderr)
                    fail(f"calibration_loop: no column for {net} at y = {y:.2f} "
                         f"between x = {lo:.2f} and {hi:.2f} in the Q core")
            chosen["y"] = min(chosen["y"], y)
            x = chosen["x"]
            if stack[0] == "tab":
                self.tab(x, y, stack[1])
                self.metal5.append(((x - 0.3, min(y - 0.3, stack[1]), x + 0.3, max(y + 0.3, stack[1])), net))
            elif stack[0] != "lead":
                via_stack(self.canvas, self.cell, x + self.shift, y, stack[0], 4, stack[1])
        return [(snap(c["x"] + self.shift), c["y"], c["net"]) for c in columns]

    def check_metal5(self):
        shapes = self.metal5
        for k, (a, na) in enumerate(shapes):
            for b, nb in shapes[k + 1:]:
                if na == nb:
                    continue
                if a[0] < b[2] + 0.21 and b[0] < a[2] + 0.21 and a[1] < b[3] + 0.21 and b[1] < a[3] + 0.21:
                    fail(f"calibration_loop: Metal5 of {na} {a} meets {nb} {b} in the Q core")


def core_element(canvas, devices):
    drawing = CoreDrawing(canvas, devices)
    columns = drawing.build()
    element = Element("core", drawing.cell, 2 * CORE_HALF, columns, "core")
    element.placed = drawing.placed
    element.pins = drawing.pins
    element.vdd_risers = drawing.vdd_risers
    element.units = 1
    return element


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------
def build(path):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("calibration_loop")
    canvas = Canvas(layout, top)
    devices = flat_devices()

    lower, used_lower = make_elements(canvas, devices, LOWER, "lower")
    upper, used_upper = make_elements(canvas, devices, UPPER, "upper")
    lower_anchors = [e for e in lower if e.name.startswith("anchor")]
    upper_anchors = [e for e in upper if e.name.startswith("anchor")]
    lower_x = upper_x = 0.0
    lower_iter, upper_iter = iter(lower), iter(upper)
    for low_anchor, up_anchor in zip(lower_anchors, upper_anchors):
        for element in lower_iter:
            if element is low_anchor:
                break
            lower_x += element.width
        for element in upper_iter:
            if element is up_anchor:
                break
            upper_x += element.width
        end = max(lower_x, upper_x)
        print(f"calibration_loop: region ends at {end:.1f} um (lower {lower_x:.1f}, upper {upper_x:.1f})")
        low_anchor.width, up_anchor.width = snap(end - lower_x), snap(end - upper_x)
        lower_x = upper_x = end
    placed = {}
    for used in (used_lower, used_upper):
        for device, count in used.items():
            if not device.startswith("dummy"):
                placed[device] = placed.get(device, 0) + count
    missing = [d for d in devices if d not in placed]
    if missing:
        fail("calibration_loop: not placed: " + " ".join(sorted(missing)))

    # lower row: active bottoms on y = 0, columns rise to the channel
    columns = []
    x = 0.0
    lower_top = 0.0
    for element in lower:
        box = element.cell.bbox()
        if element.kind in ("res", "cap"):
            shift = snap(box.top / 1000 - 0.9)
            trans = db.Trans(db.Trans.M0, um(x), um(shift))
            here = [(snap(x + cx), snap(shift - cy), n) for cx, cy, n in element.columns]
            reach = shift - box.bottom / 1000
        else:
            trans = db.Trans(um(x), 0)
            here = [(snap(x + cx), cy, n) for cx, cy, n in element.columns]
            reach = box.top / 1000 if not box.empty() else 0.0
        if element.kind not in ("gap", "tie"):
            top.insert(db.CellInstArray(element.cell.cell_index(), trans))
        element.x = x
        columns += [(cx, cy, net, "lower") for cx, cy, net in here]
        lower_top = max(lower_top, reach)
        x = snap(x + element.width)
    lower_width = x

    # substrate-tie strip under the lower row
    # (the Q core has its own strips, so the row's strip stops at its slot)
    core = next(e for e in lower if e.kind == "core")
    floor_spans = ((0.3, core.x - 2.0), (core.x + core.width + 2.0, lower_width - 0.3))
    for x1, x2 in floor_spans:
        canvas.box(METAL1, x1, FLOOR_APRON[0], x2, FLOOR_APRON[1])
        x = snap(x1 + 0.3)
        while x < x2 - 0.3:
            canvas.square(VIA1, x, snap((FLOOR_APRON[0] + FLOOR[1]) / 2 + 0.1), VIA)
            x = snap(x + 0.48)
        for layer in (METAL2, METAL3, METAL4, METAL5):
            canvas.box(layer, x1, FLOOR[0], x2, FLOOR[1])
        for via in (VIA2, VIA3, VIA4):
            grid(canvas, via, x1, FLOOR[0], x2, FLOOR[1], VIA, 0.48, 0.1)
        grid(canvas, TOPVIA1, x1, FLOOR[0], x2, FLOOR[1], 0.42, 0.84, 0.45)
        canvas.box(TOPMETAL1, x1, FLOOR[0] - 0.1, x2, FLOOR[1] + 0.1)
    riser_xs = [snap(e.x + PITCH) for e in lower if e.kind == "tie"
                and all(e.x > x1 + 1.0 and e.x + 2 * PITCH < x2 - 1.0 for x1, x2 in [(0.0, lower_width)])
                and not (core.x - 4.0 < e.x < core.x + core.width + 4.0)]
    for net, x in core.pins:
        # the ports q_p and q_n are the spines' tops, in the top cell
        x = core.x + x
        canvas.box(TOPMETAL1, x - SPINE_W / 2, SPINE_TOP - 1.0, x + SPINE_W / 2, SPINE_TOP)
        canvas.box(TOPMETAL1_PIN, x - SPINE_W / 2, SPINE_TOP - 1.0, x + SPINE_W / 2, SPINE_TOP)
        canvas.text(TOPMETAL1_TEXT, net, x, SPINE_TOP - 0.5)
    for x1, x2 in ((0.0, core.x - 0.3), (core.x + core.width + 0.3, lower_width)):
        strip = layout.create_cell("ptap1", "SG13_dev", {"w": f"{x2 - x1:.3f}u", "l": "0.5u"})
        top.insert(db.CellInstArray(strip.cell_index(), db.Trans(um(x1), um(-1.75))))

    # channel: wide nets on their own tracks, the others packed left to right
    spans = {}
    for cx, _, net, _ in columns:
        spans.setdefault(net, []).append(cx)
    x = 0.0
    for element in upper:
        for cx, _, net in element.columns:
            spans.setdefault(net, []).append(snap(x + cx))
        x = snap(x + element.width)
    wide = ["vss"] + [n for n in TRACK_WIDTH if n not in ("vss", "vdd") and n in spans] + ["vdd"]
    lanes = [[net] for net in wide]
    ends = []
    for net in sorted((n for n in spans if n not in wide), key=lambda n: min(spans[n])):
        left = min(spans[net]) - PAD / 2
        for lane, end in zip(lanes[len(wide):], ends):
            if end + TRACK_GAP + 0.3 < left:
                lane.append(net)
                break
        else:
            lanes.append([net])
            ends.append(None)
        index = next(k for k, lane in enumerate(lanes[len(wide):]) if net in lane)
        ends[index] = max(spans[net]) + PAD / 2
    # the Q, I and tail lanes lie next to the lower row, which holds most of
    # their devices, and the supplies run along the upper row
    lanes = lanes[1:len(wide) - 1] + lanes[len(wide):] + [lanes[0], lanes[len(wide) - 1]]
    track_y, y = {}, snap(lower_top + CHANNEL_MARGIN)
    for lane in lanes:
        width = max(TRACK_WIDTH.get(net, PAD) for net in lane)
        for net in lane:
            track_y[net] = (snap(y + width / 2), width)
        y = snap(y + width + TRACK_GAP)
    order = [net for lane in lanes for net in lane]
    channel_top = snap(y + 0.5)
    transition = snap(channel_top + 0.4)
    upper_bottom = snap(transition + 1.0)

    # upper row: MOS mirrored so the gate bar faces the channel
    x = 0.0
    stretches, current = [], None
    for element in upper:
        box = element.cell.bbox()
        if element.kind in ("nmos", "pmos"):
            shift = upper_bottom - (-box.top / 1000)
            trans = db.Trans(db.Trans.M0, um(x), um(shift))
            columns_here = [(snap(x + cx), snap(shift - cy), n) for cx, cy, n in element.columns]
        elif element.kind == "tie":
            shift = None
            trans = None
            columns_here = [(snap(x + cx), None, n) for cx, cy, n in element.columns]
        elif element.kind == "gap":
            trans, columns_here = None, []
        else:
            shift = upper_bottom - box.bottom / 1000
            trans = db.Trans(um(x), um(shift))
            columns_here = [(snap(x + cx), snap(shift + cy), n) for cx, cy, n in element.columns]
        if trans is not None:
            top.insert(db.CellInstArray(element.cell.cell_index(), trans))
        if element.kind in ("pmos", "tie"):
            if current is None:
                current = {"x1": x, "x2": x, "ties": [], "top": upper_bottom, "bottom": 1e9}
                stretches.append(current)
            current["x2"] = x + element.width
            if element.kind == "pmos":
                current["top"] = max(current["top"], shift - SOURCE_BAR[0])
                current["bottom"] = min(current["bottom"], shift - box.top / 1000)
            else:
                current["ties"].append(columns_here)
        else:
            current = None
        element.columns_placed = columns_here
        x = snap(x + element.width)
    upper_width = x

    # n-wells with their tap strips; ties land on the strip
    upper_columns = []
    for stretch in stretches:
        strip_y = snap(stretch["top"] + 0.5 + 0.5)
        width = snap(stretch["x2"] - stretch["x1"] - 0.6)
        tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{width:.3f}u", "l": "1u"})
        top.insert(db.CellInstArray(tap.cell_index(), db.Trans(um(stretch["x1"] + 0.3), um(strip_y - 0.5))))
        canvas.box(NWELL, stretch["x1"] + 0.05, stretch["bottom"] - 0.35,
                   stretch["x2"] - 0.05, strip_y + 0.75)
        for tie_columns in stretch["ties"]:
            for cx, _, net in tie_columns:
                via_stack(canvas, None, cx, strip_y, 1, 4)
                upper_columns.append((cx, strip_y, net))
    for element in upper:
        if element.kind != "tie":
            for cx, cy, net in element.columns_placed:
                upper_columns.append((cx, cy, net))
    for element in lower:
        if element.kind == "tie":
            via_stack(canvas, None, element.x + PITCH, -1.5, 1, 4)

    # columns to tracks
    extent = {}

    def landing(net):
        return [0.0] if DRAWN_WIDTH.get(net, track_y[net][1]) < 0.8 else [-0.205, 0.205]

    for cx, cy, net, _ in columns:
        ty, width = track_y[net]
        canvas.box(METAL4, cx - PAD / 2, min(cy, ty) - 0.4, cx + PAD / 2, max(cy, ty) + 0.4)
        for offset in landing(net):
            canvas.square(VIA3, cx, ty + offset, VIA)
        extent.setdefault(net, []).append(cx)
    for cx, cy, net in upper_columns:
        ty, width = track_y[net]
        canvas.box(METAL4, cx - PAD / 2, transition - 0.4, cx + PAD / 2, cy + 0.4)
        for offset in (-0.205, 0.205):
            canvas.square(VIA3, cx, transition + offset, VIA)
            canvas.square(VIA2, cx, transition + offset, VIA)
        canvas.box(METAL3, cx - PAD / 2, transition - 0.4, cx + PAD / 2, transition + 0.4)
        canvas.box(METAL2, cx - PAD / 2, ty - 0.4, cx + PAD / 2, transition + 0.4)
        for offset in landing(net):
            canvas.square(VIA2, cx, ty + offset, VIA)
        extent.setdefault(net, []).append(cx)
    for net, xs in extent.items():
        ty, width = track_y[net]
        width = DRAWN_WIDTH.get(net, width)
        left, right = min(xs) - PAD / 2, max(xs) + PAD / 2
        canvas.box(METAL3, left, ty - width / 2, right, ty + width / 2)
        if net in PORTS:
            middle = snap((left + right) / 2)
            canvas.box(METAL3_PIN, middle - PAD / 2, ty - width / 2, middle + PAD / 2, ty + width / 2)
            canvas.text(METAL3_TEXT, net, middle, ty)

    # TopMetal1 over the supply and Q tracks, tied down wherever no Metal4
    # column crosses, because Metal3 alone is several ohms end to end
    risers = [(cx, min(cy, track_y[net][0]), max(cy, track_y[net][0])) for cx, cy, net, _ in columns]

    # vss risers from the floor; the core's vdd risers pass under the vss
    # strap on Metal5 and rise into the vdd strap
    vss_y, vdd_y = track_y["vss"][0], track_y["vdd"][0]
    for x in riser_xs:
        canvas.box(TOPMETAL1, x - RISER_W / 2, FLOOR[0], x + RISER_W / 2, vss_y)
    for local in core.vdd_risers:
        x = snap(core.x + local)
        below = snap(vss_y - STRAPPED["vss"] / 2 - 1.64 - 0.1)
        canvas.box(TOPMETAL1, x - 2.0, 6.0, x + 2.0, below)
        canvas.box(METAL5, x - 2.0, below - 2.6, x + 2.0, vdd_y + 1.3)
        grid(canvas, TOPVIA1, x - 2.0, below - 2.6, x + 2.0, below, 0.42, 0.84, 0.45)
        grid(canvas, TOPVIA1, x - 2.0, vdd_y - 1.3, x + 2.0, vdd_y + 1.3, 0.42, 0.84, 0.45)
        for dx in (-2.0, -1.2, -0.4, 0.4, 1.2, 2.0):
            risers.append((x + dx, below - 2.0, vdd_y + 1.0))
    for net in STRAPPED:
        ty, width = track_y[net]
        left, right = min(extent[net]) - PAD / 2, max(extent[net]) + PAD / 2
        canvas.box(TOPMETAL1, left, ty - STRAPPED[net] / 2, right, ty + STRAPPED[net] / 2)
        x = snap(left + 0.9)
        while x < right - 0.9:
            clear = all(abs(cx - x) >= 0.75 or high < ty - width / 2 or low > ty + width / 2
                        for cx, low, high in risers)
            if not clear:
                x = snap(x + 0.3)
                continue
            for row in (-1, 0, 1) if width >= 4 else (0,):
                y = snap(ty + row * 1.0)
                canvas.square(VIA3, x, y, VIA)
                canvas.square(METAL4, x, y, PAD)
                canvas.square(VIA4, x, y, VIA)
                canvas.square(METAL5, x, y, 0.62)
                canvas.square(TOPVIA1, x, y, 0.42)
            x = snap(x + STRAP_STEP)

    # ties and gaps are empty cells that nothing places
    for index in [c.cell_index() for c in layout.top_cells() if c.cell_index() != top.cell_index()]:
        layout.delete_cell(index)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    span = {net: round(max(xs) - min(xs), 1) for net, xs in extent.items() if net in ("q_p", "q_n", "i_p", "i_n")}
    print(f"calibration_loop: {len(devices)} devices, lower row {lower_width:.1f} um, "
          f"upper row {upper_width:.1f} um, {len(order)} tracks, channel top {channel_top:.1f} um")
    print("calibration_loop: track spans", span)


build(OUT)
