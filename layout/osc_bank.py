"""Oscillator bank layout"""

import math
import sys

import gdstk

LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "res": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
}
TEXT = {"li": 5, "met1": 5, "met2": 5, "met3": 5, "met4": 5}
PIN = 16
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, kind = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fill a box with as many square cuts as fit, centred."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (nx - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x = snap(left + i * pitch)
            y = snap(bottom + j * pitch)
            rect(cell, layer, x, y, x + size, y + size)


# cut sizes and spacings, and the margin kept from each cut to the metal around it
CUT = {
    "mcon": (0.17, 0.19, 0.06), "via": (0.15, 0.17, 0.09),
    "via2": (0.2, 0.2, 0.09), "via3": (0.2, 0.2, 0.1),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}


def stack(cell, bottom, top, x0, y0, x1, y1):
    """Vias from one metal to another over a box, with every metal between."""
    first, last = STACK.index(bottom), STACK.index(top)
    for index in range(first, last + 1):
        rect(cell, STACK[index], x0, y0, x1, y1)
    for index in range(first, last):
        name = CUT_ABOVE[STACK[index]]
        size, space, margin = CUT[name]
        cuts(cell, name, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)


def label(cell, metal, text, x, y):
    number = LAYER[metal][0]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=TEXT[metal]))


def pin(cell, metal, text, x0, y0, x1, y1):
    number = LAYER[metal][0]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=PIN))
    label(cell, metal, text, (x0 + x1) / 2, (y0 + y1) / 2)


# devices

