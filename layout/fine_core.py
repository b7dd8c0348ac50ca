import os
import sys
from pathlib import Path

import gdstk

# DEVICE SIZES
# name: (type, total W, L, instances, fingers per instance), W and L in um, as in
# spice/buffer_interstage.spice. A size change there is copied to its line here.
DEVICES = {
    "XMB": ("pmos", 28, 4, 1, 2),
    "XSB": ("pmos", 10, 1, 1, 1),
    "XPU": ("pmos", 2, 1, 1, 1),
    "XMC": ("pmos", 28, 4, 1, 2),
    "XCB": ("nmos", 2.5, 10, 1, 1),
    "XMT": ("pmos", 448, 4, 1, 16),
    "XM1": ("pmos", 1000, 2, 8, 4),  # XM1a to XM1h
    "XM2": ("pmos", 1000, 2, 8, 4),  # XM2a to XM2h
    "XM3": ("nmos", 32, 10, 2, 1),
    "XM4": ("nmos", 32, 10, 2, 1),
    "XM3C": ("nmos", 88, 1, 1, 4),
    "XM4C": ("nmos", 88, 1, 1, 4),
    "XM5": ("nmos", 48, 2, 1, 4),
    "XM7": ("nmos", 8, 10, 1, 1),
    "XM8": ("pmos", 56, 4, 1, 4),
    "XM9": ("pmos", 448, 4, 1, 16),
    "XP9": ("pmos", 2, 1, 1, 1),
    "XND": ("nmos", 1, 1, 1, 1),
    "XNO": ("nmos", 1, 1, 1, 1),
    "XNC": ("nmos", 1, 1, 1, 1),
    "XNS": ("nmos", 1, 1, 1, 1),
    "XNP": ("nmos", 2, 1, 1, 1),
}
CAPACITOR = (120, 120, 3)  # XCC w and l, drawn as parts side by side under the MIM.g area
STRING_UNIT = (2, 7.45)  # rppd w and l, spice/fine_string.spice
STRING_UNITS = 32

# CONNECTIONS
# Drain, gate and source. PMOS bodies go to avdd through the well and NMOS bodies
# to vss. In fine_core inn and out are one node (n0 or n32), but they are drawn
# apart and meet only at the string end, so that the feedback gates sense the
# string on a wire that carries no current.
NETS = {
    "XMB": ("pb", "pb", "avdd"),
    "XSB": ("pb", "enb", "ibias"),
    "XPU": ("pb", "en", "avdd"),
    "XMC": ("vcn", "pb", "avdd"),
    "XCB": ("vcn", "vcn", "vss"),
    "XMT": ("tail", "pb", "avdd"),
    "XM1": ("n1", "inp", "tail"),
    "XM2": ("dm", "inn", "tail"),
    "XM3": ("sm", "dm", "vss"),
    "XM4": ("s1", "dm", "vss"),
    "XM3C": ("dm", "vcn", "sm"),
    "XM4C": ("n1", "vcn", "s1"),
    "XM5": ("out", "n1", "vss"),
    "XM7": ("g7", "dm", "vss"),
    "XM8": ("g7", "g7", "avdd"),
    "XM9": ("out", "g7", "avdd"),
    "XP9": ("g7", "en", "avdd"),
    "XND": ("dm", "enb", "vss"),
    "XNO": ("n1", "enb", "vss"),
    "XNC": ("vcn", "enb", "vss"),
    "XNS": ("s1", "enb", "vss"),
    "XNP": ("out", "enb", "inp"),
}
CAPACITOR_NETS = ("s1", "out")  # top plate first

# FLOOR PLAN
# Rows from the top of a buffer. D is a dummy copy of its row's unit.
PAIR_ROW = ["D"] + ["XM1", "XM2", "XM2", "XM1"] * 4 + ["D"]
PMOS_ROW = ["XMT", "XMB", "XSB", "XPU", "XMC", "XM8", "XP9", "XM9"]
NMOS_ROW = ["D", "XM3", "XM4", "XM4", "XM3", "D", "XM3C", "XM4C", "XM7", "XCB", "XND", "XNO", "XNC", "XNS", "XNP", "XM5"]
PAIR_TRACKS = ["avdd", "n1", "inp", "inn", "dm", "tail"]  # mirror-symmetric about inp and inn
STRAP = ("out", "XM9", "XM5")  # net, and the devices it joins across the NMOS row
PORTS = ["inp", "ibias", "en", "enb", "avdd", "vss"]  # reach the bottom channel
SHARED = ["avdd", "vss", "en", "enb"]  # joined between the two buffers
TOP_PORTS = {"even": {"inp": "ineven", "ibias": "ib_even"}, "odd": {"inp": "inodd", "ibias": "ib_odd"}}

