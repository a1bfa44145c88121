#!/usr/bin/env python3
"""Layout of the TIA pair and the post-amplifier"""

import argparse
import os
import re
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "nwell": (31, 0), "label": (8, 25),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]

VIA = 0.19
PAD = 0.40
WIRE = 0.30
GRID = 0.005
ROW_PITCH = 3.2


# Read the sizes from the schematic

class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def size(self, key):
        return number(self.params[key]) * 1e6

    @property
    def fingers(self):
        return int(float(self.params.get("ng", "1")))


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value '{text}'")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subcircuits(path):
    lines = []
    for raw in open(path).read().splitlines()[1:]:
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subcircuits, current = {}, None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = subcircuits[fields[1].lower()] = {"ports": fields[2:], "devices": {}}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            params = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            positional = [field for field in fields[1:] if "=" not in field]
            current["devices"][keyword] = Device(keyword, positional[:-1], positional[-1].lower(), params)
    return subcircuits


# Geometry

def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(pya.DBox(x1, y1, x2, y2))

    def hwire(self, layer, x1, x2, y, width=WIRE):
        x1, x2 = sorted((x1, x2))
        self.box(layer, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE):
        y1, y2 = sorted((y1, y2))
        self.box(layer, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)

    def via(self, x, y, bottom, top, bottom_pad=True, top_pad=True):
        """Vias from one metal to another, with a pad on each level and none at an end that is turned off."""
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high):
            self.box(VIAS[level], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        for level in range(low, high + 1):
            if (level == low and not bottom_pad) or (level == high and not top_pad):
                continue
            self.box(METALS[level], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def label(self, text, x, y):
        self.cell.shapes(self.index["label"]).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))

    def pcell(self, name, params, trans):
        cell = self.layout.create_cell(name, LIBRARY, params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def shapes_of(self, cell, layer, trans):
        found = []
        for shape in cell.each_shape(self.layout.layer(*LAYERS[layer])):
            if shape.is_box() or shape.is_polygon():
                found.append(shape.dbbox().transformed(trans))
        return found


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((x1, x2))
        self.y1, self.y2 = sorted((y1, y2))

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def moved(self, trans):
        box = pya.DBox(self.x1, self.y1, self.x2, self.y2).transformed(trans)
        return Box(box.left, box.bottom, box.right, box.top)


# Transistors

class Transistor:
    """One MOS PCell with its source bus, drain bus and gate bar, in a cell of its own.

    The source bus is Metal1 below the active area, the drain bus Metal2 over its middle and
    the gate bar Metal1 above the fingers. A dummy has every strip and its gate on the source bus.
    """

    def __init__(self, layout, kind, width, length, fingers, name, dummy=False):
        self.cell = layout.create_cell(name)
        canvas = Canvas(layout, self.cell)
        params = {"w": f"{width:.4g}u", "l": f"{length:.4g}u", "ng": str(fingers)}
        device = canvas.pcell(kind, params, pya.DTrans())

        # strips and fingers as drawn by the PCell
        strips = sorted((box for box in canvas.shapes_of(device, "metal1", pya.DTrans())), key=lambda b: b.left)
        strips = [box for index, box in enumerate(strips) if index == 0 or box.left != strips[index - 1].left]
        fingers_drawn = sorted(canvas.shapes_of(device, "gatpoly", pya.DTrans()), key=lambda b: b.left)
        fingers_drawn = [box for index, box in enumerate(fingers_drawn)
                         if index == 0 or box.left != fingers_drawn[index - 1].left]
        if len(strips) != fingers + 1 or len(fingers_drawn) != fingers:
            raise RuntimeError(f"{name}: PCell gave {len(strips)} strips and {len(fingers_drawn)} fingers")
        top = strips[0].top
        self.right = max(box.right for box in strips)
        active = canvas.shapes_of(device, "activ", pya.DTrans())
        self.active = Box(min(box.left for box in active), min(box.bottom for box in active),
                          max(box.right for box in active), max(box.top for box in active))

        # source bus below the active area
        sources = strips[0::2] if not dummy else strips
        drains = strips[1::2] if not dummy else []
        for strip in sources:
            canvas.box("metal1", strip.left, -0.5, strip.right, 0)
        self.source_strips = [Box(strip.left, 0, strip.right, top) for strip in sources]
        last_source = strips[-1 if dummy else (len(strips) - 1) // 2 * 2]
        self.source = Box(strips[0].left, -0.8, max(last_source.right, strips[0].left + 0.6), -0.5)
        canvas.box("metal1", self.source.x1, self.source.y1, self.source.x2, self.source.y2)

        # gate bar above the fingers
        left = fingers_drawn[0].left
        right = fingers_drawn[-1].right
        if right - left < 0.6:
            middle = (left + right) / 2
            left, right = middle - 0.3, middle + 0.3
        canvas.box("gatpoly", left, top + 0.17, right, top + 0.49)
        position = left + 0.08
        while position + 0.16 <= right - 0.08 + 1e-9:
            canvas.box("cont", position, top + 0.25, position + 0.16, top + 0.41)
            position += 0.40
        self.gate = Box(left, top + 0.20, right, top + 0.46)
        canvas.box("metal1", self.gate.x1, self.gate.y1, self.gate.x2, self.gate.y2)
        if dummy:
            canvas.box("metal1", strips[0].left, top - 0.1, strips[0].right, self.gate.y2)
            canvas.box("metal1", strips[0].left, self.gate.y1, self.gate.x1, self.gate.y2)

        # drain bus over the middle of the drain strips
        middle = top / 2
        self.drain = None
        self.drain_strips = []
        for strip in drains:
            x = (strip.left + strip.right) / 2
            canvas.box("metal1", x - 0.105, middle - 0.145, x + 0.105, middle + 0.145)
            canvas.box("via1", x - VIA / 2, middle - VIA / 2, x + VIA / 2, middle + VIA / 2)
            self.drain_strips.append(Box(strip.left, 0, strip.right, top))
        if drains:
            first = (drains[0].left + drains[0].right) / 2
            last = (drains[-1].left + drains[-1].right) / 2
            # a lone drain needs a longer bus for the Metal2 minimum area
            reach = 0.15 if last > first else 0.25
            self.drain = Box(first - reach, middle - 0.15, last + reach, middle + 0.15)
            canvas.box("metal2", self.drain.x1, self.drain.y1, self.drain.x2, self.drain.y2)


class Placed:
    """A transistor placed in a parent, with its buses in the parent's coordinates."""

    def __init__(self, canvas, transistor, trans):
        canvas.cell.insert(pya.DCellInstArray(transistor.cell.cell_index(), trans))
        self.gate = transistor.gate.moved(trans)
        self.source = transistor.source.moved(trans)
        self.drain = transistor.drain.moved(trans) if transistor.drain else None
        self.drain_strips = [strip.moved(trans) for strip in transistor.drain_strips]
        self.source_strips = [strip.moved(trans) for strip in transistor.source_strips]
        span = Box(0, 0, transistor.right, 0).moved(trans)
        self.x1, self.x2 = span.x1, span.x2
        self.active = transistor.active.moved(trans)


def mos_params(device):
    return device.size("w"), device.size("l"), device.fingers


def nmos_row(layout, canvas, device, x, name, dummy=False):
    width, length, fingers = mos_params(device)
    transistor = Transistor(layout, "nmos", width, length, fingers, name, dummy)
    return Placed(canvas, transistor, pya.DTrans(pya.DVector(snap(x), 0)))


def pmos_row(layout, canvas, device, x, top, name, dummy=False):
    """PMOS mirrored so that its source bus is above and its gate bar below, active top at top."""
    width, length, fingers = mos_params(device)
    transistor = Transistor(layout, "pmos", width, length, fingers, name, dummy)
    return Placed(canvas, transistor, pya.DTrans(pya.DTrans.M0, pya.DVector(snap(x), snap(top))))


def pcell_width(device):
    """Width of a MOS PCell from its finger count and length, as the kit draws it."""
    width, length, fingers = mos_params(device)
    return fingers * (length + 0.38) + 0.30


# Resistors and capacitors

class Resistor:
    """A poly resistor centred at (x, y), lying along x or upright along y, with its two Metal1 pads."""

    def __init__(self, canvas, device, x, y, upright=False):
        width, length = device.size("w"), device.size("l")
        kind = {"rppd": "rppd", "rsil": "rsil", "rhigh": "rhigh"}[device.model]
        params = {"w": f"{width:.4g}u", "l": f"{length:.4g}u"}
        if kind != "rsil":
            params["b"] = "0"
        if upright:
            trans = pya.DTrans(pya.DVector(snap(x - width / 2), snap(y - length / 2)))
        else:
            trans = pya.DTrans(pya.DTrans.R90, pya.DVector(snap(x + length / 2), snap(y - width / 2)))
        cell = canvas.pcell(kind, params, trans)
        key = (lambda b: b.bottom) if upright else (lambda b: b.left)
        pads = sorted(canvas.shapes_of(cell, "metal1", trans), key=key)
        pads = [pad for index, pad in enumerate(pads) if index == 0 or key(pad) != key(pads[index - 1])]
        if len(pads) != 2:
            raise RuntimeError(f"{device.name}: PCell gave {len(pads)} pads")
        self.pads = [Box(pad.left, pad.bottom, pad.right, pad.top) for pad in pads]
        self.length = length
        outline = cell.dbbox().transformed(trans)
        self.outline = Box(outline.left, outline.bottom, outline.right, outline.top)


# Common pieces of a block

class Column:
    def __init__(self, nmos, pmos, spread=0.8):
        self.nmos, self.pmos, self.spread = nmos, pmos, spread

    @property
    def drain_x(self):
        return min(self.nmos.drain.x2, self.pmos.drain.x2) - 0.15

    @property
    def gate_x(self):
        return gate_line_x([self.nmos, self.pmos], self.drain_x, self.spread)


def gate_line_x(devices, drain_x, spread=0.8):
    """Gate line inside the gate bars, or left of them where a narrow device leaves no room."""
    return min(max(device.gate.x1 for device in devices) + 0.25, drain_x - spread)


def reach_gate_line(canvas, devices, gate_x):
    """Extend a gate bar's Metal1 to the gate line where the line lies left of the bar."""
    for device in devices:
        if gate_x - 0.2 < device.gate.x1:
            canvas.box("metal1", gate_x - 0.2, device.gate.y1, device.gate.x1 + 0.1, device.gate.y2)


def column_lines(canvas, column, top_extra=None):
    """Metal3 gate and drain lines of an inverter column; the drain line may run on up to top_extra."""
    gate_x, drain_x = column.gate_x, column.drain_x
    reach_gate_line(canvas, [column.nmos, column.pmos], gate_x)
    canvas.via(gate_x, column.nmos.gate.cy, "metal1", "metal3", bottom_pad=False)
    canvas.via(gate_x, column.pmos.gate.cy, "metal1", "metal3", bottom_pad=False)
    canvas.vwire("metal3", gate_x, column.nmos.gate.cy, column.pmos.gate.cy)
    canvas.via(drain_x, column.nmos.drain.cy, "metal2", "metal3", bottom_pad=False)
    canvas.via(drain_x, column.pmos.drain.cy, "metal2", "metal3", bottom_pad=False)
    top = column.pmos.drain.cy if top_extra is None else top_extra
    canvas.vwire("metal3", drain_x, column.nmos.drain.cy, top)


def track(canvas, x1, x2, y):
    """Metal4 track between two Metal3 lines."""
    canvas.via(x1, y, "metal3", "metal4")
    canvas.via(x2, y, "metal3", "metal4")
    canvas.hwire("metal4", x1, x2, y)


def rail_stubs(canvas, placed, rail_y):
    """Short Metal1 stubs from a source bus to a Metal2 rail, with a Via1 on each."""
    bus = placed.source
    step = 1.2
    count = max(1, int((bus.x2 - bus.x1 - 0.3) / step) + 1)
    for k in range(count):
        x = min(bus.x1 + 0.15 + k * step, bus.x2 - 0.15) if bus.x2 - bus.x1 >= 0.3 else bus.cx
        canvas.vwire("metal1", x, bus.cy, rail_y, width=0.3)
        canvas.via(x, rail_y, "metal1", "metal2", bottom_pad=True, top_pad=False)


def resistor_to_line(canvas, pad, line_x):
    """Join a resistor pad to a Metal3 line through a Metal3 jog."""
    x, y = pad.cx, pad.cy
    canvas.via(x, y, "metal1", "metal3", bottom_pad=False)
    canvas.hwire("metal3", x, line_x, y)


def feedback_string(canvas, series, wide, x_line, out_line, y, low, high):
    """Feedback resistor of silicided poly in series with a short, wide high-resistance one.

    The high-resistance part stands upright at the x end of the row and the silicided part
    lies along x after it. Both ends reach their Metal3 lines through Metal2 jogs, so the
    rows can cross other lines. Returns the heights at which the x and out lines end, and
    both parts.
    """
    wide_span = wide.size("w") + 0.4
    series_span = series.size("l") + 1.06
    span = wide_span + 1.0 + series_span
    start = min(max((x_line + out_line) / 2 - span / 2, low), high - span)
    high_part = Resistor(canvas, wide, start + wide_span / 2, y, upright=True)
    silicided = Resistor(canvas, series, start + wide_span + 1.0 + series_span / 2, y)

    # middle node xf in Metal1
    upper, near = high_part.pads[1], silicided.pads[0]
    canvas.box("metal1", upper.x2 - 0.4, upper.y1, near.x2, upper.y2)
    canvas.box("metal1", near.x1, min(near.y1, upper.y1), near.x2, upper.y2)

    # jogs to the x and out lines
    ends = []
    for pad, line_x in ((high_part.pads[0], x_line), (silicided.pads[1], out_line)):
        canvas.via(pad.cx, pad.cy, "metal1", "metal2", bottom_pad=False)
        canvas.hwire("metal2", pad.cx, line_x, pad.cy)
        canvas.via(line_x, pad.cy, "metal2", "metal3")
        # Fill a short jog to the pads' height, because the shunt's riser leaves a notch beside it.
        if abs(line_x - pad.cx) < 1.0:
            canvas.hwire("metal2", pad.cx, line_x, pad.cy, width=PAD)
        ends.append(pad.cy)
    return ends, high_part, silicided


# clearances of a shunt's own isolated p-well
RING = 1.05
WELL_MARGIN = 0.6
SOURCE_MARGIN = 0.7
RESISTOR_GAP = 0.3
TAP_GAP = 0.9


class Shunt:
    """Triode shunt of a feedback resistor's x segment, in an isolated p-well of its own.

    The box sits on the outer side of the resistor's high-resistance part, with its ring on
    vdd and a p+ strip tapping the p-well to vbn beyond the NMOS. The strip next to the
    resistor is a source and takes xf from the upper pad, and the drain bus takes x to the
    lower pad, both on Metal2 over the ring. The gate bar is on top.
    """

    def __init__(self, layout, canvas, device, high_part, name):
        width, length, fingers = mos_params(device)
        finger = width / fingers
        lower, upper = high_part.pads
        transistor = Transistor(layout, "nmos", width, length, fingers, name)
        active = transistor.active

        # Put the drain bus as low as xf on Metal2 at the upper pad allows, so x stays short.
        active_bottom = snap(max(upper.cy + 0.2 - finger, lower.cy - finger / 2))
        right = high_part.outline.x1 - RESISTOR_GAP
        active_right = right - RING - WELL_MARGIN

        # odd finger counts are mirrored, so that a source strip faces the resistor
        if fingers % 2:
            trans = pya.DTrans(pya.DTrans.M90, pya.DVector(snap(active_right + active.x1),
                                                           snap(active_bottom - active.y1)))
        else:
            trans = pya.DTrans(pya.DVector(snap(active_right - active.x2), snap(active_bottom - active.y1)))
        self.device = Placed(canvas, transistor, trans)
        placed = self.device.active
        if upper.cy - self.device.drain.cy < 0.56 - 1e-6 or upper.cy > placed.y2 - 0.2 + 1e-6:
            raise RuntimeError(f"{name}: {finger:.3g} um fingers leave no room for x and xf on Metal2")

        # isolated p-well around the NMOS and its tap
        self.tap_x = snap(placed.x1 - TAP_GAP)
        left = self.tap_x - 0.25 - WELL_MARGIN - RING
        bottom = placed.y1 - SOURCE_MARGIN - RING
        top = placed.y2 + WELL_MARGIN + RING
        self.length, self.width, ring = isolbox(canvas, left, bottom, right, top)
        self.left, self.right, self.bottom, self.top = snap(left), snap(right), snap(bottom), snap(top)
        self.ring_x = ring[0]
        self.ring_y = snap(bottom + RING)

        # p+ tap to the p-well on the outer side
        self.tap_y = snap(self.device.drain.cy)
        pwell_strip(canvas, self.tap_x, placed.y1, placed.y2)

        # xf on Metal2 from the nearest source strip over the ring to the upper pad
        strip = max(self.device.source_strips, key=lambda box: box.x2)
        canvas.via(strip.cx, upper.cy, "metal1", "metal2")
        canvas.via(upper.cx, upper.cy, "metal1", "metal2", bottom_pad=False)
        canvas.hwire("metal2", strip.cx, upper.cx, upper.cy)

        # x on Metal2 from the drain bus down to the lower pad
        drain = self.device.drain
        canvas.box("metal2", drain.x1, drain.y1, drain.x2, drain.y2)
        canvas.vwire("metal2", lower.cx, lower.cy, drain.cy)
        canvas.hwire("metal2", drain.cx, lower.cx, drain.cy)

        # gate contact for the vtune branch
        gate = self.device.gate
        self.gate_x, self.gate_y = gate.x1 + 0.2, gate.cy
        canvas.via(self.gate_x, self.gate_y, "metal1", "metal3", bottom_pad=False)


def shunt_extent(device, high_device):
    """Height from a feedback row's centre line down to the bottom of its shunt's box, and the box's length.

    Drawn once in a scratch layout, so that rows can be spaced before the real shunt exists.
    """
    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    canvas = Canvas(layout, layout.create_cell("scratch"))
    high_part = Resistor(canvas, high_device, 0.0, 0.0, upright=True)
    shunt = Shunt(layout, canvas, device, high_part, "scratch_shunt")
    return -shunt.bottom, shunt.right - shunt.left


def shunt_span(stage, x_line, out_line, high):
    """Left and right edges of a post-amplifier stage's shunt box, drawn once in a scratch layout.

    The feedback string's place along x does not depend on its row, so neither does the box's.
    """
    layout = pya.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    canvas = Canvas(layout, layout.create_cell("scratch"))
    _, high_part, _ = feedback_string(canvas, stage["xrf"], stage["xrfh"], x_line, out_line, 0.0, 1.0, high)
    shunt = Shunt(layout, canvas, stage["xmsh"], high_part, "scratch_shunt")
    return shunt.left, shunt.right


def pwell_strip(canvas, x, y1, y2):
    """Upright p+ tap strip of raw Activ, pSD, Cont and Metal1 in an isolated p-well."""
    canvas.box("activ", x - 0.25, y1, x + 0.25, y2)
    canvas.box("psd", x - 0.45, y1 - 0.2, x + 0.45, y2 + 0.2)
    position = y1 + 0.17
    while position + 0.16 <= y2 - 0.17 + 1e-9:
        canvas.box("cont", x - 0.08, position, x + 0.08, position + 0.16)
        position += 0.40
    canvas.box("metal1", x - 0.15, y1 + 0.1, x + 0.15, y2 - 0.1)


def tune_lines(canvas, frame, shunts, top):
    """vtune, vbn and vdd spines on the outer side of a half, with branches to each shunt.

    The vtune spine is Metal3 and runs from the top line down to the lowest gate, so no
    branch crosses a signal line. The vbn spine is Metal2 and comes up from the block's
    p-well tap, and the vdd spine is Metal4 and comes up from the block's ring. Returns the
    x of the vtune spine and of the vdd spine.
    """
    tune_x = snap(min(min(shunt.left for shunt in shunts) - 0.9, -1.5))
    well_x = tune_x - 0.8
    supply_x = tune_x - 1.6

    # vtune spine and branches on Metal3
    lowest = min(shunt.gate_y for shunt in shunts)
    canvas.vwire("metal3", tune_x, lowest, top)
    for shunt in shunts:
        canvas.hwire("metal3", tune_x, shunt.gate_x, shunt.gate_y)

    # vbn spine up from the outer end of the block's p-well tap, over the ring on Metal2
    highest = max(shunt.tap_y for shunt in shunts)
    canvas.vwire("metal2", well_x, frame.vbn_tap, highest)
    canvas.hwire("metal2", well_x, 0.9, frame.vbn_tap)
    canvas.via(0.9, frame.vbn_tap, "metal1", "metal2", top_pad=False)
    canvas.hwire("metal1", 0.9, 1.8, frame.vbn_tap)

    # vbn branches on Metal1, over the ring on Metal2
    for shunt in shunts:
        edge = shunt.left - 0.3
        canvas.hwire("metal1", well_x, edge, shunt.tap_y)
        canvas.via(well_x, shunt.tap_y, "metal1", "metal2", top_pad=False)
        canvas.via(edge, shunt.tap_y, "metal1", "metal2")
        canvas.hwire("metal2", edge, shunt.tap_x, shunt.tap_y)
        canvas.via(shunt.tap_x, shunt.tap_y, "metal1", "metal2", bottom_pad=False)

    # vdd spine and branches to the rings on Metal4
    highest = max(shunt.ring_y for shunt in shunts)
    canvas.vwire("metal4", supply_x, frame.box_top - 1.0, highest)
    for shunt in shunts:
        canvas.hwire("metal4", supply_x, shunt.ring_x, shunt.ring_y)
        canvas.via(shunt.ring_x, shunt.ring_y, "metal1", "metal4")
    return tune_x, supply_x


def ring_supply(canvas, frame, half_width, supply_x):
    """Join both vdd spines to the block's ring on Metal4."""
    y = frame.box_top - 1.0
    for spine, ring in ((supply_x - half_width, frame.ring[0]), (half_width - supply_x, frame.ring[1])):
        canvas.hwire("metal4", spine, ring, y)
        canvas.via(ring, y, "metal2", "metal4", bottom_pad=False)


def plain_nwell_tap(canvas, x1, x2, y):
    """N+ tap strip of raw Activ, Cont and Metal1 in an n-well."""
    canvas.box("activ", x1, y - 0.25, x2, y + 0.25)
    position = x1 + 0.17
    while position + 0.16 <= x2 - 0.17 + 1e-9:
        canvas.box("cont", position, y - 0.08, position + 0.16, y + 0.08)
        position += 0.40
    canvas.box("metal1", x1 + 0.1, y - 0.15, x2 - 0.1, y + 0.15)


def pwell_tap(canvas, x1, x2, y):
    """P+ tap strip of raw Activ, pSD, Cont and Metal1 inside the isolated p-well."""
    plain_nwell_tap(canvas, x1, x2, y)
    canvas.box("psd", x1 - 0.2, y - 0.45, x2 + 0.2, y + 0.45)


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=["postamp", "tia_pair"])
    parser.add_argument("--output", default=os.path.join(ROOT, "build", "layout"))
    parser.add_argument("--circuits", default=os.path.join(ROOT, "circuit"))
    return parser.parse_args(argv)


# Block frame

class Frame:
    """Rows, rails, wells and tracks of a block, from its largest fingers."""

    def __init__(self, nmos_finger, pmos_finger):
        self.nmos_gate_top = nmos_finger + 0.49
        self.vss_rail = -1.3
        self.vbn_tap = -2.3
        self.box_bottom = -4.6
        self.box_top = snap(self.nmos_gate_top + 2.4)
        self.nwell_bottom = self.box_top + 2.2
        self.pmos_top = snap(self.nwell_bottom + 0.8 + pmos_finger)
        self.vdd_rail = self.pmos_top + 1.3
        self.vbp_tap = self.pmos_top + 2.3
        self.nwell_top = self.pmos_top + 3.1
        self.resistor_row = self.nwell_top + 2.0
        self.ptap = self.box_bottom - 2.0
        gap = (self.pmos_top - pmos_finger - 0.5) - self.nmos_gate_top
        self.tracks = [snap(self.nmos_gate_top + 0.7 + 0.8 * k) for k in range(int((gap - 1.0) / 0.8) + 1)]


def dummy_like(device):
    width, length, fingers = mos_params(device)
    return Device(device.name + "_dummy", [], device.model,
                  {"w": f"{2 * width / fingers:.4g}u", "l": f"{length:.4g}u", "ng": "2"})


def isolbox(canvas, x1, y1, x2, y2):
    """Isolated p-well with its contact ring, outer n-well edges at the given box.

    Returns the PCell's l and w and the centres of the ring's two vertical Metal1 sides.
    """
    length, width = snap(x2 - x1), snap(y2 - y1)
    trans = pya.DTrans(pya.DVector(snap(x1 + 1.05), snap(y1 + 1.05)))
    cell = canvas.pcell("isolbox", {"l": f"{length:.4g}u", "w": f"{width:.4g}u", "cont_ring": "O"}, trans)
    sides = sorted((box for box in canvas.shapes_of(cell, "metal1", trans) if box.height() > box.width()),
                   key=lambda box: box.left)
    return length, width, [box.center().x for box in (sides[0], sides[-1])]


def frame_top(canvas, frame, x1, x2, pwell_x1, pwell_x2, nwell_boxes, tie_x):
    """Rails, taps, wells, isolated p-well and substrate tie common to both halves."""
    # isolated p-well and its ring at vdd
    length, width, ring = isolbox(canvas, x1, frame.box_bottom, x2, frame.box_top)
    frame.ring = ring
    for x in ring:
        canvas.via(x, frame.box_top - 1.5, "metal1", "metal2", bottom_pad=False)
        canvas.vwire("metal2", x, frame.box_top - 1.5, frame.vdd_rail)
    canvas.hwire("metal2", ring[0], ring[1], frame.vdd_rail, width=0.4)

    # vss rail and p-well tap inside the box
    canvas.hwire("metal2", pwell_x1, pwell_x2, frame.vss_rail, width=0.4)
    pwell_tap(canvas, pwell_x1, pwell_x2, frame.vbn_tap)

    # PMOS n-wells and their vbp tap
    wells = pya.Region()
    for well in nwell_boxes:
        canvas.box("nwell", well.x1, frame.nwell_bottom, well.x2, frame.nwell_top)
        plain_nwell_tap(canvas, well.x1 + 0.5, well.x2 - 0.5, frame.vbp_tap)
        wells.insert(pya.Box(pya.DBox(snap(well.x1), frame.nwell_bottom, snap(well.x2), frame.nwell_top)
                             .to_itype(canvas.layout.dbu)))

    # substrate tie at vss below the box
    canvas.pcell("ptap1", {"w": "1u", "l": "1u"}, pya.DTrans(pya.DVector(snap(tie_x - 0.5), snap(frame.ptap - 0.5))))
    canvas.via(tie_x, frame.ptap, "metal1", "metal2", bottom_pad=False)
    canvas.vwire("metal2", tie_x, frame.ptap, frame.vss_rail)
    return (length, width), rectangle_of(wells.merged(), canvas.layout.dbu)


def tune_top(canvas, half_width, tune_x, top_y):
    """vtune line across the top of the block between the two spines, with its port."""
    canvas.hwire("metal3", tune_x - half_width, half_width - tune_x, top_y)
    canvas.via(0, top_y, "metal1", "metal3")
    canvas.label("vtune", 0, top_y)


def rectangle_of(region, dbu):
    """Sides of the rectangle with the area and perimeter of a region, for the well diode's l and w."""
    area = region.area() * dbu * dbu
    half_perimeter = region.perimeter() * dbu / 2
    root = max(half_perimeter ** 2 / 4 - area, 0.0) ** 0.5
    return half_perimeter / 2 + root, half_perimeter / 2 - root


# Post-amplifier

def draw_postamp(layout, circuits):
    subcircuits = read_subcircuits(os.path.join(circuits, "postamp.sp"))
    stages = [subcircuits[f"postamp_ch{k}"]["devices"] for k in (1, 2, 3)]
    columns_of = [[(stage["xmn1"], stage["xmp1"]), (stage["xmn2"], stage["xmp2"])] for stage in stages]
    nmos_finger = max(mos_params(n)[0] / mos_params(n)[2] for stage in columns_of for n, _ in stage)
    pmos_finger = max(mos_params(p)[0] / mos_params(p)[2] for stage in columns_of for _, p in stage)
    frame = Frame(nmos_finger, pmos_finger)
    top = layout.create_cell("postamp")
    half_cell = layout.create_cell("postamp_half")
    half = Canvas(layout, half_cell)

    # outer dummies, then one column for each inverter from the input inward
    first_n, first_p = columns_of[0][0]
    x = 2.5
    dummy_n = nmos_row(layout, half, dummy_like(first_n), x, "postamp_dummy_n", dummy=True)
    dummy_p = pmos_row(layout, half, dummy_like(first_p), x, frame.pmos_top, "postamp_dummy_p", dummy=True)
    rail_stubs(half, dummy_n, frame.vss_rail)
    rail_stubs(half, dummy_p, frame.vdd_rail)
    x = max(dummy_n.x2, dummy_p.x2) + 1.2
    columns = []
    for index, stage in enumerate(columns_of):
        for position, (n_device, p_device) in enumerate(stage):
            name = f"postamp_ch{index + 1}_{position + 1}"
            nmos = nmos_row(layout, half, n_device, x, name + "_n")
            pmos = pmos_row(layout, half, p_device, x, frame.pmos_top, name + "_p")
            rail_stubs(half, nmos, frame.vss_rail)
            rail_stubs(half, pmos, frame.vdd_rail)
            columns.append(Column(nmos, pmos))
            x = max(nmos.x2, pmos.x2) + 1.6
    half_width = snap(x + 1.0)

    # Space the feedback rows so that each shunt's box clears the n-well and the row below.
    extents = [shunt_extent(stage["xmsh"], stage["xrfh"]) for stage in stages]
    row = snap(max(frame.resistor_row, frame.nwell_top + 1.9 + extents[0][0]))

    # gate and drain lines, stage wiring and feedback resistors with their shunts, one row for each stage
    shunts, strings = [], []
    for index, stage in enumerate(stages):
        first, second = columns[2 * index], columns[2 * index + 1]
        if strings:
            row = snap(max(row + ROW_PITCH, strings[-1][1].outline.y2 + 0.5 + extents[index][0]))
            # Raise the row where the shunt's box would stand over the upright part of the row
            # below or over the Metal1 that joins it to the silicided part at xf.
            left, right = shunt_span(stage, first.drain_x, second.drain_x, half_width - 1.0)
            upright, silicided = strings[-1]
            if left < silicided.pads[0].x2 + 0.4 and right > upright.outline.x1 - 0.4:
                row = snap(max(row, upright.outline.y2 + 0.5 + extents[index][0]))
        (x_end, out_end), high_part, silicided = feedback_string(half, stage["xrf"], stage["xrfh"], first.drain_x,
                                                                 second.drain_x, row, 1.0, half_width - 1.0)
        shunt = Shunt(layout, half, stage["xmsh"], high_part, f"postamp_ch{index + 1}_shunt")
        for part in (part for string in strings for part in string):
            if (shunt.left < part.outline.x2 + 0.4 and shunt.right > part.outline.x1 - 0.4
                    and shunt.bottom < part.outline.y2 + 0.4):
                raise RuntimeError(f"postamp_ch{index + 1}: the shunt's box runs into a lower feedback row")
        shunts.append(shunt)
        strings.append((high_part, silicided))
        column_lines(half, first, top_extra=x_end)
        column_lines(half, second, top_extra=out_end)
        track(half, first.drain_x, second.gate_x, frame.tracks[0])
        if index + 1 < len(stages):
            track(half, second.drain_x, columns[2 * index + 2].gate_x, frame.tracks[0])
    # top line above the last row and high enough for the vtune MIM over the first shunt
    capacitor = subcircuits["postamp"]["devices"]["xcvt"]
    width, length = capacitor.size("w"), capacitor.size("l")
    top_y = snap(max(row + 2.6, max(shunt.gate_y for shunt in shunts) + 1.0, shunts[0].top + length + 1.35))
    tune_x, supply_x = tune_lines(half, frame, shunts, top_y)

    # both halves, the signal side on the left
    canvas = Canvas(layout, top)
    left = pya.DTrans(pya.DVector(-half_width, 0))
    right = pya.DTrans(pya.DTrans.M90, pya.DVector(half_width, 0))
    for trans in (left, right):
        top.insert(pya.DCellInstArray(half_cell.cell_index(), trans))
    edge = half_width
    nwell = Box(-edge + 1.5, 0, edge - 1.5, 0)
    box = frame_top(canvas, frame, -edge - 0.5, edge + 0.5, -edge + 1.5, edge - 1.5, [nwell], -edge + 1.5)

    # vtune across the top, bypassed in the corner above the first stage's shunt on the signal side
    tune_top(canvas, half_width, tune_x, top_y)
    ring_supply(canvas, frame, half_width, supply_x)
    spine_x = tune_x - half_width
    floor, ceiling = shunts[0].top + 0.3, top_y + 0.15
    via_x = spine_x + 2.4 + width

    # Move the MIM off the centre where the top plate's Metal4 pad would meet a ring branch.
    branches = [shunt.ring_y for shunt in shunts if shunt.ring_x - half_width > via_x]
    lowest, highest = floor + 0.6 + length / 2, ceiling - 0.6 - length / 2
    candidates = sorted((snap(lowest + 0.05 * k) for k in range(int((highest - lowest) / 0.05) + 1)),
                        key=lambda y: abs(y - (floor + ceiling) / 2))
    middle = next((y for y in candidates if all(abs(y - branch) >= 0.6 for branch in branches)), None)
    if middle is None or via_x + 0.84 > shunts[1].left - half_width - 0.45:
        raise RuntimeError(f"xcvt: {width:.4g} x {length:.4g} um does not fit above the first stage's shunt")
    bottom_x = mim(canvas, capacitor, via_x, middle, -1)
    canvas.vwire("metal3", via_x, shunts[1].gate_y, middle)

    # The bottom plate lands on the vdd spine, which comes up on Metal4 from the ring.
    canvas.vwire("metal4", bottom_x, middle, shunts[0].ring_y)

    # port labels on Metal1
    entry, exit_ = columns[0], columns[-1]
    for trans, suffix in ((left, "p"), (right, "n")):
        gate = entry.nmos.gate.moved(trans)
        canvas.label("in" + suffix, gate.cx, gate.cy)
        strip = exit_.nmos.drain_strips[0].moved(trans)
        canvas.label("out" + suffix, strip.cx, strip.cy)
    canvas.label("vss", dummy_n.source.moved(left).cx, dummy_n.source.moved(left).cy)
    canvas.label("vdd", dummy_p.source.moved(left).cx, dummy_p.source.moved(left).cy)
    canvas.label("vbn", 0, frame.vbn_tap)
    canvas.label("vbp", 0, frame.vbp_tap)
    return top, box, [(f"ch{index + 1} shunt", shunt.length, shunt.width) for index, shunt in enumerate(shunts)]


# TIA pair

def mim(canvas, device, via_x, middle, side):
    """MIM beside a TopVia1 at (via_x, middle), on the right for side 1 or the left for side -1.

    The top plate comes down to a Metal3 pad at the via, and the bottom plate leaves on the
    far side to a Metal2 pad, whose x is returned. Keeping the two plates on opposite sides
    stops their via stacks from crossing.
    """
    width, length = device.size("w"), device.size("l")
    x = via_x + 2.2 if side > 0 else via_x - 2.2 - width
    canvas.pcell("cmim", {"w": f"{width:.4g}u", "l": f"{length:.4g}u"},
                 pya.DTrans(pya.DVector(snap(x), snap(middle - length / 2))))

    # top plate over to the TopVia1
    if side > 0:
        canvas.box("topmetal1", via_x - 0.84, middle - 0.82, x + width - 0.03, middle + 0.82)
    else:
        canvas.box("topmetal1", x + 0.03, middle - 0.82, via_x + 0.84, middle + 0.82)
    canvas.box("topvia1", via_x - 0.21, middle - 0.21, via_x + 0.21, middle + 0.21)
    canvas.box("metal5", via_x - 0.41, middle - 0.41, via_x + 0.41, middle + 0.41)
    canvas.via(via_x, middle, "metal3", "metal5", top_pad=False)

    # bottom plate out on the far side
    edge = x + width + 0.6 if side > 0 else x - 0.6
    canvas.box("metal5", edge, middle - 0.4, edge + 1.6 * side, middle + 0.4)
    bottom_x = edge + 1.2 * side
    canvas.via(bottom_x, middle, "metal2", "metal5", top_pad=False)
    return bottom_x


def mean_current_source(layout, canvas, name, device, resistor_device, x, frame):
    """MCAN or its dummy in an n-well of its own tapped to its source, with R_C above it."""
    pmos = pmos_row(layout, canvas, device, x, frame.pmos_top, name)
    well = Box(pmos.x1 - 0.7, frame.nwell_bottom, pmos.x2 + 0.7, frame.nwell_top)
    canvas.box("nwell", well.x1, well.y1, well.x2, well.y2)
    plain_nwell_tap(canvas, well.x1 + 0.5, well.x2 - 0.5, frame.vbp_tap)

    # source line up to R_C, joined to the well tap on the way
    source_x = pmos.drain.x2 - 0.15
    canvas.via(source_x, pmos.source.cy, "metal1", "metal3", bottom_pad=False)
    canvas.via(source_x, frame.vbp_tap, "metal1", "metal3", bottom_pad=False)
    canvas.vwire("metal3", source_x, pmos.source.cy, frame.resistor_row)
    resistor = Resistor(canvas, resistor_device, source_x + resistor_device.size("l") / 2 + 1.2, frame.resistor_row)
    resistor_to_line(canvas, resistor.pads[0], source_x)
    supply = resistor.pads[1]
    canvas.via(supply.cx, supply.cy, "metal1", "metal2", bottom_pad=False)
    canvas.vwire("metal2", supply.cx, supply.cy, frame.vdd_rail)

    # drain line down to the input track
    drain_x = pmos.drain.x2 - 0.15
    canvas.via(drain_x, pmos.drain.cy, "metal2", "metal3", bottom_pad=False)
    canvas.vwire("metal3", drain_x, pmos.drain.cy, frame.tracks[0])
    canvas.via(drain_x, frame.tracks[0], "metal3", "metal4")
    return pmos, drain_x, supply.cx


def draw_tia_pair(layout, circuits):
    subcircuits = read_subcircuits(os.path.join(circuits, "tia_pair.sp"))
    pair = subcircuits["tia_pair"]["devices"]
    half_devices = subcircuits["tia_pair_half"]["devices"]
    pairs = [(half_devices["xmn1"], half_devices["xmp1"]), (half_devices["xmn2"], half_devices["xmp2"]),
             (half_devices["xmn3"], half_devices["xmp3"])]
    nmos_finger = max(mos_params(n)[0] / mos_params(n)[2] for n, _ in pairs)
    pmos_finger = max([mos_params(p)[0] / mos_params(p)[2] for _, p in pairs]
                      + [mos_params(pair[name])[0] / mos_params(pair[name])[2] for name in ("xmcan", "xmdum")])
    frame = Frame(nmos_finger, pmos_finger)
    top = layout.create_cell("tia_pair")
    half_cell = layout.create_cell("tia_pair_half")
    half = Canvas(layout, half_cell)

    # slot for MCAN or its dummy at the outer end, then the outer dummies
    slot = max(pcell_width(pair["xmcan"]), pair["xrc"].size("l") + 2.0) + 4.0
    first_n, first_p = pairs[0]
    x = slot + 2.5
    dummy_n = nmos_row(layout, half, dummy_like(first_n), x, "tia_pair_dummy_n", dummy=True)
    dummy_p = pmos_row(layout, half, dummy_like(first_p), x, frame.pmos_top, "tia_pair_dummy_p", dummy=True)
    rail_stubs(half, dummy_n, frame.vss_rail)
    rail_stubs(half, dummy_p, frame.vdd_rail)
    nwell_start = x - 1.0
    x = max(dummy_n.x2, dummy_p.x2) + 1.6

    # feedback pair, G_m2 and G_m3 from the outside in
    columns = []
    for index, (n_device, p_device) in enumerate(pairs):
        name = f"tia_pair_{n_device.name[2:]}"
        nmos = nmos_row(layout, half, n_device, x, name + "_n")
        pmos = pmos_row(layout, half, p_device, x, frame.pmos_top, name + "_p")
        if index > 0:
            rail_stubs(half, nmos, frame.vss_rail)
            rail_stubs(half, pmos, frame.vdd_rail)
        columns.append(Column(nmos, pmos))
        x = max(nmos.x2, pmos.x2) + 1.6
    half_width = snap(x + 1.0)
    feedback, input_stage, output_stage = columns

    # Keep the feedback pair's gate line (out) 1.6 um from its drain line (in), because the
    # coupling between them feeds out forward to in against the pair and costs AVCF margin.
    feedback.spread = 1.6

    # R_FB's row, high enough for the shunt's box to clear R_SP
    depth, box_length = shunt_extent(half_devices["xmsh"], half_devices["xrfbh"])
    second_row = snap(frame.resistor_row + max(3.0, half_devices["xrsp"].size("w") / 2 + 0.8 + depth))

    # MCAN on the signal side, its dummy with the replica MIM on the other
    left = pya.DTrans(pya.DVector(-half_width, 0))
    right = pya.DTrans(pya.DTrans.M90, pya.DVector(half_width, 0))
    mcan_cell = layout.create_cell("tia_pair_mcan")
    mcan_canvas = Canvas(layout, mcan_cell)
    mcan, mcan_drain_x, rc_supply_x = mean_current_source(layout, mcan_canvas, "tia_pair_mcan_p", pair["xmcan"],
                                                          pair["xrc"], 1.2, frame)
    half.hwire("metal4", mcan_drain_x, feedback.drain_x, frame.tracks[0])
    dummy_cell = layout.create_cell("tia_pair_mdum")
    dummy_canvas = Canvas(layout, dummy_cell)
    mdum, ref_x, _ = mean_current_source(layout, dummy_canvas, "tia_pair_mdum_p", pair["xmdum"], pair["xrcd"], 1.2,
                                         frame)
    gate_x = gate_line_x([mdum], ref_x)
    reach_gate_line(dummy_canvas, [mdum], gate_x)
    dummy_canvas.via(gate_x, mdum.gate.cy, "metal1", "metal3", bottom_pad=False)
    dummy_canvas.vwire("metal3", gate_x, mdum.gate.cy, frame.vdd_rail)
    dummy_canvas.via(gate_x, frame.vdd_rail, "metal2", "metal3", bottom_pad=False)
    capacitor = pair["xcref"]
    middle = frame.ptap - 2.0 - capacitor.size("l") / 2
    ground_x = mim(dummy_canvas, capacitor, ref_x, middle, 1)
    dummy_canvas.vwire("metal3", ref_x, middle, frame.tracks[0])
    dummy_canvas.vwire("metal2", ground_x, middle, frame.vss_rail)
    for cell, trans in ((half_cell, left), (half_cell, right), (mcan_cell, left), (dummy_cell, right)):
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    # R_SP from vdd to the feedback PMOS source, bypassed by C_SP above R_FB
    sp_x = feedback.pmos.source.cx
    rsp = half_devices["xrsp"]
    resistor = Resistor(half, rsp, sp_x + rsp.size("l") / 2 + 1.2, frame.resistor_row)
    resistor_to_line(half, resistor.pads[0], sp_x)
    supply = resistor.pads[1]
    half.via(supply.cx, supply.cy, "metal1", "metal2", bottom_pad=False)
    half.vwire("metal2", supply.cx, supply.cy, frame.vdd_rail)
    csp = half_devices["xcsp"]
    middle = second_row + 2.7 + csp.size("l") / 2
    top_y = snap(middle + csp.size("l") / 2 + 2.0)
    bypass_x = mim(half, csp, sp_x, middle, -1)
    half.via(sp_x, feedback.pmos.source.cy, "metal1", "metal3", bottom_pad=False)
    half.vwire("metal3", sp_x, feedback.pmos.source.cy, middle)
    # drop the C_SP bottom plate onto the R_C supply line, which is vdd as well, so the two never notch
    half.hwire("metal2", bypass_x, rc_supply_x, middle)
    half.vwire("metal2", rc_supply_x, middle, frame.resistor_row)
    # Fill between the via pad and the drop, because a smaller C_SP brings them within a notch.
    half.box("metal2", min(bypass_x, rc_supply_x) - 0.2, middle - 0.2, max(bypass_x, rc_supply_x) + 0.2,
             middle + 0.2)

    # R_FB in the second resistor row, with the shunt's box clear of the C_SP drop to vdd
    (x_end, out_end), high_part, _ = feedback_string(half, half_devices["xrfb"], half_devices["xrfbh"],
                                                     input_stage.drain_x, output_stage.drain_x, second_row,
                                                     max(bypass_x, rc_supply_x) + 1.4 + box_length,
                                                     half_width - 1.5)

    # R_FB's shunt on the outer side of the high-resistance part, and vtune to it
    shunt = Shunt(layout, half, half_devices["xmsh"], high_part, "tia_pair_shunt")
    tune_x, supply_x = tune_lines(half, frame, [shunt], top_y)

    # column lines, input track (in) and x track, then the out track
    column_lines(half, feedback)
    column_lines(half, input_stage, top_extra=x_end)
    column_lines(half, output_stage, top_extra=out_end)
    track(half, feedback.drain_x, input_stage.gate_x, frame.tracks[0])
    track(half, input_stage.drain_x, output_stage.gate_x, frame.tracks[0])
    track(half, feedback.gate_x, output_stage.drain_x, frame.tracks[2])

    # R_SN from the feedback NMOS source to vss below the box, bypassed by C_SN below it
    sn_x = feedback.nmos.source.cx
    rsn = half_devices["xrsn"]
    resistor = Resistor(half, rsn, sn_x + rsn.size("l") / 2 + 1.2, frame.ptap)
    resistor_to_line(half, resistor.pads[0], sn_x)
    ground = resistor.pads[1]
    half.via(ground.cx, ground.cy, "metal1", "metal2", bottom_pad=False)
    csn = half_devices["xcsn"]
    middle = frame.ptap - 2.0 - csn.size("l") / 2
    bypass_x = mim(half, csn, sn_x, middle, 1)
    half.via(sn_x, feedback.nmos.source.cy, "metal1", "metal3", bottom_pad=False)
    half.vwire("metal3", sn_x, feedback.nmos.source.cy, middle)
    half.vwire("metal2", bypass_x, middle, frame.ptap)
    half.hwire("metal2", min(ground.cx, bypass_x), half_width, frame.ptap)

    # wells, rails and taps common to both halves
    canvas = Canvas(layout, top)
    edge = half_width
    nwell = Box(-edge + nwell_start, 0, edge - nwell_start, 0)
    box = frame_top(canvas, frame, -edge - 0.5, edge + 0.5, -edge + 1.5, edge - 1.5, [nwell], 0.0)

    # vtune across the top, bypassed above R_C on the signal side
    tune_top(canvas, half_width, tune_x, top_y)
    ring_supply(canvas, frame, half_width, supply_x)
    capacitor = pair["xcvt"]
    spine_x = tune_x - half_width
    middle = snap(top_y - 0.4 - capacitor.size("l") / 2)
    bottom_x = mim(canvas, capacitor, spine_x, middle, 1)
    canvas.hwire("metal2", bottom_x, rc_supply_x - half_width, middle)

    # port labels on Metal1
    canvas.label("pd", *centre_of(feedback.nmos.drain_strips[0].moved(left)))
    canvas.label("vcan", *centre_of(mcan.gate.moved(left)))
    canvas.label("tiap", *centre_of(output_stage.nmos.drain_strips[0].moved(left)))
    canvas.label("tian", *centre_of(output_stage.nmos.drain_strips[0].moved(right)))
    canvas.label("vss", *centre_of(dummy_n.source.moved(left)))
    canvas.label("vdd", *centre_of(dummy_p.source.moved(left)))
    canvas.label("vbn", 0, frame.vbn_tap)
    canvas.label("vbp", 0, frame.vbp_tap)
    return top, box, [("shunt", shunt.length, shunt.width)]


def centre_of(box):
    return box.cx, box.cy


# Write the cells

DRAWERS = {"postamp": draw_postamp, "tia_pair": draw_tia_pair}


def main(argv=None):
    args = parse_arguments(argv)
    os.makedirs(args.output, exist_ok=True)
    for name in args.cells:
        if name not in DRAWERS:
            print(f"draw: no drawing for cell {name}", file=sys.stderr)
            return 1
        layout = pya.Layout()
        layout.technology_name = TECHNOLOGY
        layout.dbu = 0.001
        print(f"draw: {name}")
        top, (isolation, well), shunt_boxes = DRAWERS[name](layout, args.circuits)
        for cell in list(layout.each_cell()):
            if cell.cell_index() != top.cell_index() and cell.parent_cells() == 0:
                cell.delete()
        path = os.path.join(args.output, f"{name}.gds")
        layout.write(path)
        bounds = top.dbbox()
        print(f"draw: {os.path.relpath(path)}, {bounds.width():.2f} x {bounds.height():.2f} um")
        print(f"draw: {name} isolbox l={isolation[0]:.4g}u w={isolation[1]:.4g}u, "
              f"vbp n-well l={well[0]:.4g}u w={well[1]:.4g}u")
        for label, length, width in shunt_boxes:
            print(f"draw: {name} {label} isolbox l={length:.4g}u w={width:.4g}u, one in each half")
    return 0


def klayout_arguments():
    """Arguments given to `klayout -zz -r` as -rd NAME=VALUE, or the command line's."""
    given = globals()
    if "cells" not in given:
        return None
    argv = given["cells"].split(",")
    for name in ("output", "circuits"):
        if name in given:
            argv += [f"--{name}", given[name]]
    return argv


sys.exit(main(klayout_arguments()))