def tap_block(cell, kind, x0, y0, x1, y1):
    """A contacted tap with li and met1 over it."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, "licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    rect(cell, "li", x0, y0, x1, y1)
    cuts(cell, "mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.17, 0.19)
    rect(cell, "met1", x0, y0, x1, y1)


def tap_ring(cell, x0, y0, x1, y1, kind):
    """A contacted tap ring of width 0.17 whose inner edge is the box given."""
    implant = "psdm" if kind == "p" else "nsdm"
    w = 0.17
    for box in ((x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
                (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)):
        rect(cell, "tap", *box)
        rect(cell, "li", *box)
    rect(cell, implant, x0 - w - 0.125, y0 - w - 0.125, x1 + w + 0.125, y0 + 0.125)
    rect(cell, implant, x0 - w - 0.125, y1 - 0.125, x1 + w + 0.125, y1 + w + 0.125)
    rect(cell, implant, x0 - w - 0.125, y0 + 0.125, x0 + 0.125, y1 - 0.125)
    rect(cell, implant, x1 - 0.125, y0 + 0.125, x1 + w + 0.125, y1 - 0.125)
    cuts(cell, "licon", x0 + 0.2, y0 - w, x1 - 0.2, y0, 0.17, 0.17)
    cuts(cell, "licon", x0 + 0.2, y1, x1 - 0.2, y1 + w, 0.17, 0.17)
    cuts(cell, "licon", x0 - w, y0 + 0.2, x0, y1 - 0.2, 0.17, 0.17)
    cuts(cell, "licon", x1, y0 + 0.2, x1 + w, y1 - 0.2, 0.17, 0.17)


def mos(name, width, fingers, length=0.15, kind="n", lvt=False, iso=False):
    """A MOS of equal fingers inside its own tap ring.

    Sources (even diffusion strips) meet in a met1 bus below the ring and drains
    in one above it. The gate leaves on met1 at the left, the bulk at the right.
    iso puts an n-channel device in its own p-well over deep n-well, ringed by
    an n-tap in n-well whose tie (port w) also leaves at the left.
    """
    cell = gdstk.Cell(name)
    sd = 0.33
    end = 0.31
    pitch = length + sd
    span = 2 * end + fingers * length + (fingers - 1) * sd
    gate1 = end + (fingers - 1) * pitch + length
    rect(cell, "diff", 0, 0, span, width)
    rect(cell, "nsdm" if kind == "n" else "psdm", -0.125, -0.125, span + 0.125, width + 0.125)

    # gates, their bar and its contacts
    bar0, bar1 = width + 0.15, width + 0.50
    for i in range(fingers):
        x = end + i * pitch
        rect(cell, "poly", x, -0.13, x + length, bar0 + 0.01)
    rect(cell, "poly", end - 0.09, bar0, gate1 + 0.09, bar1)
    cuts(cell, "licon", end, width + 0.25, gate1, width + 0.42, 0.17, 0.17)
    # Keep npc 0.1 past each gate licon (licon.15), which is wider than a lone gate
    npc0, npc1 = min(end, (end + gate1 - 0.17) / 2) - 0.1, max(gate1, (end + gate1 + 0.17) / 2) + 0.1
    rect(cell, "npc", npc0, width + 0.15, npc1, width + 0.52)
    rect(cell, "li", -0.75, width + 0.25, gate1 + 0.1, width + 0.42)
    rect(cell, "mcon", -0.72, width + 0.25, -0.55, width + 0.42)
    if lvt:
        rect(cell, "lvtn", end - 0.18, -0.18, gate1 + 0.18, width + 0.18)

    # source and drain strips
    count = int((width - 0.15 - 0.17) / 0.34 + 1e-6) + 1
    licon0 = (width - (count - 1) * 0.34 - 0.17) / 2
    li0, li1 = licon0 - 0.095, licon0 + (count - 1) * 0.34 + 0.17 + 0.095
    ring0, ring1 = -0.75, bar1 + 0.3
    left, right = -1.2, span + 0.35
    drains, sources = [], []
    for j in range(fingers + 1):
        if j == 0:
            x = end - 0.08 - 0.17
        elif j == fingers:
            x = span - end + 0.08
        else:
            x = end + j * pitch - sd / 2 - 0.085
        for k in range(count):
            y = licon0 + k * 0.34
            rect(cell, "licon", x, y, x + 0.17, y + 0.17)
        rect(cell, "li", x, li0, x + 0.17, li1)
        cuts(cell, "mcon", x, li0 + 0.06, x + 0.17, li1 - 0.06, 0.17, 0.19)
        if j % 2 == 0:
            rect(cell, "met1", x - 0.03, ring0 - 0.6, x + 0.2, li1)
            sources.append(x)
        else:
            rect(cell, "met1", x - 0.03, li0, x + 0.2, ring1 + 0.6)
            drains.append(x)

    # source and drain buses
    s_bus = (sources[0] - 0.03, ring0 - 1.2, sources[-1] + 0.2, ring0 - 0.6)
    d_bus = (drains[0] - 0.03, ring1 + 0.6, drains[-1] + 0.2, ring1 + 1.2)
    rect(cell, "met1", *s_bus)
    rect(cell, "met1", *d_bus)

    # tap ring and the bulk contact
    tap_ring(cell, left, ring0, right, ring1, "p" if kind == "n" else "n")
    middle = width / 2
    rect(cell, "mcon", right, middle - 0.085, right + 0.17, middle + 0.085)
    outer = [left - 0.17, ring0 - 0.17, right + 0.17, ring1 + 0.17]
    if kind == "p":
        outer = [outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18]
        rect(cell, "nwell", *outer)
    ports = {"s": s_bus, "d": d_bus}
    if iso:
        inner = (outer[0] - 0.6, outer[1] - 0.6, outer[2] + 0.6, outer[3] + 0.6)
        rect(cell, "dnwell", inner[0] - 1.03, inner[1] - 1.03, inner[2] + 1.03, inner[3] + 1.03)
        ring = 1.43
        for box in ((inner[0] - ring, inner[1] - ring, inner[2] + ring, inner[1]),
                    (inner[0] - ring, inner[3], inner[2] + ring, inner[3] + ring),
                    (inner[0] - ring, inner[1], inner[0], inner[3]),
                    (inner[2], inner[1], inner[2] + ring, inner[3])):
            rect(cell, "nwell", *box)
        tap_ring(cell, inner[0] - 0.63, inner[1] - 0.63, inner[2] + 0.63, inner[3] + 0.63, "n")
        outer = [inner[0] - ring, inner[1] - ring, inner[2] + ring, inner[3] + ring]
        tie = inner[0] - 0.63 - 0.17
        rect(cell, "mcon", tie, middle - 1.085, tie + 0.17, middle - 0.915)
        ports["w"] = (outer[0] - 0.6, middle - 1.145, outer[0] - 0.3, middle - 0.855)
        rect(cell, "met1", ports["w"][0], ports["w"][1], tie + 0.2, ports["w"][3])

    # gate and bulk stubs out past the outermost ring
    ports["g"] = (outer[0] - 0.6, width + 0.19, outer[0] - 0.3, width + 0.48)
    ports["b"] = (outer[2] + 0.3, middle - 0.145, outer[2] + 0.6, middle + 0.145)
    rect(cell, "met1", ports["g"][0], width + 0.19, -0.52, width + 0.48)
    rect(cell, "met1", right - 0.03, middle - 0.145, ports["b"][2], middle + 0.145)
    ports["outer"] = tuple(outer)
    return cell, ports


def resistor(name, width, length):
    """A res_high_po strip along y with its contact heads, 0.19 by 2.0 licons at 0.71 pitch."""
    cell = gdstk.Cell(name)
    head = 2.08
    rect(cell, "res", 0, 0, width, length)
    rect(cell, "poly", 0, -head, width, length + head)
    rect(cell, "rpm", -0.46, -head - 0.2, width + 0.46, length + head + 0.2)
    rect(cell, "psdm", -0.775, -head - 0.775, width + 0.775, length + head + 0.775)
    rect(cell, "npc", -0.095, -head - 0.095, width + 0.095, length + head + 0.095)
    count = max(1, int((width - 0.72) / 0.71 + 1e-6) + 1)
    first = (width - (count - 1) * 0.71 - 0.19) / 2
    for k in range(count):
        x = first + k * 0.71
        rect(cell, "licon", x, -2.0, x + 0.19, 0)
        rect(cell, "licon", x, length, x + 0.19, length + 2.0)
    rect(cell, "li", 0, -head, width, 0.08)
    rect(cell, "li", 0, length - 0.08, width, length + head)
    inset = 0.05 if width < 1 else 0.1
    ports = {}
    for key, y0, y1 in (("a", -2.05, 0.0), ("b", length, length + 2.05)):
        cuts(cell, "mcon", inset, y0 + 0.06, width - inset, y1 - 0.06, 0.17, 0.19)
        rect(cell, "met1", inset - 0.03 if width < 1 else inset, y0, width - inset + (0.03 if width < 1 else 0), y1)
        ports[key] = (inset - 0.03 if width < 1 else inset, y0, width - inset + (0.03 if width < 1 else 0), y1)
    return cell, ports


def mim(name, width, length):
    """A MIM of capm width by length, top plate on met4, bottom plate reached on met3 below it."""
    cell = gdstk.Cell(name)
    rect(cell, "capm", 0, 0, width, length)
    rect(cell, "met3", -0.2, -1.6, width + 0.2, length + 0.2)
    rect(cell, "met4", 0.2, 0.2, width - 0.2, length - 0.2)
    cuts(cell, "via3", 0.4, 0.4, width - 0.4, length - 0.4, 0.2, 0.2)
    ports = {
        "top": (0.2, 0.2, width - 0.2, length - 0.2),
        "bottom": (-0.2, -1.6, width + 0.2, -0.8),
    }
    return cell, ports


# placement

def moved(box, x, y, mirror=""):
    """A box of a cell placed at (x, y), mirrored in x, y or both first."""
    x0, y0, x1, y1 = box
    if "r" in mirror:
        x0, y0, x1, y1 = -y1, x0, -y0, x1
    if "x" in mirror:
        x0, x1 = -x1, -x0
    if "y" in mirror:
        y0, y1 = -y1, -y0
    return (x0 + x, y0 + y, x1 + x, y1 + y)


class Block:
    """A cell being drawn, with the device cells it places."""

    def __init__(self, library, name):
        self.library = library
        self.cell = gdstk.Cell(name)
        library.add(self.cell)

    def place(self, made, x, y, mirror=""):
        device, ports = made
        if device not in self.library.cells:
            self.library.add(device)
        rotation = math.pi if "x" in mirror else math.pi / 2 if "r" in mirror else 0
        reflect = ("x" in mirror) != ("y" in mirror)
        self.cell.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=rotation, x_reflection=reflect))
        return {key: moved(box, x, y, mirror) for key, box in ports.items()}

    def rect(self, layer, *box):
        rect(self.cell, layer, *box)

    def stack(self, bottom, top, *box):
        stack(self.cell, bottom, top, *box)


DEVICES = {}


def device(builder, name, *args, **kwargs):
    if name not in DEVICES:
        DEVICES[name] = builder(name, *args, **kwargs)
    return DEVICES[name]


# floorplan
# The tank buses run on met4 at y = +-BUS, three wide, core A's from the left
# edge and core B's from the right. Control and bias lines drop on met3 to a
# channel of met2 lines below the lower buses.

BUS = 21.0
CFA = 7.68
CFB = 8.28
CC = 9.66
BUS_WIDTH = 3.0
LINE = 0.6
CHANNEL = ["vdda", "vsd", "on0", "on1", "on2", "mode_on", "mode_b"]
CHANNEL_TOP = -BUS - BUS_WIDTH - 1.0
CHANNEL_PITCH = 1.4


def channel_y(net):
    top = CHANNEL_TOP - CHANNEL.index(net) * CHANNEL_PITCH
    return top - LINE, top


def drop(block, net, x0, y_top):
    """A met3 line from y_top down to its channel line, with the via2 there."""
    y0, y1 = channel_y(net)
    block.rect("met3", x0, y0, x0 + LINE, y_top)
    block.stack("met2", "met3", x0, y0, x0 + LINE, y1)


def channel_users(cell):
    """x spans of the met3 lines that already cross the channel."""
    flat = cell.copy(cell.name + "_flat")
    flat.flatten()
    low = channel_y(CHANNEL[-1])[0]
    spans = []
    for polygon in flat.polygons:
        if (polygon.layer, polygon.datatype) == LAYER["met3"]:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            if y0 < CHANNEL_TOP and y1 > low:
                spans.append((x0, x1))
    return spans


def free(spans, x, width=LINE, space=0.5):
    """The first x at or right of x where a line keeps its spacing from every span."""
    while any(x < right + space and x + width > left - space for left, right in spans):
        x += 0.1
    return snap(x)


def bank_column(library, core, bit, width, fingers, cap):
    """One bank bit of one core: two MIMs, their switch in deep n-well and its three bias resistors."""
    block = Block(library, f"bank_{core}{bit}")
    sx = 6.2
    switch = block.place(device(mos, f"bank_switch_{core}{bit}", width, fingers, iso=True), sx, -width / 2)
    span = switch["d"][2] - switch["d"][0]
    centre = (switch["s"][0] + switch["s"][2]) / 2

    # gate and deep n-well tie lines
    g = switch["g"]
    block.rect("met1", 1.3, g[1], g[2], g[3])
    block.stack("met1", "met3", 1.3, g[1] - 0.16, 1.3 + LINE, g[3] + 0.16)
    w = switch["w"]
    block.rect("met1", 0.0, w[1], w[2], w[3])
    block.stack("met1", "met3", 0.0, w[1] - 0.16, LINE, w[3] + 0.16)
    drop(block, f"on{bit}", 1.3, g[3] + 0.16)
    drop(block, "vdda", 0.0, w[3] + 0.16)

    # bank capacitors, bottom plates towards the switch
    outer = switch["outer"]
    bottom = outer[3] + 1.5
    upper = block.place(device(mim, f"bank_cap_{core}{bit}", cap, cap), centre - cap / 2, bottom)
    lower = block.place(device(mim, f"bank_cap_{core}{bit}", cap, cap), centre - cap / 2, -bottom, "y")
    block.rect("met4", upper["top"][0], upper["top"][3] - 0.1, upper["top"][2], BUS + 0.5)
    block.rect("met4", lower["top"][0], -BUS - 0.5, lower["top"][2], lower["top"][1] + 0.1)
    d, s = switch["d"], switch["s"]
    block.stack("met1", "met3", d[0], d[1], d[2], d[3])
    block.stack("met1", "met3", s[0], s[1], s[2], s[3])
    block.rect("met3", d[0], d[1], d[2], bottom)
    block.rect("met3", s[0], -bottom, s[2], s[3])

    # bias resistors: bulk, drain and source to vsd
    x = switch["b"][2] + 0.45
    pitch = 1.2
    bulk = block.place(device(resistor, "bias_res", 0.35, 20), x, -21.0)
    drain = block.place(device(resistor, "bias_res", 0.35, 20), x + pitch, -14.0)
    source = block.place(device(resistor, "bias_res", 0.35, 20), x + 2 * pitch, -6.0)
    b = switch["b"]
    block.rect("met1", b[0], b[1], bulk["b"][2], b[3])

    # drain and source nodes to their resistors on met2
    for head, strap, y in ((drain["b"], d, 7.0), (source["a"], s, -7.0)):
        block.stack("met1", "met2", head[0] - 0.2, y - 0.3, head[2] + 0.2, y + 0.3)
        block.stack("met2", "met3", strap[0], y - 0.3, strap[0] + LINE, y + 0.3)
        block.rect("met2", strap[0], y - 0.3, head[2] + 0.2, y + 0.3)

    # vsd line and the resistors' far heads
    vsd = x + 3 * pitch + 0.3
    top = source["b"]
    block.rect("met1", top[0], 14.5, vsd + LINE, 15.1)
    block.stack("met1", "met3", vsd, 14.5, vsd + LINE, 15.1)
    for head in (drain["a"], bulk["a"]):
        y = (head[1] + head[3]) / 2
        block.rect("met1", head[0], y - 0.3, vsd + LINE, y + 0.3)
        block.stack("met1", "met3", vsd, y - 0.3, vsd + LINE, y + 0.3)
    drop(block, "vsd", vsd, 15.1)
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    return block.cell, {"box": (x0, y0, x1, y1)}


def centre(library):
    """S1 and S2 of each side with their R_B, and the coupling capacitors Cc.

    The upper row (S1p, S2p) drains to a_p and the lower row (S1n, S2n) to a_n;
    their sources meet two tracks between the rows, b_p above and b_n below,
    which reach core B's buses through a spine at the right.
    """
    block = Block(library, "bank_centre")
    rows = 9.5
    track = (2.5, 4.0)
    spine = (59.0, 60.0)
    switch = device(mos, "mode_switch", 5, 12, lvt=True, iso=True)
    resistor_made = device(resistor, "bias_res", 0.35, 20)
    cc = device(mim, "coupling_cap", CC, CC)
    tracks = {"b_p": track, "b_n": (-track[1], -track[0])}
    for sx, gate_net, sources in ((19.5, "mode_on", ("b_p", "b_n")), (46.5, "mode_b", ("b_n", "b_p"))):
        for mirror, net in (("", sources[0]), ("y", sources[1])):
            sign = -1 if mirror else 1
            ports = block.place(switch, sx, sign * rows, mirror)

            # gate and tie lines to the channel
            g, w = ports["g"], ports["w"]
            block.rect("met1", sx - 4.9, g[1], g[2], g[3])
            block.stack("met1", "met3", sx - 4.9, g[1] - 0.16, sx - 4.9 + LINE, g[3] + 0.16)
            block.rect("met1", sx - 6.2, w[1], w[2], w[3])
            block.stack("met1", "met3", sx - 6.2, w[1] - 0.16, sx - 6.2 + LINE, w[3] + 0.16)
            if not mirror:
                drop(block, gate_net, sx - 4.9, g[3] + 0.16)
                drop(block, "vdda", sx - 6.2, w[3] + 0.16)

            # drain to its bus, source to its track
            d, s = ports["d"], ports["s"]
            block.stack("met1", "met4", *d)
            if mirror:
                block.rect("met4", d[0], -BUS - 0.5, d[2], d[3])
            else:
                block.rect("met4", d[0], d[1], d[2], BUS + 0.5)
            near = (s[0], s[0] + 1.0) if net == sources[0] and sx < 30 or (sx > 30 and not mirror) else (s[2] - 1.0, s[2])
            block.stack("met1", "met3", near[0], s[1], near[1], s[3])
            t = tracks[net]
            if mirror:
                block.rect("met3", near[0], s[1], near[1], t[1])
            else:
                block.rect("met3", near[0], t[0], near[1], s[3])
            block.stack("met3", "met4", near[0], t[0], near[1], t[1])

            # R_B from the bulk to the drain's bus
            rb = block.place(resistor_made, sx + 8.4, sign * 19.3 - (0.35 if mirror else 0), "r")
            b = ports["b"]
            head = rb["a"]
            if mirror:
                block.rect("met1", b[0], head[1], b[2], b[3])
            else:
                block.rect("met1", b[0], b[1], b[2], head[3])
            far = rb["b"]
            y = (far[1] + far[3]) / 2
            block.stack("met1", "met4", far[0] + 0.05, y - 0.33, far[0] + 1.65, y + 0.33)
            if mirror:
                block.rect("met4", far[0] + 0.05, -BUS - 0.5, far[0] + 1.65, y + 0.33)
            else:
                block.rect("met4", far[0] + 0.05, y - 0.33, far[0] + 1.65, BUS + 0.5)

    # coupling capacitors, bottom plates to core B's tracks
    for mirror, net in (("", "b_p"), ("y", "b_n")):
        sign = -1 if mirror else 1
        ports = block.place(cc, 1.0, sign * 7.5, mirror)
        top, bottom = ports["top"], ports["bottom"]
        if mirror:
            block.rect("met4", top[0], -BUS - 0.5, top[2], top[3] - 0.1)
        else:
            block.rect("met4", top[0], top[1] + 0.1, top[2], BUS + 0.5)
        t = tracks[net]
        y0, y1 = (bottom[1], t[0]) if mirror else (t[0], bottom[3])
        block.rect("met3", 1.0, min(y0, t[0]), 3.0, max(y1, t[1]))
        block.stack("met3", "met4", 1.0, t[0], 3.0, t[1])

    # tracks and spines
    for net, sign in (("b_p", 1), ("b_n", -1)):
        t = tracks[net]
        block.rect("met4", 0.8, t[0], spine[1], t[1])
        block.stack("met3", "met4", spine[0], t[0], spine[1], t[1])
        if sign > 0:
            block.rect("met3", spine[0], t[0], spine[1], BUS + 1.5)
            block.stack("met3", "met4", spine[0], BUS + 0.5, spine[1], BUS + 1.5)
        else:
            block.rect("met3", spine[0], -BUS - 1.5, spine[1], t[1])
            block.stack("met3", "met4", spine[0], -BUS - 1.5, spine[1], -BUS - 0.5)
    return block.cell, {"spine": (spine[0], -BUS, spine[1], BUS)}


def fixed_cap(library, name, size):
    """A fixed capacitor across one core's ends, top plate up to the upper bus."""
    block = Block(library, name)
    ports = block.place(device(mim, name + "_mim", size, size), 0, -size / 2)
    top, bottom = ports["top"], ports["bottom"]
    block.rect("met4", top[0], top[3] - 0.1, top[2], BUS + 0.5)
    block.stack("met3", "met4", bottom[0] + 0.4, bottom[1], bottom[2] - 0.4, bottom[3])
    block.rect("met4", bottom[0] + 0.4, -BUS - 0.5, bottom[2] - 0.4, bottom[3])
    return block.cell, {"box": (-0.2, -BUS, size + 0.2, BUS)}


