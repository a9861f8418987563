#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hva.py  layout of yb_hva, drawn with gdstk
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------
LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20),
    "lvtn": (125, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
IMPLANT = 0.125          # nsdm and psdm around diff and tap
GATE_CONTACT = {"lv": 0.055, "lvt": 0.055, "hv": 0.1}
POLY_END = 0.13
UNIT = 7.9               # MIM unit side, the schematic's w and l
COLUMN_PITCH = 9.6
ROW_PITCH = 10.4


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Layout:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def label(self, layer, text, x, y):
        number, datatype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    # cuts in a box, centred, with at least the given enclosure
    def cuts(self, layer, x0, y0, x1, y1, size, space, enclosure=0.0):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        width = x1 - x0 - 2 * enclosure
        height = y1 - y0 - 2 * enclosure
        count_x = max(1, int((width + space) / (size + space) + 1e-6))
        count_y = max(1, int((height + space) / (size + space) + 1e-6))
        start_x = (x0 + x1) / 2 - (count_x * size + (count_x - 1) * space) / 2
        start_y = (y0 + y1) / 2 - (count_y * size + (count_y - 1) * space) / 2
        for i in range(count_x):
            for j in range(count_y):
                x = snap(start_x + i * (size + space))
                y = snap(start_y + j * (size + space))
                self.rect(layer, x, y, x + size, y + size)

    # via stacks between metal layers, on a square pad
    def via(self, x, y, lower, upper, pad=0.5):
        order = ["met1", "met2", "met3", "met4"]
        cut = {"met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
        half = pad / 2
        for index in range(order.index(lower), order.index(upper)):
            layer, size = cut[order[index]]
            self.rect(order[index], x - half, y - half, x + half, y + half)
            self.rect(order[index + 1], x - half, y - half, x + half, y + half)
            self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, points, width):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half,
                      max(xa, xb) + half, max(ya, yb) + half)

    # li and met1 over a column of licons, mcons up to met1
    def contact_column(self, x0, y0, x1, y1):
        self.cuts("licon", x0, y0, x1, y1, 0.17, 0.17, 0.0)
        self.rect("li", x0, y0 - 0.08, x1, y1 + 0.08)
        self.cuts("mcon", x0, y0, x1, y1, 0.17, 0.19, 0.0)
        self.rect("met1", x0 - 0.03, y0 - 0.06, x1 + 0.03, y1 + 0.06)

    # ------------------------------------------------------------------------------
    # Transistors
    # ------------------------------------------------------------------------------
    def nmos(self, x, y, width, length, fingers, kind="lv"):
        """Fingers side by side, drains joined above, sources below, gate pad at the left.

        Returns the met1 pads of the terminals and the device outline.
        """
        contact = GATE_CONTACT[kind]
        inner = 2 * contact + 0.17
        outer = contact + 0.17 + 0.06
        total = 2 * outer + fingers * length + (fingers - 1) * inner
        top = y + width
        self.rect("diff", x, y, x + total, top)
        self.rect("nsdm", x - IMPLANT, y - IMPLANT, x + total + IMPLANT, top + IMPLANT)

        # poly fingers and the bar that joins them
        bar_bottom = top + 0.25
        bar_top = bar_bottom + 0.4
        gates = []
        position = x + outer
        for _ in range(fingers):
            gates.append(position)
            self.rect("poly", position, y - POLY_END, position + length, bar_bottom)
            position += length + inner
        pad_left = x - 1.0
        self.rect("poly", pad_left, bar_bottom, gates[-1] + length, bar_top)
        self.rect("poly", pad_left, bar_bottom, pad_left + 0.5, bar_top)

        # gate contact at the left end of the bar
        self.rect("licon", pad_left + 0.165, bar_bottom + 0.115, pad_left + 0.335, bar_bottom + 0.285)
        self.rect("npc", pad_left + 0.065, bar_bottom + 0.015, pad_left + 0.435, bar_bottom + 0.385)
        self.rect("li", pad_left + 0.085, bar_bottom + 0.035, pad_left + 0.415, bar_bottom + 0.365)
        self.rect("mcon", pad_left + 0.165, bar_bottom + 0.115, pad_left + 0.335, bar_bottom + 0.285)
        self.rect("met1", pad_left + 0.05, bar_bottom - 0.1, pad_left + 0.45, bar_bottom + 0.5)
        gate_pad = (pad_left + 0.25, bar_bottom + 0.2)

        # source and drain columns, alternating from the left
        columns = [x + 0.06]
        for gate in gates:
            columns.append(gate + length + contact)
        columns[-1] = x + total - 0.06 - 0.17
        drain_bar = (bar_top + 0.3, bar_top + 0.8)
        source_bar = (y - 0.9, y - 0.4)
        for index, column in enumerate(columns):
            self.contact_column(column, y + 0.06, column + 0.17, top - 0.06)
            if index % 2:
                self.rect("met1", column - 0.03, top - 0.1, column + 0.2, drain_bar[1])
            else:
                self.rect("met1", column - 0.03, source_bar[0], column + 0.2, y + 0.1)
        drains = [c for i, c in enumerate(columns) if i % 2]
        sources = [c for i, c in enumerate(columns) if not i % 2]
        self.rect("met1", min(drains) - 0.03, drain_bar[0], max(drains) + 0.2, drain_bar[1])
        self.rect("met1", min(sources) - 0.03, source_bar[0], max(sources) + 0.2, source_bar[1])

        if kind == "lvt":
            self.rect("lvtn", pad_left - 0.3, y - 0.5, x + total + 0.3, bar_top + 0.3)
        if kind == "hv":
            self.rect("hvi", pad_left - 0.4, y - 2.4, x + total + 0.6, drain_bar[1] + 0.4)
        return {
            "g": gate_pad,
            "d_span": (min(drains) - 0.03, max(drains) + 0.2, drain_bar),
            "s_span": (min(sources) - 0.03, max(sources) + 0.2, source_bar),
            "box": (pad_left, y - 0.9, x + total, drain_bar[1]),
        }

    def tap(self, x0, y0, x1, y1, kind, met1_inset):
        """A contacted tap with met1 over it (p in the substrate, n in a well)."""
        self.rect("tap", x0, y0, x1, y1)
        implant = "psdm" if kind == "p" else "nsdm"
        self.rect(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        self.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
        self.rect("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
        self.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
        inset_x, inset_y = met1_inset
        self.rect("met1", x0 + inset_x, y0 + inset_y, x1 - inset_x, y1 - inset_y)

    def tap_strip(self, x0, y0, x1, kind):
        self.tap(x0, y0, x1, y0 + 0.41, kind, (0.05, 0.03))

    def tap_column(self, x0, y0, y1, kind):
        self.tap(x0, y0, x0 + 0.41, y1, kind, (0.03, 0.05))

    def deep_well(self, x0, y0, x1, y1):
        """Deep n-well with its n-well ring and n-tap ring; the met1 ring is returned."""
        self.rect("dnwell", x0, y0, x1, y1)
        outer, inner = 0.5, 1.5
        for (a, b, c, d) in (
                (x0 - outer, y0 - outer, x1 + outer, y0 + inner),
                (x0 - outer, y1 - inner, x1 + outer, y1 + outer),
                (x0 - outer, y0 - outer, x0 + inner, y1 + outer),
                (x1 - inner, y0 - outer, x1 + outer, y1 + outer)):
            self.rect("nwell", a, b, c, d)
        middle = (inner - outer) / 2
        ring = (x0 + middle - 0.205, y0 + middle - 0.205, x1 - middle + 0.205, y1 - middle + 0.205)
        rx0, ry0, rx1, ry1 = ring
        self.tap_strip(rx0, ry0, rx1, "n")
        self.tap_strip(rx0, ry1 - 0.41, rx1, "n")
        self.tap_column(rx0, ry0 + 0.41, ry1 - 0.41, "n")
        self.tap_column(rx1 - 0.41, ry0 + 0.41, ry1 - 0.41, "n")
        for layer, inset in (("li", 0.04), ("met1", 0.03)):
            self.rect(layer, rx0 + inset, ry0 + inset, rx1 - inset, ry0 + 0.41 - inset)
            self.rect(layer, rx0 + inset, ry1 - 0.41 + inset, rx1 - inset, ry1 - inset)
            self.rect(layer, rx0 + inset, ry0 + inset, rx0 + 0.41 - inset, ry1 - inset)
            self.rect(layer, rx1 - 0.41 + inset, ry0 + inset, rx1 - inset, ry1 - inset)
        return ring

    # ------------------------------------------------------------------------------
    # MIM units
    # ------------------------------------------------------------------------------
    def mim_unit(self, x, y, dummy):
        """One unit with its met3 bottom plate; the plate carries a via2 row below the capm."""
        self.rect("capm", x, y, x + UNIT, y + UNIT)
        self.rect("met3", x - 0.14, y - 1.0, x + UNIT + 0.14, y + UNIT + 0.14)
        centre = x + UNIT / 2
        if dummy:
            # top plate shorted to the bottom plate, which dummy_ties takes to VSS
            self.cuts("via3", centre - 0.8, y + 0.9, centre + 0.8, y + 2.5, 0.2, 0.2)
            self.cuts("via3", centre - 0.8, y - 0.75, centre + 0.8, y - 0.35, 0.2, 0.2)
            self.rect("met4", centre - 1.0, y - 0.85, centre + 1.0, y + 2.7)
        else:
            self.cuts("via3", centre - 0.8, y + 5.6, centre + 0.8, y + 7.2, 0.2, 0.2)
            self.cuts("via2", x + 0.5, y - 0.75, x + UNIT - 0.5, y - 0.35, 0.2, 0.2)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# divider rows from the bottom: group of each of the nine central columns
ROWS = [
    ["C21"] * 8 + [None],
    ["C32"] * 8 + [None],
    [None] + ["C43"] * 7 + [None],
    ["CA"] * 9,
    [None] + ["C43"] * 7 + [None],
    [None] + ["C32"] * 7 + [None],
    [None] + ["C21"] * 8,
]
PLATES = {"CA": ("G4", "E"), "C43": ("G3", "G4"), "C32": ("G2", "G3"), "C21": ("G2", "VON")}
BUS_X = {"E": 106.0, "G4": 107.6, "G3": 109.2, "G2": 110.8, "VON": 112.4}
TRACK_Y = {
    "VON": -3.0, "G2": -4.5, "G3": -6.0, "G4": -7.5, "BOT": -9.0, "VBN": -10.5,
    "VDD": -12.0, "RG": -13.5, "IBUS": -15.0, "BLD": -16.5, "GND_EN": -18.0,
    "SEL_EN": -19.5, "BLD_EN": -21.0, "VSS": -22.5,
}
DUMMY_TIE_X = 103.0
STACK_X = 120.0
STACK_Y = [5.0, 28.9, 52.8, 76.7]
STACK_GATES = ["VON", "G2", "G3", "G4"]
ROW_TOP = -24.5


def divider_rows():
    """All eleven columns of every row, dummies as None."""
    rows = [[None] * 11] + [[None] + row + [None] for row in ROWS] + [[None] * 11]
    # the electrode capacitor takes one outer column of its row for its tenth unit
    rows[4][10] = "CA"
    return rows


def divider(layout):
    for r, row in enumerate(divider_rows()):
        y = r * ROW_PITCH
        active = [c for c, group in enumerate(row) if group]
        for c, group in enumerate(row):
            layout.mim_unit(c * COLUMN_PITCH, y, group is None)
        if not active:
            continue
        top, bottom = PLATES[row[active[0]]]
        first = active[0] * COLUMN_PITCH
        last = active[-1] * COLUMN_PITCH + UNIT / 2 + 1.0
        layout.rect("met4", first + UNIT / 2 - 1.0, y + 5.4, last, y + 7.4)

        # Past the last active unit the top strip runs in the gap above the row.
        # Over a dummy's capm it would couple its gate node to VSS.
        layout.rect("met4", last - 0.6, y + 5.4, last, y + 9.0)
        layout.rect("met4", last - 0.6, y + 8.4, BUS_X[top] + 0.25, y + 9.0)
        layout.via(BUS_X[top], y + 8.7, "met3", "met4")
        layout.rect("met2", first + 0.3, y - 0.85, BUS_X[bottom] + 0.25, y - 0.25)
        layout.via(BUS_X[bottom], y - 0.55, "met2", "met3")


def dummy_ties(layout):
    """Bottom plates of neighbouring dummies joined on met3, and one strap down to VSS."""
    rows = divider_rows()
    for r, row in enumerate(rows):
        for c, group in enumerate(row):
            if group:
                continue
            x, y = c * COLUMN_PITCH, r * ROW_PITCH
            if c + 1 < len(row) and row[c + 1] is None:
                layout.rect("met3", x + UNIT, y + 1.0, x + COLUMN_PITCH, y + UNIT - 1.0)
            if r + 1 < len(rows) and rows[r + 1][c] is None:
                layout.rect("met3", x + 1.0, y + UNIT, x + UNIT - 1.0, y + ROW_PITCH)

    # the corner dummy at the bottom right drops to the VSS track
    layout.rect("met3", DUMMY_TIE_X - 0.5, TRACK_Y["VSS"], DUMMY_TIE_X + 0.5, -0.5)
    reach("VSS", DUMMY_TIE_X)


def stack(layout):
    width = 2 * 0.285 + 24 * 0.15 + 23 * 0.28
    x = STACK_X
    route_x = x + width + 0.6
    terminals = []
    for index, (y, gate) in enumerate(zip(STACK_Y, STACK_GATES)):
        fingers = 24 if index == 0 else 16
        pins = layout.nmos(x, y, 10.0, 0.15, fingers)
        terminals.append(pins)
        layout.tap_strip(x - 0.03, y - 1.75, x + width, "p")
        layout.rect("met1", x + 0.03, y - 1.72, pins["s_span"][1], y - 0.4)
        layout.deep_well(x - 1.0 - 2.2, y - 1.75 - 2.2, x + width + 2.2, y + 11.45 + 2.2)

        # gate from its bus
        gx, gy = pins["g"]
        layout.via(BUS_X[gate], gy, "met2", "met3")
        layout.wire("met2", [(BUS_X[gate], gy), (gx, gy)], 0.3)
        layout.via(gx, gy, "met1", "met2")

        # source down to the drain of the device below, or to BOT
        s_left, s_right, (s_bottom, s_top) = pins["s_span"]
        layout.rect("met1", s_right - 0.2, s_bottom, route_x + 0.25, s_top)
        layout.via(route_x, (s_bottom + s_top) / 2, "met1", "met2")
        if index > 0:
            below = terminals[index - 1]
            d_left, d_right, (d_bottom, d_top) = below["d_span"]
            layout.rect("met1", d_right - 0.2, d_bottom, route_x + 0.25, d_top)
            layout.via(route_x, (d_bottom + d_top) / 2, "met1", "met2")
            layout.wire("met2", [(route_x, (s_bottom + s_top) / 2), (route_x, (d_bottom + d_top) / 2)], 0.3)
            layout.label("met2", "N%d" % index, route_x, (d_bottom + d_top) / 2 + 1.0)
        else:
            layout.wire("met2", [(route_x, (s_bottom + s_top) / 2), (route_x, TRACK_Y["BOT"])], 0.3)
            layout.via(route_x, TRACK_Y["BOT"], "met2", "met3")
            reach("BOT", route_x)

    # electrode onto the top drain
    top = terminals[-1]
    d_left, d_right, (d_bottom, d_top) = top["d_span"]
    ey = (d_bottom + d_top) / 2
    layout.via(BUS_X["E"], ey, "met2", "met3")
    layout.wire("met2", [(BUS_X["E"], ey), (d_left + 0.25, ey)], 0.3)
    layout.via(d_left + 0.25, ey, "met1", "met2")

    # the deep n-well rings joined on the right and tied to VSTIM
    ring_x = x + width + 2.2 - 0.5 - 0.205
    bottom = STACK_Y[0] - 1.75 - 2.2 + 0.5 - 0.205
    top_y = STACK_Y[-1] + 11.45 + 2.2 - 0.5 + 0.205
    layout.rect("met1", ring_x + 0.03, bottom + 0.05, ring_x + 0.38, top_y - 0.05)
    layout.label("met1", "VSTIM", ring_x + 0.2, (bottom + top_y) / 2)


def buses(layout):
    for net, x in BUS_X.items():
        low = TRACK_Y.get(net, 0.0) - 0.3 if net != "E" else 0.0
        layout.rect("met3", x - 0.4, low, x + 0.4, 91.0)
    for net, x in BUS_X.items():
        layout.label("met3", net, x, 45.0)
        if net in TRACK_Y:
            reach(net, x)


# Each track runs from the first terminal of its net to the last.
SPAN = {}


def reach(net, x):
    low, high = SPAN.get(net, (x, x))
    SPAN[net] = (min(low, x), max(high, x))


def tracks(layout):
    for net, y in TRACK_Y.items():
        low, high = SPAN[net]
        start, end = low - 0.5, high + 0.5
        layout.rect("met3", start, y - 0.3, end, y + 0.3)
        if net in ("VDD", "VSS", "VBN", "RG", "IBUS", "GND_EN", "SEL_EN", "BLD_EN", "BOT", "BLD"):
            layout.label("met3", net, end - 1.0, y)


def terminal(layout, point, net):
    x, y = point
    reach(net, x)
    layout.via(x, y, "met1", "met2")
    layout.wire("met2", [(x, y), (x, TRACK_Y[net])], 0.3)
    layout.via(x, TRACK_Y[net], "met2", "met3")


def device(layout, x, width, length, fingers, nets, kind="lv", well=None):
    """A device of the lower row, its top at ROW_TOP, each terminal taken up to its track."""
    lift = 2.7 if well else 0.0
    y = ROW_TOP - lift - 1.45 - width
    pins = layout.nmos(x, y, width, length, fingers, kind)
    left, bottom, right, top = pins["box"]
    gate, drain, source = nets
    terminal(layout, pins["g"], gate)

    s_left, s_right, (s_bottom, s_top) = pins["s_span"]
    d_left, d_right, (d_bottom, d_top) = pins["d_span"]
    layout.rect("met1", s_right - 0.2, s_bottom, right + 0.85, s_top)
    layout.rect("met1", d_right - 0.2, d_bottom, right + 1.65, d_top)
    if gate == drain:
        layout.rect("met1", left + 0.05, pins["g"][1] - 0.3, left + 0.45, d_top)
        layout.rect("met1", left + 0.05, d_bottom, d_left + 0.2, d_top)
    else:
        terminal(layout, (right + 1.4, (d_bottom + d_top) / 2), drain)
    terminal(layout, (right + 0.6, (s_bottom + s_top) / 2), source)

    if kind == "hv":
        layout.tap_strip(left, y - 1.95, right, "p")
        layout.rect("met1", right - 0.3, y - 1.92, right + 2.45, y - 1.57)
        terminal(layout, (right + 2.2, y - 1.75), "VSS")
    if well:
        layout.tap_strip(x - 0.03, y - 1.75, s_right, "p")
        layout.rect("met1", x + 0.03, y - 1.72, s_right, y - 0.4)
        ring = layout.deep_well(left - 2.2, y - 1.75 - 2.2, right + 2.2 + 1.8, top + 2.2)
        terminal(layout, (ring[0] + 0.8, ring[3] - 0.2), well)
        return right + 1.8 + 2.2 + 6.0
    return right + 4.0


def lower_row(layout):
    x = 135.0
    for gate_node in ("G4", "G3", "G2"):
        x = device(layout, x, 1.0, 0.5, 1, ("RG", gate_node, "VON"), "hv") + 2.0
    high_voltage = x - 3.0
    x = device(layout, x, 10.0, 0.5, 20, ("VDD", "VDD", "VON"), "lvt", well="VDD")
    for _ in range(4):
        x = device(layout, x, 20.0, 20.0, 1, ("VON", "VSS", "VSS"))
    for _ in range(4):
        x = device(layout, x, 4.0, 16.0, 1, ("VBN", "VON", "VSS"))
    x = device(layout, x, 2.0, 16.0, 1, ("VBN", "BLD", "VSS"))
    x = device(layout, x, 0.42, 0.15, 1, ("BLD_EN", "BOT", "BLD"))
    x = device(layout, x, 9.0, 0.5, 2, ("GND_EN", "BOT", "VSS"))
    x = device(layout, x, 10.0, 0.15, 3, ("SEL_EN", "BOT", "IBUS"))
    end = x + 2.0

    # substrate tap along the row, tied to VSS
    tap_y = ROW_TOP - 1.45 - 20.0 - 3.2
    layout.tap_strip(118.0, tap_y, end, "p")
    terminal(layout, (118.6, tap_y + 0.2), "VSS")
    layout.tap_strip(high_voltage, ROW_TOP + 0.3, end, "p")
    terminal(layout, (end - 0.6, ROW_TOP + 0.5), "VSS")
    return end


def build(path):
    SPAN.clear()
    layout = Layout("yb_hva")
    divider(layout)
    dummy_ties(layout)
    stack(layout)
    buses(layout)
    lower_row(layout)
    tracks(layout)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/yb_hva.gds")