# LAYERS
GATPOLY, CONT, METAL1, NWELL, TGO = (5, 0), (6, 0), (8, 0), (31, 0), (44, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METALS = [None, METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [None, VIA1, VIA2, VIA3, VIA4]

# RULES AND PITCHES
# Wires stay under the wide-metal widths (0.3 um on Metal1, 0.39 um above), so
# the ordinary spacings hold between them.
GRID = 0.005
GAP = 1.0  # between devices in a row
WIRE = 0.3
TRACK_PITCH = 0.8
TRUNK_PITCH = 1.0
VIA = 0.19
VIA_PITCH = 0.41  # doubled vias, at the 0.22 um via spacing
STRAP_WIDTH = 2.0  # Metal5, XM9 to XM5
PAD = 0.39  # via landing, above the 0.144 um2 minimum area
TAP_X = -1.5  # tie connections, left of every row
TRUNK_X = -4.0  # first trunk, further ones to the left
STRING_PITCH = 3.0
CORE_GAP = 6.0  # between a buffer and the string

sys.path[:0] = [
    os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python"),
    os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python/pycell4klayout-api/source/python"),
]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

PCELL_LAYOUT = pya.Layout()
PCELL_LAYOUT.dbu = 0.001
LIBRARY = gdstk.Library("fine_core", unit=1e-6, precision=1e-9)
PCELLS = {}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, bottom, top):
    """Vias and landing pads from metal level bottom to top at one point."""
    for level in range(bottom, top):
        square(cell, VIAS[level], x, y, VIA)
    for level in range(bottom, top + 1):
        square(cell, METALS[level], x, y, PAD)


def label(cell, name, layer, x0, y0, x1, y1):
    rect(cell, (layer[0], 2), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=2))


def pcell(name, params, rotate=False):
    """The kit's PCell, made one at a time by KLayout, copied into a gdstk cell."""
    key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
    key += "_r90" if rotate else ""
    if key not in PCELLS:
        source = PCELL_LAYOUT.create_cell(name, "SG13_dev", params)
        transform = pya.Trans(pya.Trans.R90) if rotate else pya.Trans()
        cell = gdstk.Cell(key)
        for index in PCELL_LAYOUT.layer_indexes():
            info = PCELL_LAYOUT.get_info(index)
            region = pya.Region(source.begin_shapes_rec(index)).transformed(transform)
            for polygon in region.each():
                points = [(p.x / 1000, p.y / 1000) for p in polygon.to_simple_polygon().each_point()]
                cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
        LIBRARY.add(cell)
        PCELLS[key] = cell
    return PCELLS[key]


# STRING

def draw_string(cell, x0, y0):
    """The 32 units and two end dummies in a row, wired as a serpentine; returns the
    Metal1 points of n0 and n32 (feed and sense) and of the substrate tie."""
    width, length = STRING_UNIT
    unit = pcell("rppd", {"w": f"{width:g}u", "l": f"{length:g}u"})
    bottom = (y0 - 0.43, y0 - 0.13)
    top = (y0 + length + 0.13, y0 + length + 0.43)
    for position in range(STRING_UNITS + 2):
        cell.add(gdstk.Reference(unit, (x0 + position * STRING_PITCH, y0)))

    # n(k) joins units k-1 and k at their top ends for odd k, at the bottom for even k
    for node in range(1, STRING_UNITS):
        ends = top if node % 2 else bottom
        left = x0 + node * STRING_PITCH + 0.02
        right = x0 + (node + 1) * STRING_PITCH + width - 0.02
        rect(cell, METAL1, left, ends[0], right, ends[1])
        label(cell, f"n{node}", METAL1, left + width, ends[0], right - width, ends[1])

    # end nodes, each with its dummy shorted across
    last = (STRING_UNITS + 1) * STRING_PITCH
    points = {}
    for node, dummy_x, unit_x, side in ((0, 0.0, STRING_PITCH, -1), (STRING_UNITS, last, last - STRING_PITCH, 1)):
        outer = x0 + (dummy_x - 1.5 if side < 0 else dummy_x + width + 1.5)
        rect(cell, METAL1, min(outer, x0 + unit_x), bottom[0], max(outer, x0 + unit_x + width), bottom[1])
        rect(cell, METAL1, min(outer, x0 + dummy_x), top[0], max(outer, x0 + dummy_x + width), top[1])
        rect(cell, METAL1, outer - 0.15, bottom[0], outer + 0.15, top[1])
        points[f"n{node}"] = (outer, sum(bottom) / 2)
        points[f"n{node}_sense"] = (outer, sum(top) / 2)

    # substrate tie under the row
    tie = pcell("ptap1", {"w": "1u", "l": f"{last + width:g}u"}, rotate=True)
    cell.add(gdstk.Reference(tie, (x0 + last + width, y0 - 3.0)))
    points["vss"] = (x0 + last / 2 + width / 2, y0 - 2.5)
    return points


