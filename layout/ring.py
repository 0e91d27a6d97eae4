# -----------------------------------------------------------------------------
# ring.py : drawn ring, four stages and eight banks
# -----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "ring.gds"
PNG = ROOT / "layout" / "ring.png"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# -----------------------------------------------------------------------------
# Rules used, in um
# -----------------------------------------------------------------------------
CONTACT = 0.17
STRIP = 0.29
CONTACT_PITCH = 0.36
GATE_GAP = 0.22
BAR = 0.33
STRAP = 0.29
STRAP_PITCH = 0.6
STRAP_START = 0.45
ENDCAP = 0.15
VIA1 = 0.15
VIA2 = 0.2
VIA3 = 0.2
WIRE2 = 0.3
LANE = 0.4
LANE_PITCH = 1.2

# MIM units of one bank, smallest first, as spice/ring.sp
UNITS = (3.0, 4.095, 5.695, 7.985)
UNIT_GAP = 1.0
MIM_EDGE = 0.14

# Lowest bottom of each unit, smallest first. The switch rows and their rails were placed beside
# the first cut's larger units, so a smaller unit keeps its bottom there.
UNIT_FLOORS = (55.63, 50.26, 42.97, 33.0)

COLUMN = 25.4
MARGIN = 3.0
STAGES = 4
NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")

# Stages 0, 1, 3, 2 from the left, so that every node spans two columns at most
POSITIONS = {0: 0, 1: 1, 2: 3, 3: 2}


