# ============================================================================
# calibration_loop.py    drawn calibration loop, one KLayout cell
# ============================================================================
#
# Run with the kit's KLayout setup, so that the SG13_dev PCells are there:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#       klayout -zz -r layout/calibration_loop.py -rd out=build/gds/calibration_loop.gds
#
# Two rows face one wiring channel. NMOS devices sit in the lower row over a
# substrate-tie strip, PMOS devices, resistors and capacitors in the upper row
# under an n-tap strip. Every device terminal rises on its own Metal4 column
# (upper row: Metal4, then Metal2 inside the channel) to one Metal3 track a
# net. Sizes and nets come from the four block subcircuits, so the drawing
# follows the schematic that LVS compares it with.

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

STRAPPED   = {"vss": 6.6, "vdd": 6.6, "q_p": 2.0, "q_n": 2.0}   # TopMetal1 width
STRAP_STEP = 8.0

# lanes for the supply, the Q and I nodes and the tail; the Q lanes hold a
# narrow track under a TopMetal1 strap, spaced to keep q_p and q_n apart
DRAWN_WIDTH = {"q_p": 1.5, "q_n": 1.5}
# wide tracks for the supply, the Q and I nodes and the tail, in lane order:
# the tail, a common-mode node, runs between q_p and q_n, so that the Q lanes
# are not neighbours
TRACK_WIDTH = {
    "vdd": 8.0, "vss": 8.0, "q_p": 3.6, "xint.tail": 1.5, "q_n": 3.6, "i_p": 1.0, "i_n": 1.0,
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

    # source bar below, drain bar on Metal2 across the fingers
    source_y = snap((SOURCE_BAR[0] + SOURCE_BAR[1]) / 2)
    canvas.box(METAL1, 0.15, SOURCE_BAR[0], slot - 0.15, SOURCE_BAR[1], cell)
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
    # because every column adds coupling on its way to the channel
    count = int(round(slot / PITCH))
    picks = sorted({round(k * (count - 1) / 4) for k in range(5)}) if count > 5 else range(count)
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
    (["tie"] + names("xint", "mt") + ["tie"]
     + names("xbank", "s1p s1n") + ["tie"] + names("xbank", "s2p s2n") + ["tie"]
     + names("xint", "mf") + ["tie"]
     + group_tokens("varactor0") + ["tie"] + group_tokens("varactor1") + ["tie"]
     + group_tokens("pair") + ["tie"] + group_tokens("varactor2") + ["tie"]
     + names("xint", "mx1 mx2 sx hqpn hqnn hgn hcn hf") + ["tie"]
     + names("xdet", "cigp cqgp cisn cqsn cisp cqsp cign cqgn"),
     names("xbank", "u1p u1n u2p u2n") + names("xint", "rxt rt")
     + names("xbank", "c1p c2p") + ["gap", "tie"]
     + names("xint", "mq1 mp1 hqpp hqnp hgp hcp mp2 mq2") + ["tie", "gap"]
     + names("xbank", "c2n c1n") + names("xint", "rs1 rs2")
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
    strip = layout.create_cell("ptap1", "SG13_dev", {"w": f"{lower_width:.3f}u", "l": "0.5u"})
    top.insert(db.CellInstArray(strip.cell_index(), db.Trans(0, um(-1.75))))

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