# drivers, bias resistors and decoupling, below the channel

N_RAIL = -41.0
P_ROW = -45.5
INPUTS = {"mode": 0, "bank0": 1, "bank1": 2, "bank2": 3}
GATE_RESISTORS = -66.0
SWITCH_RESISTORS = -69.0
DECAP_TOP = -72.0
DECAP_GAP = 2.0


def input_y(net):
    top = P_ROW - 11.5 - INPUTS[net] * 1.4
    return top - LINE, top


def inverter(top, name, x, nmos, pmos, net_in, net_out, supply):
    """An inverter: NMOS over its PMOS, gates joined at the left, drains at the right."""
    n = top.place(nmos, x, N_RAIL)
    p = top.place(pmos, x, P_ROW, "y")

    # output line
    out = x + 3.0
    for bus in (n["d"], p["d"]):
        top.rect("met1", bus[0], bus[1], out + LINE, bus[3])
        top.stack("met1", "met3", out, bus[1], out + LINE, bus[3])
    drop(top, net_out, out, n["d"][3])
    top.rect("met3", out, DECAP_TOP + 1.4, out + LINE, n["d"][3])

    # gate join and its input
    join = x - 2.5
    bottom = input_y(net_in)[0] if net_in in INPUTS else p["g"][1]
    top.rect("met1", join, bottom, join + 0.3, n["g"][3])
    top.rect("met1", join, n["g"][1], n["g"][2], n["g"][3])
    top.rect("met1", join, p["g"][1], p["g"][2], p["g"][3])
    if net_in in INPUTS:
        y0, y1 = input_y(net_in)
        top.stack("met1", "met2", join - 0.15, y0, join + 0.45, y1)
        top.rect("met2", 0, y0, join + 0.45, y1)
    else:
        top.stack("met1", "met3", join - 0.15, n["g"][3] + 0.2, join + 0.45, n["g"][3] + 0.8)
        top.rect("met1", join, n["g"][3], join + 0.3, n["g"][3] + 0.8)
        drop(top, net_in, join - 0.15, n["g"][3] + 0.8)

    # sources and bulks to the rails
    for bus, bulk, sign in ((n["s"], n["b"], -1), (p["s"], p["b"], 1)):
        top.stack("met1", "met2", bus[0] - 0.2, bus[1], bus[2] + 0.2, bus[3])
        if sign < 0:
            top.rect("met1", bulk[0], bus[1], bulk[2], bulk[3])
        else:
            top.rect("met1", bulk[0], bulk[1], bulk[2], bus[3])
        top.stack("met1", "met2", bulk[0] - 0.15, bus[1], bulk[2] + 0.15, bus[3])
    return n, p