# BUFFER

class Device:
    """One drawn transistor with its gate bar and its source and drain bars."""

    def __init__(self, kind, width, length, fingers, nets):
        self.kind, self.length, self.fingers, self.nets = kind, length, fingers, nets
        self.finger = width / fingers
        assert abs(self.finger * 100 - round(self.finger * 100)) < 1e-6, f"{width} um in {fingers}: finger off the 10 nm grid"
        self.cell = pcell("pmosHV" if kind == "pmos" else "nmosHV",
                          {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
        self.width = fingers * (length + 0.38) + 0.3
        self.height = self.finger

    def draw(self, cell, x, y, doubled=()):
        """Places the Activ's lower left corner at (x, y); returns the Via2 points of each
        net, two for a net in doubled."""
        cell.add(gdstk.Reference(self.cell, (x, y)))
        pitch = self.length + 0.38
        stripes = [x + 0.15 + i * pitch for i in range(self.fingers + 1)]
        top = y + self.height
        gate_end = x + 0.34 + (self.fingers - 1) * pitch + self.length
        drain, gate, source = self.nets
        exits = {}

        # gate bar across the finger ends
        rect(cell, GATPOLY, x + 0.34, top + 0.1, gate_end, top + 0.7)
        for i in range(self.fingers):
            square(cell, CONT, x + 0.34 + i * pitch + self.length / 2, top + 0.4, 0.16)
        rect(cell, METAL1, x + 0.34, top + 0.27, gate_end, top + 0.53)
        gate_x = (stripes[0] + stripes[1]) / 2
        via_stack(cell, gate_x, top + 0.4, 1, 2)
        square(cell, VIA2, gate_x, top + 0.4, VIA)
        exits.setdefault(gate, []).append((gate_x, top + 0.4))

        # source and drain bars on Metal2
        for index, net in ((0, source), (1, drain)):
            if self.fingers == 1 or source == drain:
                level = y + self.height / 2
            else:
                level = y + (0.3 if index == 0 else 0.7) * self.height
            own = stripes[index::2]
            for stripe in own:
                rect(cell, METAL1, stripe - 0.125, level - 0.195, stripe + 0.125, level + 0.195)
                square(cell, VIA1, stripe, level, VIA)
            rect(cell, METAL2, own[0] - PAD / 2, level - PAD / 2, own[-1] + PAD / 2, level + PAD / 2)
            for stripe in own[:2 if net in doubled else 1]:
                square(cell, VIA2, stripe, level, VIA)
                exits.setdefault(net, []).append((stripe, level))
        return exits


def devices(name):
    """The drawn instances of one netlist device."""
    kind, width, length, instances, fingers = DEVICES[name]
    return [Device(kind, width / instances, length, fingers, NETS[name]) for _ in range(instances)]


def row_devices(names, dummy_of):
    """A row in order, with dummies (D) the size of one unit of dummy_of."""
    kind, width, length, instances, fingers = DEVICES[dummy_of]
    rail = "avdd" if kind == "pmos" else "vss"
    queue = {name: devices(name) for name in set(names) if name != "D"}
    placed = []
    for name in names:
        if name == "D":
            placed.append(Device(kind, width / instances, length, fingers, (rail, rail, rail)))
        else:
            placed.append(queue[name].pop())
    assert not any(queue.values()), "a row leaves instances out"
    return placed


def tie(cell, kind, x0, x1, y):
    """A 1 um wide well or substrate tie from x0 to x1, lower edge at y; returns its exit."""
    length = snap(x1 - x0)
    strip = pcell("ntap1" if kind == "pmos" else "ptap1", {"w": "1u", "l": f"{length:g}u"}, rotate=True)
    cell.add(gdstk.Reference(strip, (x0 + length, y)))
    via_stack(cell, TAP_X, y + 0.5, 1, 2)
    square(cell, VIA2, TAP_X, y + 0.5, VIA)
    return (TAP_X, y + 0.5)


def buffer_cell():
    """One interstage buffer, drawn as the even one; the odd one is its mirror image."""
    cell = gdstk.Cell("buffer_interstage")
    assert set(DEVICES) == set(PAIR_ROW + PMOS_ROW + NMOS_ROW) - {"D"}, "a device is in no row"
    rows = [("pmos", PAIR_ROW, row_devices(PAIR_ROW, "XM1")),
            ("pmos", PMOS_ROW, row_devices(PMOS_ROW, "XMT")),
            ("nmos", NMOS_ROW, row_devices(NMOS_ROW, "XM3"))]
    right = max(sum(d.width + GAP for d in row) for _, _, row in rows) - GAP
    edge = right + 2.0
    channels = []  # {net: (y, [x, ...])}
    strap_exits = []
    y = 0.0
    well = []

    # DEVICE ROWS AND THEIR CHANNELS
    for kind, names, row in rows:
        rail = "avdd" if kind == "pmos" else "vss"
        height = max(d.height for d in row)
        exits = {rail: [tie(cell, kind, -2.0, edge, y - 1.0)]}
        row_bottom = y - 3.0 - height
        x = 0.0
        for name, device in zip(names, row):
            strapped = name in STRAP[1:]
            for net, points in device.draw(cell, x, row_bottom, STRAP[:1] if strapped else ()).items():
                exits.setdefault(net, []).extend(points)
                if strapped and net == STRAP[0]:
                    strap_exits.extend(px for px, _ in points)
            x += device.width + GAP
        exits[rail].append(tie(cell, kind, -2.0, edge, row_bottom - 2.5))
        if kind == "pmos":
            well.extend([y + 1.0, row_bottom - 2.5 - 1.0])
        y = row_bottom - 4.0

        order = PAIR_TRACKS if names is PAIR_ROW else sorted(exits)
        assert sorted(order) == sorted(exits), "the pair channel's track list does not match its nets"
        channel = {}
        for index, net in enumerate(order):
            track_y = y - index * TRACK_PITCH
            for px, py in exits[net]:
                rect(cell, METAL3, px - WIRE / 2, track_y - 0.2, px + WIRE / 2, py + 0.2)
                square(cell, VIA3, px, track_y, VIA)
            channel[net] = (track_y, [px for px, _ in exits[net]] + ([edge] if net == "inn" else []))
        channels.append(channel)
        y -= len(exits) * TRACK_PITCH + 1.5
        if kind == "nmos":
            rect(cell, TGO, -3.0, 1.0, edge + 1.0, row_bottom - 2.5 - 1.0)
    rect(cell, NWELL, -3.0, max(well), edge + 1.0, min(well))

    # OUTPUT STRAP
    # XM9 reaches XM5 on wide Metal5 with doubled vias at each end, so the output
    # stage's current stays off the out trunk and the string feed.
    net = STRAP[0]
    strap_x = sum(strap_exits) / len(strap_exits)
    for channel in channels[1:3]:
        track_y, xs = channel[net]
        for offset in (-VIA_PITCH / 2, VIA_PITCH / 2):
            square(cell, VIA4, strap_x + offset, track_y, VIA)
            xs.append(strap_x + offset)
    rect(cell, METAL5, strap_x - STRAP_WIDTH / 2, channels[2][net][0] - WIRE / 2,
         strap_x + STRAP_WIDTH / 2, channels[1][net][0] + WIRE / 2)

    # COMPENSATION CAPACITOR
    # The top plate leaves on TopMetal1 and comes down to Metal5 clear of the bottom plate.
    width, length, parts = CAPACITOR
    part = width / parts
    plate_y = y - 2.0 - length
    cap_exits = {net: [] for net in CAPACITOR_NETS}
    for index in range(parts):
        x = index * (part + 3.0)
        cell.add(gdstk.Reference(pcell("cmim", {"w": f"{part:g}u", "l": f"{length:g}u"}), (x, plate_y)))
        top_x, bottom_x = x + part * 0.75, x + part * 0.25
        rect(cell, TOPMETAL1, top_x - 0.82, plate_y + 1.0, top_x + 0.82, plate_y - 4.0)
        square(cell, TOPVIA1, top_x, plate_y - 3.2, 0.42)
        square(cell, METAL5, top_x, plate_y - 3.2, 0.62)
        cap_exits[CAPACITOR_NETS[0]].append((top_x, plate_y - 3.2))
        cap_exits[CAPACITOR_NETS[1]].append((bottom_x, plate_y - 0.6))
    y = plate_y - 6.0
    channel = {}
    for index, net in enumerate(sorted(set(CAPACITOR_NETS) | set(PORTS))):
        track_y = y - index * TRACK_PITCH
        xs = []
        for px, py in cap_exits.get(net, []):
            rect(cell, METAL5, px - WIRE / 2, track_y - 0.2, px + WIRE / 2, py + 0.2)
            square(cell, VIA4, px, track_y, VIA)
            xs.append(px)
        if net in SHARED:
            xs.append(edge)
        channel[net] = (track_y, xs)
    channels.append(channel)

    # TRUNKS
    # A net that appears in more than one channel is joined by a Metal5 trunk on the left.
    nets = sorted({net for channel in channels for net in channel})
    trunks = [net for net in nets if sum(net in channel for channel in channels) > 1]
    trunk_x = {net: TRUNK_X - index * TRUNK_PITCH for index, net in enumerate(trunks)}
    for channel in channels:
        for net, (track_y, xs) in channel.items():
            if net in trunk_x:
                xs = xs + [trunk_x[net]]
                square(cell, VIA4, trunk_x[net], track_y, VIA)
            if net == "out" and channel is channels[2]:
                xs = xs + [edge]
            rect(cell, METAL4, min(xs) - 0.2, track_y - WIRE / 2, max(xs) + 0.2, track_y + WIRE / 2)
    for net, x in trunk_x.items():
        levels = [channel[net][0] for channel in channels if net in channel]
        rect(cell, METAL5, x - WIRE / 2, min(levels) - 0.2, x + WIRE / 2, max(levels) + 0.2)

    LIBRARY.add(cell)
    return cell, {"edge": edge, "out": channels[2]["out"][0], "inn": channels[0]["inn"][0],
                  "ports": {net: channels[3][net][0] for net in PORTS},
                  "trunks": trunk_x}


# TOP

def fine_core():
    top = gdstk.Cell("fine_core")
    buffer, info = buffer_cell()
    edge, out_y = info["edge"], info["out"]

    # even buffer on the left, odd buffer mirrored on the right
    string_x = edge + CORE_GAP + 1.5
    string_y = out_y + 6.0
    points = draw_string(top, string_x, string_y)
    odd_origin = points[f"n{STRING_UNITS}"][0] + CORE_GAP + edge
    top.add(gdstk.Reference(buffer, (0, 0)))
    top.add(gdstk.Reference(buffer, (odd_origin, 0), rotation=3.141592653589793, x_reflection=True))

    # string ends to the buffer outputs, and their sense wires to the feedback gates
    inn_y = info["inn"]
    for node, side_edge in (("n0", edge), (f"n{STRING_UNITS}", odd_origin - edge)):
        x, y = points[node]
        via_stack(top, x, y, 1, 3)
        rect(top, METAL3, x - WIRE / 2, out_y - 0.2, x + WIRE / 2, y + 0.2)
        square(top, VIA3, x, out_y, VIA)
        rect(top, METAL4, min(x, side_edge) - 0.2, out_y - WIRE / 2, max(x, side_edge) + 0.2, out_y + WIRE / 2)
        label(top, node, METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

        x, y = points[f"{node}_sense"]
        via_stack(top, x, y, 1, 5)
        rect(top, METAL5, x - WIRE / 2, y - 0.2, x + WIRE / 2, inn_y + 0.2)
        square(top, VIA4, x, inn_y, VIA)
        rect(top, METAL4, min(x, side_edge) - 0.2, inn_y - WIRE / 2, max(x, side_edge) + 0.2, inn_y + WIRE / 2)

    # string tie to vss
    x, y = points["vss"]
    vss_y = info["ports"]["vss"]
    via_stack(top, x, y, 1, 3)
    rect(top, METAL3, x - WIRE / 2, vss_y - 0.2, x + WIRE / 2, y + 0.2)
    square(top, VIA3, x, vss_y, VIA)

    # shared rails and controls across the middle, and the ports of each buffer
    for net in SHARED:
        track_y = info["ports"][net]
        rect(top, METAL4, edge, track_y - WIRE / 2, odd_origin - edge, track_y + WIRE / 2)
        label(top, net, METAL4, edge + 1.0, track_y - WIRE / 2, edge + 3.0, track_y + WIRE / 2)
    for side, origin, sign in (("even", 0.0, 1), ("odd", odd_origin, -1)):
        for net, name in TOP_PORTS[side].items():
            track_y = info["ports"][net]
            x = origin + sign * info["trunks"][net]
            x0, x1 = sorted((x, x + sign * 3.0))
            rect(top, METAL4, x0, track_y - WIRE / 2, x1, track_y + WIRE / 2)
            label(top, name, METAL4, x0, track_y - WIRE / 2, x1, track_y + WIRE / 2)
    LIBRARY.add(top)
    return top


# MAIN

def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/fine_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    fine_core()
    LIBRARY.write_gds(out)


if __name__ == "__main__":
    main()