def snap(value):
    return round(value * 200) / 200


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
class Pen:
    """Draws in one column's coordinates, mirrored about its centre line when asked."""

    def __init__(self, cell, layout, origin=0.0, centre=None, mirror=False):
        self.cell, self.layout = cell, layout
        self.origin, self.centre, self.mirror = origin, centre, mirror

    def x(self, value):
        if self.mirror:
            value = 2 * self.centre - value
        return self.origin + value

    def box(self, layer, x1, y1, x2, y2):
        a, b = sorted((self.x(x1), self.x(x2)))
        y1, y2 = sorted((y1, y2))
        shape = db.DBox(snap(a), snap(y1), snap(b), snap(y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def mcon(pen, x, y):
    pen.square("mcon", x, y, CONTACT)


def via1(pen, x, y):
    pen.square("via1", x, y, VIA1)
    pen.box("met1", x - 0.16, y - 0.145, x + 0.16, y + 0.145)
    pen.box("met2", x - 0.15, y - 0.16, x + 0.15, y + 0.16)


def via2(pen, x, y):
    pen.square("via2", x, y, VIA2)
    pen.box("met2", x - 0.15, y - 0.185, x + 0.15, y + 0.185)
    pen.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def vertical(pen, x, y1, y2, layer="met2", width=WIRE2):
    pen.box(layer, x - width / 2, y1, x + width / 2, y2)


def tap_rail(pen, x1, x2, y, kind, contacts=True):
    """Substrate or well tap strip under a met1 rail centred at y, with mcons to it if asked."""
    implant = "psdm" if kind == "p" else "nsdm"
    pen.box("tap", x1, y - 0.2, x2, y + 0.2)
    pen.box(implant, x1 - 0.125, y - 0.325, x2 + 0.125, y + 0.325)
    pen.box("li", x1 + 0.05, y - 0.1, x2 - 0.05, y + 0.1)
    pen.box("met1", x1, y - 0.145, x2, y + 0.145)
    count = int((x2 - x1 - 0.4) / 1.0) + 1
    for k in range(count):
        x = x1 + 0.2 + k * 1.0 + 0.085
        pen.square("licon", x, y, CONTACT)
        if contacts:
            mcon(pen, x, y)


class Row:
    """One row of MOS fingers with shared diffusion, gate bars above and met1 straps below.

    `reach` widens a net's strap, or the bar of gate net g under the key ("bar", g), to the x
    values given, where vertical lines land.
    """

    def __init__(self, pen, x0, y0, kind, length, width, nets, gates, levels, lvt=False, reach=None):
        self.pen, self.x0, self.y0 = pen, x0, y0
        self.length, self.width = length, width
        self.pitch = length + STRIP
        self.x1 = x0 + STRIP + len(gates) * self.pitch
        self.levels = levels
        reach = reach or {}

        # diffusion and implants
        pen.box("diff", x0, y0, self.x1, y0 + width)
        pen.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, self.x1 + 0.125, y0 + width + 0.125)
        if lvt:
            pen.box("lvtn", x0 - 0.18, y0 - 0.18, self.x1 + 0.18, y0 + width + GATE_GAP + BAR + 0.18)

        # source and drain strips down to their straps
        count = max(1, int((width - 0.12 - CONTACT) / CONTACT_PITCH) + 1)
        span = (count - 1) * CONTACT_PITCH
        first = y0 + width / 2 - span / 2
        strips = {}
        for index, net in enumerate(nets):
            x = x0 + STRIP / 2 + index * self.pitch
            strips.setdefault(net, []).append(x)
            for k in range(count):
                pen.square("licon", x, first + k * CONTACT_PITCH, CONTACT)
            y = self.strap_y(net)
            pen.box("li", x - 0.085, y - 0.085, x + 0.085, first + span + 0.085 + 0.08)
            mcon(pen, x, y)
        for net in levels:
            xs = strips.get(net, []) + list(reach.get(net, ()))
            if xs:
                y = self.strap_y(net)
                left, right = min(xs) - 0.16, max(xs) + 0.16
                pen.box("met1", left, y - STRAP / 2, max(right, left + 0.4), y + STRAP / 2)

        # gates, grouped into bars by net
        self.bar_y = y0 + width + GATE_GAP + BAR / 2
        groups = []
        for index, net in enumerate(gates):
            x = x0 + STRIP + index * self.pitch
            pen.box("poly", x, y0 - ENDCAP, x + length, y0 + width + GATE_GAP)
            if groups and groups[-1][0] == net:
                groups[-1][2] = x + length
            else:
                groups.append([net, x, x + length])
        centres = []
        for net, left, right in groups:
            if right - left < 0.35:
                grow = (0.35 - (right - left)) / 2
                left, right = left - grow, right + grow
            pen.box("poly", left, y0 + width + GATE_GAP, right, y0 + width + GATE_GAP + BAR)
            x = (left + right) / 2
            centres.append(x)
            pen.square("licon", x, self.bar_y, CONTACT)
            pen.box("li", x - 0.095, self.bar_y - 0.175, x + 0.095, self.bar_y + 0.175)
            mcon(pen, x, self.bar_y)
            xs = [x] + list(reach.get(("bar", net), ()))
            pen.box("met1", min(xs) - 0.16, self.bar_y - STRAP / 2, max(xs) + 0.16, self.bar_y + STRAP / 2)
        pen.box("npc", min(centres) - 0.185, self.bar_y - 0.185, max(centres) + 0.185, self.bar_y + 0.185)

    def strap_y(self, net):
        return self.y0 - STRAP_START - STRAP_PITCH * self.levels.index(net)

    def top(self):
        return self.y0 + self.width + GATE_GAP + BAR



# -----------------------------------------------------------------------------
# Delay cell
# -----------------------------------------------------------------------------
# Vertical met2 lines of a column, as offsets from its centre line
# The load supplies stand well clear of the node lines, one each side, so both nodes see the same.
LINES = {"vdd": -3.0, "inp": -2.25, "outp": -1.5, "tail": 0.0, "vss": 0.75, "outn": 1.5, "inn": 2.25, "vdd_right": 3.0}
TAIL_Y = 7.8
INPUT_Y = 2.7
CROSS_Y = 17.5
DIODE_Y = 23.0
STAGE_TAP_Y = 30.2
STAGE_WELL = (15.3, 30.8)


def stage(pen, centre):
    line = {net: centre + offset for net, offset in LINES.items()}

    # tail, 16 fingers of 7 um
    width = STRIP + 16 * (0.5 + STRIP)
    nets = ["vss" if k % 2 == 0 else "tail" for k in range(17)]
    tail = Row(pen, centre - width / 2, TAIL_Y, "n", 0.5, 7.0, nets, ["vtail"] * 16, ["tail", "vss"],
               reach={"tail": [line["tail"]], "vss": [line["vss"]]})
    via1(pen, line["tail"], tail.strap_y("tail"))
    via1(pen, line["vss"], tail.strap_y("vss"))

    # input pair, 2 x 2 fingers of 3 um
    width = STRIP + 4 * (0.15 + STRIP)
    pair = Row(pen, centre - width / 2, INPUT_Y, "n", 0.15, 3.0, ["tail", "outn", "tail", "outp", "tail"],
               ["inp", "inp", "inn", "inn"], ["outn", "tail", "outp"], lvt=True,
               reach={"outn": [line["outn"]], "outp": [line["outp"]],
                      ("bar", "inp"): [line["inp"]], ("bar", "inn"): [line["inn"]]})
    for net in ("tail", "outn", "outp"):
        via1(pen, line[net], pair.strap_y(net))
    via1(pen, line["inp"], pair.bar_y)
    via1(pen, line["inn"], pair.bar_y)

    # cross-coupled loads, then the diode loads
    width = STRIP + 2 * (0.35 + STRIP)
    cross = Row(pen, centre - width / 2, CROSS_Y, "p", 0.35, 2.8, ["outn", "vdd", "outp"], ["outp", "outn"],
                ["outn", "vdd", "outp"],
                reach={"outn": [line["outn"]], "outp": [line["outp"]], "vdd": [line["vdd"], line["vdd_right"]],
                       ("bar", "outp"): [line["outp"]], ("bar", "outn"): [line["outn"]]})
    width = STRIP + 4 * (0.35 + STRIP)
    diode = Row(pen, centre - width / 2, DIODE_Y, "p", 0.35, 6.0, ["vdd", "outp", "vdd", "outn", "vdd"],
                ["outp", "outp", "outn", "outn"], ["outn", "vdd", "outp"],
                reach={"outn": [line["outn"]], "outp": [line["outp"]], "vdd": [line["vdd"], line["vdd_right"]],
                       ("bar", "outp"): [line["outp"]], ("bar", "outn"): [line["outn"]]})
    for drawn in (cross, diode):
        for net in ("outn", "outp", "vdd"):
            via1(pen, line[net], drawn.strap_y(net))
        via1(pen, line["vdd_right"], drawn.strap_y("vdd"))
        via1(pen, line["outp"], drawn.bar_y)
        via1(pen, line["outn"], drawn.bar_y)
    pen.box("lvtn", centre - 1.65, CROSS_Y - 0.18, centre + 1.65, diode.top() + 0.18)

    # local lines
    vertical(pen, line["vss"], 0.25, tail.strap_y("vss") + 0.16)
    via1(pen, line["vss"], 0.4)
    vertical(pen, line["tail"], tail.strap_y("tail") - 0.16, pair.strap_y("tail") + 0.16)
    for net in ("vdd", "vdd_right"):
        vertical(pen, line[net], cross.strap_y("vdd") - 0.16, STAGE_TAP_Y + 0.16)
        via1(pen, line[net], STAGE_TAP_Y)
    vertical(pen, line["inp"], -CHANNEL_BOTTOM, pair.bar_y + 0.16)
    vertical(pen, line["inn"], -CHANNEL_BOTTOM, pair.bar_y + 0.16)
    return line


# -----------------------------------------------------------------------------
# Band bank, drawn for the left half of a column and mirrored for the right
# -----------------------------------------------------------------------------
INNER_GAP = 1.5
ISLAND = 0.6

# The node is the bottom plate, one met3 sheet under the bank's four units, and each unit's top
# plate reaches its own switch and keeper through a short met4 strap to a met3 island beside it.
# Wire on a top plate sits in series with the open unit and loads band 0, so that side is kept
# short and away from ground. Below are the switch's width, fingers and the bottom of its
# diffusion, for each unit.
SWITCHES = {0: (1.0, 1, 58.4), 1: (2.0, 1, 52.8), 2: (2.0, 2, 45.3), 3: (2.0, 4, 34.9)}
KEEPER_GAP = 0.7


def unit_boxes(centre):
    """(left, bottom, size) of the four MIM units of the left bank, smallest first."""
    right = centre - INNER_GAP
    boxes = {}
    y = UNIT_FLOORS[3]
    for index in (3, 2, 1, 0):
        y = max(y, UNIT_FLOORS[index])
        boxes[index] = (right - UNITS[index], y, UNITS[index])
        y += UNITS[index] + UNIT_GAP
    return boxes


def rails(index):
    """y of the b, vss and vdd rails that serve unit `index` in every bank."""
    width, fingers, y0 = SWITCHES[index]
    return {f"b{index}": y0 + width + GATE_GAP + BAR / 2, "vss": y0 - STRAP_START - STRAP_PITCH,
            "vdd": y0 - STRAP_START - 3 * STRAP_PITCH}


def bank(pen, centre, node_line):
    boxes = unit_boxes(centre)
    right = centre - INNER_GAP + MIM_EDGE

    # bottom plates: one sheet, stepped to each unit's width, on the node line below
    above = None
    for index in (0, 1, 2, 3):
        left, bottom, size = boxes[index]
        top = above if above is not None else bottom + size + MIM_EDGE
        low = bottom - MIM_EDGE - (0.5 if index == 3 else 0.0)
        pen.box("met3", left - 0.45, low, right, top)
        above = bottom - MIM_EDGE
    via2(pen, node_line, boxes[3][1] - 0.3)

    for index, (left, bottom, size) in boxes.items():
        width, fingers, y0 = SWITCHES[index]
        gate = f"b{index}"
        level = rails(index)
        island = left - 1.4 - ISLAND / 2
        pad = left - 0.25

        # top plate, met4 strap to its island, down to the switch's drain strap
        pen.box("capm", left, bottom, left + size, bottom + size)
        k_y = y0 - STRAP_START
        for x in (left + 0.35, left + 0.75):
            pen.square("via3", x, k_y, VIA3)
        pen.box("met4", island - ISLAND / 2, k_y - 0.3, left + 0.95, k_y + 0.3)
        pen.box("met3", island - ISLAND / 2, k_y - 0.3, island + ISLAND / 2, k_y + 0.3)
        pen.square("via3", island - 0.1, k_y, VIA3)
        via2(pen, island + 0.1, k_y)
        via1(pen, island + 0.1, k_y)

        # switch from the top plate to vss, substrate tap under its sources
        x0 = island + 0.3
        nets = ["vss" if k % 2 == 0 else "k" for k in range(fingers + 1)]
        keeper_x0 = x0 + STRIP + fingers * (0.15 + STRIP) + KEEPER_GAP
        switch = Row(pen, x0, y0, "n", 0.15, width, nets, [gate] * fingers, ["k", "vss"],
                     reach={"k": [island + 0.1, keeper_x0 + STRIP / 2]})
        # The switch's source strips carry the tap's li to the rail, so the tap takes no mcon of its own.
        tap_rail(pen, x0, switch.x1, level["vss"], "p", contacts=False)

        # keeper from the node to the top plate, lvt pfet in its own well
        keeper = Row(pen, keeper_x0, y0, "p", 0.35, 0.42, ["k", "node"], [gate], ["k", None, "node"], lvt=True,
                     reach={"node": [pad]})
        tap_rail(pen, keeper_x0, keeper.x1, level["vdd"], "n")
        pen.box("nwell", keeper_x0 - 0.18, level["vdd"] - 0.38, keeper.x1 + 0.18, y0 + 0.42 + 0.18)
        jumper = keeper_x0 + STRIP + 0.175
        vertical(pen, jumper, keeper.bar_y - 0.16, level[gate] + 0.16)
        via1(pen, jumper, keeper.bar_y)
        via1(pen, jumper, level[gate])

        # keeper's drain up to the bottom plate
        via1(pen, pad, keeper.strap_y("node"))
        pen.square("via2", pad, keeper.strap_y("node"), VIA2)
        pen.box("met2", pad - 0.15, keeper.strap_y("node") - 0.185, pad + 0.15, keeper.strap_y("node") + 0.185)
    return boxes[3][1] - 0.3 + 0.185


# -----------------------------------------------------------------------------
# Channel of node lanes
# -----------------------------------------------------------------------------
CHANNEL_TOP = 1.4
CHANNEL_BOTTOM = CHANNEL_TOP + LANE_PITCH * len(NODES) + 0.5


def lane_y(node):
    return -CHANNEL_TOP - LANE_PITCH * NODES.index(node)


def stage_nodes(index):
    """(inp, inn, outp, outn) of one stage, as the ring's netlist wires it."""
    if index == 0:
        return "n3", "p3", "p0", "n0"
    return f"p{index - 1}", f"n{index - 1}", f"p{index}", f"n{index}"


# -----------------------------------------------------------------------------
# Ring
# -----------------------------------------------------------------------------
def draw(layout):
    top = layout.create_cell("ring")
    pen = Pen(top, layout)
    width = MARGIN + STAGES * COLUMN + MARGIN

    # rails, wells and implants across the block
    tap_rail(pen, MARGIN, width - MARGIN, 0.4, "p")
    tap_rail(pen, MARGIN, width - MARGIN, STAGE_TAP_Y, "n")
    pen.box("nwell", MARGIN - 0.5, STAGE_WELL[0], width - MARGIN + 0.5, STAGE_WELL[1])
    pen.box("psdm", MARGIN, CROSS_Y - 0.125, width - MARGIN, DIODE_Y + 6.125)
    for index in range(len(UNITS)):
        for net, y in rails(index).items():
            pen.box("met1", 0.5, y - STRAP / 2, width - 0.5, y + STRAP / 2)

    drops = []
    for index in range(STAGES):
        origin = MARGIN + POSITIONS[index] * COLUMN
        centre = COLUMN / 2
        column = Pen(top, layout, origin)
        line = stage(column, centre)
        for mirror in (False, True):
            half = Pen(top, layout, origin, centre, mirror)
            node_top = bank(half, centre, line["outp"])
            half.box("met2", line["outp"] - WIRE2 / 2, -CHANNEL_BOTTOM, line["outp"] + WIRE2 / 2, node_top)

        # drops to the lanes, each down to the channel's floor
        inp, inn, outp, outn = stage_nodes(index)
        for net, node in (("inp", inp), ("inn", inn), ("outp", outp), ("outn", outn)):
            drops.append((origin + line[net], node, net in ("outp", "outn")))

    # vtail across the tail gate bars
    bar = TAIL_Y + 7.0 + GATE_GAP + BAR / 2
    pen.box("met1", 0.3, bar - STRAP / 2, width - MARGIN, bar + STRAP / 2)

    # Node lanes of one length, each reaching both its drops. The phase buffers take each node at
    # the foot of its driving stage's drop, on the block's lower edge.
    spans = {node: [x for x, name, driver in drops if name == node] for node in NODES}
    length = max(max(xs) - min(xs) for xs in spans.values()) + 0.6
    for node, xs in spans.items():
        y = lane_y(node)
        start = max(MARGIN, min(min(xs) - 0.3, max(xs) + 0.3 - length))
        pen.box("met3", start, y - LANE / 2, start + length, y + LANE / 2)
    for x, node, driver in drops:
        via2(pen, x, lane_y(node))
        if driver:
            label(top, layout, "met2", node, x, -CHANNEL_BOTTOM + 0.2)

    # supply straps down the left edge
    supplies = {"vss": (1.0, [0.4] + [rails(index)["vss"] for index in range(len(UNITS))]),
                "vdd": (2.0, [STAGE_TAP_Y] + [rails(index)["vdd"] for index in range(len(UNITS))])}
    for name, (x, ys) in supplies.items():
        pen.box("met2", x - 0.3, min(ys) - 0.3, x + 0.3, max(ys) + 0.3)
        for y in ys:
            pen.box("met1", x - 0.3, y - 0.145, MARGIN + 0.2, y + 0.145)
            pen.square("via1", x, y, VIA1)
        label(top, layout, "met2", name, x, (min(ys) + max(ys)) / 2)
    label(top, layout, "met1", "vtail", 0.6, bar)
    for index in range(len(UNITS)):
        label(top, layout, "met1", f"b{index}", 0.6, rails(index)[f"b{index}"])

    bottom = -CHANNEL_BOTTOM - 0.5
    height = unit_boxes(COLUMN / 2)[0][1] + UNITS[0] + 1.0
    pen.box("boundary", 0, bottom, width, height)
    return top


def label(cell, layout, layer, text, x, y):
    cell.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    cell.shapes(layout.layer(*PINS[layer])).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


# -----------------------------------------------------------------------------
# Screenshot
# -----------------------------------------------------------------------------
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
SHOWN = ("nwell", "diff", "tap", "poly", "li", "met1", "met2", "met3", "capm", "met4")


def screenshot(path):
    """The drawn ring with the kit's layer colours, from KLayout's own view."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(LYP))
    shown = {LAYERS[name] for name in SHOWN}
    for layer in view.each_layer():
        if layer.source_layer >= 0:
            layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 900, 720)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    if "--png" in sys.argv:
        screenshot(PNG)
    print(f"wrote {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