def mim_row(top, name, caps, x, y_top):
    """MIMs side by side on one met3 plate at vss, each returned with its top plate."""
    placed = []
    for net, size in caps:
        ports = top.place(device(mim, f"{name}_{size:g}".replace(".", "p"), size, size), x, y_top - size)
        placed.append((net, ports, (x, y_top - size, x + size, y_top)))
        x += size + DECAP_GAP
    lowest = min(box[1] for _, _, box in placed)
    top.rect("met3", placed[0][2][0] - 0.2, lowest - 1.6, placed[-1][2][2] + 0.2, y_top + 0.2)
    return placed


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/osc_bank.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = Block(library, "osc_bank")

    # core A: fixed capacitor and bank, from the left edge
    top.place(fixed_cap(library, "fixed_cap_a", CFA), 1.0, 0)
    x = 12.0
    for bit, (width, fingers, cap) in enumerate(((6, 4, 5.51), (6, 8, 7.78), (6, 16, 11.02))):
        column = bank_column(library, "a", bit, width, fingers, cap)
        top.place(column, x, 0)
        x += column[1]["box"][2] + 1.0

    # mode switches and coupling
    middle = top.place(centre(library), x, 0)
    a_end = middle["spine"][0] - 0.6
    x = middle["spine"][2] + 1.0

    # core B: bank mirrored, then its fixed capacitor
    for bit, (width, fingers, cap) in reversed(list(enumerate(((7, 4, 5.95), (7, 8, 8.37), (7, 16, 11.91))))):
        column = bank_column(library, "b", bit, width, fingers, cap)
        box = column[1]["box"]
        top.place(column, x + box[2] + 1.0, 0, "x")
        x += box[2] - box[0] + 2.0
    size = CFB
    top.place(fixed_cap(library, "fixed_cap_b", size), x + 1.0 + size, 0, "x")
    right = x + size + 2.2

    # tank buses and their ports
    for net, y0, x0, x1 in (("a_p", BUS, 0, a_end), ("a_n", -BUS - BUS_WIDTH, 0, a_end),
                            ("b_p", BUS, middle["spine"][0], right), ("b_n", -BUS - BUS_WIDTH, middle["spine"][0], right)):
        top.rect("met4", x0, y0, x1, y0 + BUS_WIDTH)
        edge = x0 if net.startswith("a") else x1 - 2.0
        pin(top.cell, "met4", net, edge, y0, edge + 2.0, y0 + BUS_WIDTH)

    # channel lines
    for net in CHANNEL:
        y0, y1 = channel_y(net)
        top.rect("met2", 0, y0, right, y1)
    pin(top.cell, "met2", "vdda", 0, *channel_y("vdda")[:1], 2.0, channel_y("vdda")[1])

    # decoupling: gate lines and vsd above, the gate rail's units below
    upper = mim_row(top, "decap", [("mode_b", 24.5), ("mode_on", 24.5), ("on0", 16.0), ("on1", 22.4),
                                   ("on2", 31.6), ("vsd", 45.0)], 2.0, DECAP_TOP)
    lower_top = DECAP_TOP - 45.0 - 2.6
    lower = mim_row(top, "decap", [("vgl", 31.5)] * 5, 2.0, lower_top)
    top.rect("met3", 1.8, lower_top, lower[-1][2][2] + 0.2, DECAP_TOP - 45.0 - 1.4)

    # gate line drivers, each over its decoupling capacitor
    # Their lines into the channel are moved right until they clear the tank's drops.
    spans = channel_users(top.cell)
    mode_n = device(mos, "driver_mode_n", 4, 2)
    mode_p = device(mos, "driver_mode_p", 8, 2, kind="p")
    bank_n = device(mos, "driver_bank_n", 4, 1)
    bank_p = device(mos, "driver_bank_p", 8, 1, kind="p")
    drivers = [("mode", "mode_b", mode_n, mode_p, "vgl"), ("mode_b", "mode_on", mode_n, mode_p, "vgl"),
               ("bank0", "on0", bank_n, bank_p, "vdda"), ("bank1", "on1", bank_n, bank_p, "vdda"),
               ("bank2", "on2", bank_n, bank_p, "vdda")]
    rails = {}
    for (net_in, net_out, nmos, pmos, supply), (net, cap, box) in zip(drivers, upper):
        x = box[0] + 6.0
        while free(spans, x + 3.0) != snap(x + 3.0) or free(spans, x - 2.65) != snap(x - 2.65):
            x += 0.1
        n, p = inverter(top, net_out, snap(x), nmos, pmos, net_in, net_out, supply)
        line = snap(x) + 3.0
        spans += [(line, line + LINE), (snap(x) - 2.65, snap(x) - 2.05)]
        y = cap["top"][3]
        top.rect("met4", line, y - 0.3, line + LINE, DECAP_TOP + 2.2)
        top.stack("met3", "met4", line, DECAP_TOP + 1.4, line + LINE, DECAP_TOP + 2.2)
        span = rails.setdefault(supply, [p["s"][0], p["s"][1], p["s"][2], p["s"][3]])
        span[2] = max(span[2], p["b"][2] + 0.15)
        rails.setdefault("vss", [n["s"][0], n["s"][1], n["s"][2], n["s"][3]])[2] = n["b"][2] + 0.15
    for box in rails.values():
        top.rect("met2", *box)
    for net in INPUTS:
        pin(top.cell, "met2", net, 0, input_y(net)[0], 2.0, input_y(net)[1])

    # gate rail divider and vsd divider
    xrgt = top.place(device(resistor, "gate_rail_top", 2.85, 3.2), 7.25, GATE_RESISTORS, "r")
    xrgb = top.place(device(resistor, "gate_rail_bottom", 2.85, 104.6), 117.45, GATE_RESISTORS, "r")
    xrsdt = top.place(device(resistor, "switch_bias_top", 0.35, 116), 120.05, SWITCH_RESISTORS, "r")
    xrsdb = top.place(device(resistor, "switch_bias_bottom", 0.35, 10.5), 136.15, SWITCH_RESISTORS, "r")
    top.rect("met1", xrgt["a"][0], xrgt["a"][1], xrgb["b"][2], xrgt["a"][3])
    top.rect("met1", xrsdt["a"][0], xrsdt["a"][1], xrsdb["b"][2], xrsdt["a"][3])

    # vdda to the dividers and the bank drivers' rail
    top.stack("met1", "met3", 2.5, xrgt["b"][1], 3.1, xrgt["b"][3])
    top.stack("met1", "met3", 2.5, xrsdt["b"][1] - 0.15, 3.1, xrsdt["b"][3] + 0.15)
    drop(top, "vdda", 2.5, xrsdt["b"][1])
    vdda = rails["vdda"]
    tie = free(spans, vdda[2] + 3.0)
    top.stack("met2", "met3", tie, vdda[1], tie + LINE, vdda[3])
    top.rect("met2", vdda[0], vdda[1], tie + LINE, vdda[3])
    drop(top, "vdda", tie, vdda[3])

    # vgl from the divider and the lower decoupling row
    vgl = rails["vgl"]
    top.rect("met2", 8.0, vgl[1], vgl[2], vgl[3])
    top.stack("met1", "met3", 8.0, xrgt["a"][1], 8.6, xrgt["a"][3])
    top.rect("met3", 8.0, xrgt["a"][1], 8.6, vgl[3])
    top.stack("met2", "met3", 8.0, vgl[1], 8.6, vgl[3])
    gap = upper[0][2][2] + DECAP_GAP / 2 - LINE / 2
    top.rect("met3", gap, DECAP_TOP + 1.4, gap + LINE, vgl[3])
    top.stack("met2", "met3", gap, vgl[1], gap + LINE, vgl[3])
    top.stack("met3", "met4", gap, DECAP_TOP + 1.4, gap + LINE, DECAP_TOP + 2.2)
    first, last = lower[0][1]["top"], lower[-1][1]["top"]
    top.rect("met4", first[0], first[1] + 2.0, last[2], first[1] + 3.0)
    for _, cap, _ in lower:
        top.rect("met4", cap["top"][0] + 2.0, cap["top"][1], cap["top"][0] + 3.0, cap["top"][3])
    top.rect("met4", gap, first[1] + 2.0, gap + LINE, DECAP_TOP + 2.2)

    # vsd from its divider and its decoupling
    junction = free(spans, xrsdt["a"][0])
    assert junction + LINE <= xrsdt["a"][2], "no room for the vsd divider's line"
    top.stack("met1", "met3", junction, xrsdt["a"][1] - 0.15, junction + LINE, xrsdt["a"][3] + 0.15)
    drop(top, "vsd", junction, xrsdt["a"][3] + 0.15)
    _, cap, box = upper[-1]
    strap = free(spans, box[0] + 1.0)
    top.rect("met4", strap, cap["top"][3] - 0.3, strap + LINE, DECAP_TOP + 2.2)
    top.stack("met3", "met4", strap, DECAP_TOP + 1.4, strap + LINE, DECAP_TOP + 2.2)
    drop(top, "vsd", strap, DECAP_TOP + 2.2)

    # vss: divider ends, rail, substrate and the decoupling plates
    vss = rails["vss"]
    vss[2] = xrsdb["a"][2] + 0.5
    top.rect("met2", *vss)
    for head in (xrgb["a"], xrsdb["a"]):
        mid = (head[0] + head[2]) / 2
        top.stack("met1", "met3", mid - 0.3, head[1] - 0.15, mid + 0.3, head[3] + 0.15)
        top.rect("met3", mid - 0.3, head[1] - 0.15, mid + 0.3, vss[3])
        top.stack("met2", "met3", mid - 0.3, vss[1], mid + 0.3, vss[3])
    pin(top.cell, "met2", "vss", vss[0], vss[1], vss[0] + 1.0, vss[3])
    plate = lower[0][2]
    tap_block(top.cell, "p", 0.0, plate[1] - 1.6, 1.2, plate[1] - 0.4)
    top.stack("met1", "met3", 0.0, plate[1] - 1.6, 1.2, plate[1] - 0.4)
    top.rect("met3", 0.0, plate[1] - 1.6, plate[0], plate[1] - 0.4)
    top.rect("met3", plate[0] - 0.2, plate[1] - 1.6, plate[0] + 1.0, DECAP_TOP)

    library.write_gds(out)
    print(f"osc_bank: wrote {out}")


if __name__ == "__main__":
    main()
