"""Draws the culmen-count core (integrator ota, Cf, the summing node's capacitor and clamp, the two packet capacitors
and their switches) for sky130."""

import argparse
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

GRID = 0.005

# device rules
COLUMN = 0.29         # source or drain column between gates, licon with 0.06 to poly
BAR_GAP = 0.35        # gate end to bar, so a bar clears the other bar's gate ends by 0.21
BAR = 0.37            # poly bar, licon with 0.1 all round
LICON = 0.17
MCON = 0.17
VIA1 = 0.15
VIA2 = 0.2
VIA3 = 0.2
BUS = 0.3             # met2 bus over a row, holds via1 and via2
TRUNK = 0.4           # met3 trunk
SDM = 0.125           # implant over diffusion
WELL = 0.18           # nwell over p+ diffusion
CAP_UNIT = 3.71       # capm side of one 30 ff mim unit, as in core.spice and packet.spice
CAP_PITCH = 6.0       # a 2.29 um gap between capms holds a met4 wire and keeps tabs 1.34 um from the next capm
LOW_UNIT = 1.56       # capm side of the 6 ff unit
SUM_SIDE = 26.0       # capm side of xcsum on the summing node, as in core.spice
SUM_GAP = 2.2         # capm to capm between the ring's top row and xcsum, 1.34 um past the ring's tabs
PLATE = 0.15          # bottom plate past its capm (capm.3 asks 0.14)
INSET = 0.24          # via3 centre inside a capm edge (capm.4 asks 0.14)

# ota sizes as in spice/ota.spice: w, l and units, or for the pair and the top mirror the whole w a side
# and its fingers
OTA = {
    "tail": (4, 2, 18),
    "pair": (300, 3, 16),
    "sink": (5, 5, 12),
    "ncas": (4, 1, 3),
    "pcas": (4, 2, 3),
    "top": (6, 1.5, 2),
}
OTA_ROWS = {"sink": 4, "tail": 1}

# rails under the array, and the bottom edge where the ports are labelled
VSS_RAIL = -1.0
VDD_RAIL = -1.8
VREF_RAIL = -2.5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.label_index = {key: self.layout.layer(*spec) for key, spec in LABELS.items()}
        self.pin_index = {key: self.layout.layer(*spec) for key, spec in PINS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, net, x1, y1, x2, y2):
        self.cell.shapes(self.pin_index[layer]).insert(db.DBox(x1, y1, x2, y2))
        text = db.DText(net, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        self.cell.shapes(self.label_index[layer]).insert(text)

    def write(self, path):
        self.layout.write(str(path))


def count_in(length, size, space, margin):
    """How many cuts of a size fit along a length with a margin at each end."""
    return max(1, int((length - 2 * margin + space) / (size + space) + 1e-9))


def cuts(canvas, layer, x1, y1, x2, y2, size, space, margin_x, margin_y):
    """An array of contact cuts, centred in a box."""
    columns = count_in(x2 - x1, size, space, margin_x)
    rows = count_in(y2 - y1, size, space, margin_y)
    pitch = size + space
    x0 = snap((x1 + x2) / 2 - (columns - 1) * pitch / 2)
    y0 = snap((y1 + y2) / 2 - (rows - 1) * pitch / 2)
    for column in range(columns):
        for row in range(rows):
            canvas.square(layer, x0 + column * pitch, y0 + row * pitch, size)


# vias, each with its own enclosures
def via1(canvas, x, y):
    canvas.square("via1", x, y, VIA1)
    canvas.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    canvas.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(canvas, x, y):
    canvas.square("via2", x, y, VIA2)
    canvas.box("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    canvas.box("met3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)


def via3(canvas, x, y):
    canvas.square("via3", x, y, VIA3)
    canvas.box("met3", x - 0.2, y - 0.3, x + 0.2, y + 0.3)
    canvas.box("met4", x - 0.2, y - 0.3, x + 0.2, y + 0.3)


def stack(canvas, x, y, low, high):
    """Vias from one metal up to another at one point."""
    order = ["met1", "met2", "met3", "met4"]
    for via in [via1, via2, via3][order.index(low):order.index(high)]:
        via(canvas, x, y)


def reach(gates, bars):
    """How far poly reaches below and above a row's diffusion: to a bar, or the gate's end cap."""
    below = BAR_GAP + BAR if "bottom" in bars.values() else 0.13
    above = BAR_GAP + BAR if "top" in bars.values() or None in gates else 0.13
    return below, above


def row_length(columns, gates, length):
    return len(columns) * COLUMN + len(gates) * length


class Row:
    """A row of gates on shared diffusion, with a met2 bus a net over it.

    columns: the diffusion net of each column, one more than gates. gates: the gate net of each gate,
    or None for a dummy, whose gate is tied to the column outside it. bars: the side ("top" or "bottom")
    of each gate net's poly bar.
    """

    def __init__(self, canvas, x0, y0, kind, width, length, columns, gates, bars, buses, lvt=False):
        self.canvas, self.x0, self.y0 = canvas, x0, y0
        self.kind, self.width, self.length = kind, width, length
        self.columns, self.gates, self.bars = columns, gates, bars
        self.column_x = [snap(x0 + COLUMN / 2 + index * (COLUMN + length)) for index in range(len(columns))]
        self.x1 = snap(x0 + row_length(columns, gates, length))
        self.y1 = snap(y0 + width)
        self.bus_y = {}
        self.bar_y = {}
        self.lvt = lvt
        self.draw(buses)

    def gate_x(self, index):
        left = self.x0 + COLUMN + index * (COLUMN + self.length)
        return snap(left), snap(left + self.length)

    def draw(self, buses):
        canvas = self.canvas
        canvas.box("diff", self.x0, self.y0, self.x1, self.y1)
        implant = "nsdm" if self.kind == "n" else "psdm"
        below, above = reach(self.gates, self.bars)
        canvas.box(implant, self.x0 - SDM, self.y0 - SDM, self.x1 + SDM, self.y1 + SDM)
        if self.lvt:
            canvas.box("lvtn", self.x0 - 0.18, self.y0 - below - 0.18, self.x1 + 0.18, self.y1 + above + 0.18)

        # source and drain columns
        for x in self.column_x:
            canvas.box("li", x - 0.085, self.y0 - 0.03, x + 0.085, self.y1 + 0.03)
            cuts(canvas, "licon", x - 0.085, self.y0, x + 0.085, self.y1, LICON, 0.17, 0.0, 0.06)
            cuts(canvas, "mcon", x - 0.085, self.y0, x + 0.085, self.y1, MCON, 0.19, 0.0, 0.06)
            canvas.box("met1", x - 0.13, self.y0, x + 0.13, self.y1)

        # gates and dummies
        for index, net in enumerate(self.gates):
            left, right = self.gate_x(index)
            if net is None:
                self.dummy(index, left, right)
                continue
            side = self.bars[net]
            if side == "top":
                canvas.box("poly", left, self.y0 - 0.13, right, self.y1 + BAR_GAP)
            else:
                canvas.box("poly", left, self.y0 - BAR_GAP, right, self.y1 + 0.13)

        # poly bars; a bar on short gates is widened to hold its licon
        widen = max(0.0, snap((0.33 - self.length) / 2 + 0.0025))
        for net, side in self.bars.items():
            members = [index for index, gate in enumerate(self.gates) if gate == net]
            left = self.gate_x(members[0])[0] - widen
            right = self.gate_x(members[-1])[1] + widen
            if side == "top":
                low = self.y1 + BAR_GAP
            else:
                low = self.y0 - BAR_GAP - BAR
            high = low + BAR
            canvas.box("poly", left, low, right, high)
            canvas.box("npc", self.x0 - 0.1, low, self.x1 + 0.1, high)
            for index in members:
                gate_left, gate_right = self.gate_x(index)
                cuts(canvas, "licon", gate_left, low, gate_right, high, LICON, 0.17, 0.05, 0.1)
            canvas.box("li", left, low + 0.02, right, high - 0.02)
            cuts(canvas, "mcon", left, low + 0.02, right, high - 0.02, MCON, 0.19, 0.0, 0.0)
            canvas.box("met1", left - 0.03, low - 0.01, right + 0.03, high + 0.01)
            self.bar_y[net] = snap((low + high) / 2)

        # met2 buses, a via1 on every column of the bus's net
        space = (self.width - len(buses) * BUS) / (len(buses) + 1)
        for order, net in enumerate(buses):
            if net is None:
                continue
            y = snap(self.y0 + space * (order + 1) + BUS * order + BUS / 2)
            self.bus_y[net] = y
            canvas.box("met2", self.x0 - 0.1, y - BUS / 2, self.x1 + 0.1, y + BUS / 2)
            for x, column in zip(self.column_x, self.columns):
                if column == net:
                    canvas.square("via1", x, y, VIA1)

    def dummy(self, index, left, right):
        """A dummy gate tied through a poly pad to the outer column beside it."""
        canvas = self.canvas
        outer = index if index == 0 else index + 1
        x = self.column_x[outer]
        low = self.y1 + BAR_GAP
        high = low + BAR
        canvas.box("poly", left, self.y0 - 0.13, right, high)
        pad_left, pad_right = (x - 0.185, right) if outer == index else (left, x + 0.185)
        canvas.box("poly", pad_left, low, pad_right, high)
        canvas.box("npc", self.x0 - 0.1, low, self.x1 + 0.1, high)
        canvas.square("licon", x, (low + high) / 2, LICON)
        canvas.box("li", x - 0.085, self.y1, x + 0.085, high)



def tap_row(canvas, kind, x1, x2, y):
    """A substrate (p) or well (n) tap strip centred on y, on li and met1."""
    canvas.box("tap", x1, y - 0.205, x2, y + 0.205)
    canvas.box("psdm" if kind == "p" else "nsdm", x1 - SDM, y - 0.33, x2 + SDM, y + 0.33)
    cuts(canvas, "licon", x1, y - 0.205, x2, y + 0.205, LICON, 0.17, 0.12, 0.12)
    canvas.box("li", x1, y - 0.085, x2, y + 0.085)
    cuts(canvas, "mcon", x1, y - 0.085, x2, y + 0.085, MCON, 0.19, 0.06, 0.0)
    canvas.box("met1", x1, y - 0.145, x2, y + 0.145)


class CapArray:
    """Cf and the 60 fF packet capacitor as equal mim units on one centroid, inside a ring of dummies.

    The 6 x 3 units inside the ring hold the packet's two units in the middle column, one above and one below
    the array's centre, and the sixteen units of Cf around them.
    """

    ROWS = 8
    COLUMNS = 5

    def __init__(self, canvas, x0, y0, joiner_x, drop_x):
        self.canvas, self.x0, self.y0 = canvas, x0, y0
        self.packet = {(3, 2), (4, 2)}
        self.width = self.COLUMNS * CAP_PITCH
        self.joiner_x, self.drop_x = joiner_x, drop_x
        self.draw()

    def centre(self, row, column):
        return snap(self.x0 + (column + 0.5) * CAP_PITCH), snap(self.y0 + (row + 0.5) * CAP_PITCH)

    def gap_x(self, column):
        """The gap to the right of a column."""
        return snap(self.x0 + (column + 1) * CAP_PITCH)

    def gap_y(self, row):
        """The gap above a row."""
        return snap(self.y0 + (row + 1) * CAP_PITCH)

    def role(self, row, column):
        if row in (0, self.ROWS - 1) or column in (0, self.COLUMNS - 1):
            return "dummy"
        return "packet" if (row, column) in self.packet else "cf"

    def units(self, role=None):
        return [(row, column) for row in range(self.ROWS) for column in range(self.COLUMNS)
                if role is None or self.role(row, column) == role]

    def draw(self):
        canvas = self.canvas
        for row, column in self.units():
            x, y = self.centre(row, column)
            mim(canvas, x, y, CAP_UNIT)
        self.draw_ring()
        self.draw_vint()
        self.draw_sum()
        self.draw_packet()

    def draw_ring(self):
        canvas = self.canvas
        ring = self.units("dummy")
        for row, column in ring:
            x, y = self.centre(row, column)
            if row in (0, self.ROWS - 1):
                direction = (0, -1 if row == 0 else 1)
            else:
                direction = (-1 if column == 0 else 1, 0)
            tie(canvas, x, y, CAP_UNIT, direction)
        bridges(canvas, [self.centre(*unit) for unit in ring])

        # the bottom row down to the vss rail
        for column in range(self.COLUMNS):
            x, y = self.centre(0, column)
            canvas.box("met3", x - 0.5, VSS_RAIL - 0.3, x + 0.5, y)
            via2(canvas, x, VSS_RAIL)

    def draw_vint(self):
        """Bottom plates of cf, bridged on met3 everywhere except across the gap under b's exit."""
        canvas = self.canvas
        cf = set(self.units("cf"))
        skip = {((3, 3), (4, 3))}
        joined = []
        for row, column in sorted(cf):
            for other in ((row, column + 1), (row + 1, column)):
                if other in cf and ((row, column), other) not in skip:
                    joined.append((self.centre(row, column), self.centre(*other)))
        for (x1, y1), (x2, y2) in joined:
            canvas.box("met3", min(x1, x2) - 0.5, min(y1, y2) - 0.5, max(x1, x2) + 0.5, max(y1, y2) + 0.5)

        # exit to the ota output from the top of the last row, below the ring
        x, y = self.centre(6, 3)
        self.vint = (x, snap(self.gap_y(6) - 0.55))
        canvas.box("met3", x - 0.25, y, x + 0.25, self.vint[1] + 0.3)
        via2(canvas, *self.vint)

    def draw_sum(self):
        """Top plates of cf on met4, in two combs that meet at the joiner beside the array."""
        canvas = self.canvas
        half = CAP_UNIT / 2
        low, high = self.gap_y(1), self.gap_y(5)
        for y in (low, high):
            path(canvas, "met4", 0.5, [(self.gap_x(0), y), (self.joiner_x, y)])
        path(canvas, "met4", 0.5, [(self.joiner_x, low), (self.joiner_x, high)])
        for row, column in self.units("cf"):
            x, y = self.centre(row, column)
            if row in (1, 5):
                points = [(x, y + half - INSET), (x, self.gap_y(row))]
            elif row in (2, 6):
                points = [(x, y - half + INSET), (x, self.gap_y(row - 1))]
            else:
                # rows beside the packet reach the combs down or up the outer gaps, away from t and b
                side = -1 if column == 1 else 1
                level = snap(y + (1.3 if row == 4 else -1.3))
                gap = snap(x + side * CAP_PITCH / 2)
                points = [(x + side * (half - INSET), level), (gap, level), (gap, high if row == 4 else low)]
            contact(canvas, *points[0])
            path(canvas, "met4", 0.3, points)

    def draw_packet(self):
        """t joined between the two units and taken out on met2; b out on met4 the other way."""
        canvas = self.canvas
        half = CAP_UNIT / 2
        (x, y_low), (_, y_high) = self.centre(3, 2), self.centre(4, 2)
        canvas.box("met3", x - 0.5, y_low, x + 0.5, y_high)
        self.t = (x, self.gap_y(3))
        via2(canvas, *self.t)

        # b from the corners that face the gap east of the packet
        bx = snap(self.gap_x(2) + 0.5)
        corner = x + half - INSET
        ends = (snap(y_low + half - INSET), snap(y_high - half + INSET))
        for level in ends:
            contact(canvas, corner, level)
            path(canvas, "met4", 0.3, [(corner, level), (bx, level)])
        path(canvas, "met4", 0.3, [(bx, ends[0]), (bx, ends[1])])
        path(canvas, "met4", 0.4, [(bx, self.gap_y(3)), (self.drop_x, self.gap_y(3))])
        stack(canvas, self.drop_x, self.gap_y(3), "met2", "met4")
        self.b = (self.drop_x, self.gap_y(3))


def draw_sum_capacitor(canvas, array):
    """xcsum above the ring: its bottom plate joins the ring's top row (vss) on met3, and its capm reaches the
    summing node's joiner on met4 from the north, clear of t and b."""
    half = SUM_SIDE / 2
    top_row = array.ROWS - 1
    x = array.centre(top_row, array.COLUMNS // 2)[0]
    ring_top = snap(array.centre(top_row, 0)[1] + CAP_UNIT / 2)
    y = snap(ring_top + SUM_GAP + half)
    mim(canvas, x, y, SUM_SIDE)
    for column in range(1, array.COLUMNS - 1):
        column_x = array.centre(top_row, column)[0]
        canvas.box("met3", column_x - 0.5, ring_top, column_x + 0.5, y - half)

    # a column of landings along the east edge, strapped on met4 and run to the top of the joiner
    edge = snap(x + half - INSET)
    pitch = 1.0
    count = count_in(SUM_SIDE - 2 * INSET, VIA3, pitch - VIA3, 0.0)
    levels = [snap(y + (index - (count - 1) / 2) * pitch) for index in range(count)]
    for level in levels:
        contact(canvas, edge, level)
    path(canvas, "met4", 0.33, [(edge, levels[0]), (edge, levels[-1])])
    path(canvas, "met4", 0.5, [(edge, y), (array.joiner_x, y), (array.joiner_x, array.gap_y(5))])


def mim(canvas, x, y, side):
    half = side / 2
    canvas.box("capm", x - half, y - half, x + half, y + half)
    canvas.box("met3", x - half - PLATE, y - half - PLATE, x + half + PLATE, y + half + PLATE)


def contact(canvas, x, y):
    """One via3 on a capm. Magic reads met4 over the bottom plate as coupling, so the landing stays small."""
    canvas.square("via3", x, y, VIA3)
    canvas.square("met4", x, y, 0.33)


def tie(canvas, x, y, side, direction):
    """A dummy's capm to its own bottom plate, through a via3 just outside the capm."""
    half = side / 2
    dx, dy = direction
    inside = (x + dx * (half - INSET), y + dy * (half - INSET))
    outside = (x + dx * (half + 0.3), y + dy * (half + 0.3))
    tab = (x + dx * (half + 0.5), y + dy * (half + 0.5))
    contact(canvas, *inside)
    path(canvas, "met4", 0.33, [inside, outside])
    canvas.square("via3", *outside, VIA3)
    path(canvas, "met3", 0.5, [(x, y), tab])


def bridges(canvas, centres):
    """Met3 bridges between neighbouring units of one net on the pitch."""
    points = set(centres)
    for x, y in centres:
        for other in ((snap(x + CAP_PITCH), y), (x, snap(y + CAP_PITCH))):
            if other in points:
                canvas.box("met3", min(x, other[0]) - 0.5, min(y, other[1]) - 0.5,
                           max(x, other[0]) + 0.5, max(y, other[1]) + 0.5)


def path(canvas, layer, width, points):
    """A wire through points on one layer, each segment squared off half a width past its ends."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        canvas.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


class Stack:
    """Places rows upward from a start height, each with its own gap."""

    def __init__(self, canvas, centre, y):
        self.canvas, self.centre, self.y = canvas, centre, y

    def row(self, kind, width, length, columns, gates, bars, buses, gap=0.6, offset=0.0, lvt=False):
        below, above = reach(gates, bars)
        x0 = snap(self.centre + offset - row_length(columns, gates, length) / 2)
        row = Row(self.canvas, x0, snap(self.y + below), kind, width, length, columns, gates, bars, buses, lvt)
        self.y = snap(row.y1 + above + gap)
        return row

    def tap(self, kind, x1, x2, gap=0.6):
        y = snap(self.y + 0.205)
        tap_row(self.canvas, kind, x1, x2, y)
        self.y = snap(y + 0.205 + gap)
        return y


class Trunks:
    """Vertical met3 trunks, one a net, at fixed x."""

    def __init__(self, canvas, positions, y1, y2):
        self.canvas, self.x, self.y1, self.y2 = canvas, positions, y1, y2
        for x in positions.values():
            canvas.box("met3", x - TRUNK / 2, y1, x + TRUNK / 2, y2)

    def bus(self, row, net, trunk=None):
        """Extends a row's met2 bus to the trunk of its net."""
        x = self.x[trunk or net]
        y = row.bus_y[net]
        self.canvas.box("met2", min(x, row.x0), y - BUS / 2, max(x, row.x1), y + BUS / 2)
        via2(self.canvas, x, y)

    def bar(self, row, net, trunk=None):
        """Takes a gate bar to the trunk of its net on met2."""
        x = self.x[trunk or net]
        y = row.bar_y[net]
        members = [index for index, gate in enumerate(row.gates) if gate == net]
        end = row.gate_x(members[0])[0] + 0.13 if x < row.x0 else row.gate_x(members[-1])[1] - 0.13
        via1(self.canvas, end, y)
        self.canvas.box("met2", min(x, end), y - 0.15, max(x, end), y + 0.15)
        via2(self.canvas, x, y)

    def tap(self, y, x_from, net):
        """Takes a tap strip's met1 to a trunk."""
        x = self.x[net]
        via1(self.canvas, x_from, y)
        self.canvas.box("met2", min(x, x_from), y - 0.15, max(x, x_from), y + 0.15)
        via2(self.canvas, x, y)


def well(canvas, rows, tap_span, margin=WELL):
    x1 = min(min(row.x0 for row in rows), tap_span[0]) - margin
    x2 = max(max(row.x1 for row in rows), tap_span[1]) + margin
    y1 = min(min(row.y0 for row in rows), tap_span[2]) - margin
    y2 = max(max(row.y1 for row in rows), tap_span[3]) + margin
    canvas.box("nwell", x1, y1, x2, y2)
    return y1, y2


def finger_row(order, nets):
    """Columns and gates of a row of finger pairs that share a drain, one pair for each letter of order, with
    the sources between the pairs and a shorted dummy at each end."""
    source = nets["source"]
    columns, gates = [source, source], [None]
    for device in order:
        columns += [nets[device], source]
        gates += [nets["gate"][device]] * 2
    columns.append(source)
    gates.append(None)
    return columns, gates


def interleaved(fingers, rows):
    """Finger pairs of two devices of fingers each over an even number of rows, point-symmetric about the
    centre, so both devices share one centroid. Rows alternate a b a... and b a b..., and the upper half
    repeats the lower half turned end for end."""
    if fingers % 2 or rows % 2 or fingers % rows:
        raise ValueError(f"{fingers} fingers a side do not share out over {rows} rows")
    lower = ["".join("ab"[(index + place) % 2] for place in range(fingers // rows)) for index in range(rows // 2)]
    return lower + [order[::-1] for order in reversed(lower)]


def mirrored(fingers):
    """Two rows of finger pairs, a b b a... over its complement, for fingers a side."""
    if fingers % 4:
        raise ValueError(f"{fingers} fingers a side do not fill two rows of a b b a")
    first = "".join("a" if place % 4 in (0, 3) else "b" for place in range(fingers // 2))
    return [first, first.translate(str.maketrans("ab", "ba"))]


def alternating(source, drain, gate, fingers):
    """One device's fingers on alternate source and drain columns, a shorted dummy at each end."""
    columns = [source, source]
    for index in range(fingers):
        columns.append(drain if index % 2 == 0 else source)
    columns.append(columns[-1])
    return columns, [None] + [gate] * fingers + [None]


def span(fingers, length):
    """Length of a row of fingers with a dummy at each end."""
    return (fingers + 3) * COLUMN + (fingers + 2) * length


def draw_ota(canvas, left, y):
    """The folded-cascode ota in matched rows, trunks at the sides. Returns the trunks and the rows."""
    rows = {}
    wiring = {}
    tail_w, tail_l, tail_units = OTA["tail"]
    pair_w, pair_l, pair_fingers = OTA["pair"]
    sink_w, sink_l, sink_units = OTA["sink"]
    ncas_w, ncas_l, ncas_units = OTA["ncas"]
    pcas_w, pcas_l, pcas_units = OTA["pcas"]
    top_w, top_l, top_fingers = OTA["top"]

    # the widest row sets the taps and the trunks on the right
    sink_rows = OTA_ROWS["sink"]
    sink_orders = interleaved(sink_units, sink_rows)
    pair_orders = mirrored(pair_fingers)
    tail_rows = OTA_ROWS["tail"]
    pair_span = max(span(2 * len(order), pair_l) for order in pair_orders)
    spans = [span(2 * len(order), sink_l) for order in sink_orders]
    spans += [pair_span, span(-(-tail_units // tail_rows), tail_l)]
    half = snap(max(spans) / 2 + 1.0)
    centre = snap(left + 7.5 + half)
    stack = Stack(canvas, centre, y)

    # folding sinks in rows that are point-symmetric about their centre
    sinks = {"source": "vss", "a": "fold1", "b": "fold2", "gate": {"a": "vbn", "b": "vbn"}}
    taps = [(stack.tap("p", centre - half, centre + half), "vss")]
    for index, order in enumerate(sink_orders):
        columns, gates = finger_row(order, sinks)
        name = f"sinks_{index + 1}"
        rows[name] = stack.row("n", sink_w, sink_l, columns, gates, {"vbn": "top"}, ["vss", "fold1", "fold2"])
        wiring[name] = (["vss", "fold1", "fold2"], ["vbn"])

        # a substrate tap after every two rows keeps each diffusion within 15 um of one (LU.2)
        if index % 2 == 1 and index + 1 < len(sink_orders):
            taps.append((stack.tap("p", centre - half, centre + half), "vss"))

    # nmos cascodes, mirrored halves
    reach_x = row_length([0] * (ncas_units + 1), [0] * ncas_units, ncas_l) / 2 + 0.6
    columns = [("fold1", "mirror")[index % 2] for index in range(ncas_units + 1)]
    rows["ncas_1"] = stack.row("n", ncas_w, ncas_l, columns, ["vcn"] * ncas_units, {"vcn": "top"},
                               ["fold1", "mirror", None], gap=0.0, offset=-reach_x)
    stack.y = rows["ncas_1"].y0 - reach(["vcn"], {"vcn": "top"})[0]
    columns = [("out", "fold2")[index % 2] for index in range(ncas_units + 1)]
    rows["ncas_2"] = stack.row("n", ncas_w, ncas_l, columns, ["vcn"] * ncas_units, {"vcn": "top"},
                               ["fold2", None, "out"], offset=reach_x)
    wiring["ncas_1"] = (["fold1", "mirror"], ["vcn"])
    wiring["ncas_2"] = (["out", "fold2"], ["vcn"])
    taps.append((stack.tap("p", centre - half, centre + half, gap=0.8), "vss"))

    # input pair in its own well on the tail, a b b a... over b a a b..., dummies at the ends
    stack.y += 0.5
    pair = {"source": "tail", "a": "fold1", "b": "fold2", "gate": {"a": "vss", "b": "sum"}}
    pair_half = snap(pair_span / 2 + 0.5)
    pair_taps = [stack.tap("n", centre - pair_half, centre + pair_half, gap=0.3)]
    for index, order in enumerate(pair_orders):
        columns, gates = finger_row(order, pair)
        name = f"pair_{index + 1}"
        rows[name] = stack.row("p", snap(pair_w / pair_fingers), pair_l, columns, gates,
                               {"vss": "top", "sum": "bottom"}, ["tail", "fold1", "fold2"], gap=0.3)
        wiring[name] = (["tail", "fold1", "fold2"], ["vss", "sum"])
        pair_taps.append(stack.tap("n", centre - pair_half, centre + pair_half, gap=0.3))
    pair_tap, pair_tap_top = pair_taps[0], pair_taps[-1]
    pair_rows = [rows[f"pair_{index + 1}"] for index in range(len(pair_orders))]
    pair_well = well(canvas, pair_rows,
                     (centre - pair_half, centre + pair_half, pair_tap - 0.205, pair_tap_top + 0.205))
    stack.y = snap(pair_well[1] + 1.5)

    # tail, cascodes and top mirror in the supply well
    vdd_tap_bottom = stack.tap("n", centre - half, centre + half, gap=0.3)
    supply_rows = []
    per_row = [tail_units // tail_rows + (1 if index < tail_units % tail_rows else 0) for index in range(tail_rows)]
    for index, fingers in enumerate(per_row):
        columns, gates = alternating("vdd", "tail", "vbp", fingers)
        name = f"tail_{index + 1}"
        rows[name] = stack.row("p", tail_w, tail_l, columns, gates, {"vbp": "top"}, ["vdd", "tail"])
        wiring[name] = (["vdd", "tail"], ["vbp"])
        supply_rows.append(rows[name])
    reach_x = row_length([0] * (pcas_units + 1), [0] * pcas_units, pcas_l) / 2 + 0.6
    columns = [("top1", "mirror")[index % 2] for index in range(pcas_units + 1)]
    rows["pcas_1"] = stack.row("p", pcas_w, pcas_l, columns, ["vcp"] * pcas_units, {"vcp": "top"},
                               ["top1", "mirror", None], gap=0.0, offset=-reach_x)
    stack.y = rows["pcas_1"].y0 - reach(["vcp"], {"vcp": "top"})[0]
    columns = [("out", "top2")[index % 2] for index in range(pcas_units + 1)]
    rows["pcas_2"] = stack.row("p", pcas_w, pcas_l, columns, ["vcp"] * pcas_units, {"vcp": "top"},
                               ["top2", None, "out"], offset=reach_x)
    wiring["pcas_1"] = (["top1", "mirror"], ["vcp"])
    wiring["pcas_2"] = (["out", "top2"], ["vcp"])
    rows["top"] = stack.row("p", snap(top_w / top_fingers), top_l, ["top1", "vdd", "top2", "vdd", "top1"],
                            ["mirror"] * 4, {"mirror": "top"}, ["vdd", "top1", "top2"], gap=0.3)
    wiring["top"] = (["vdd", "top1", "top2"], ["mirror"])
    vdd_tap_top = stack.tap("n", centre - half, centre + half)
    well(canvas, supply_rows + [rows["pcas_1"], rows["pcas_2"], rows["top"]],
         (centre - half, centre + half, vdd_tap_bottom - 0.205, vdd_tap_top + 0.205))

    # trunks
    pitch = 0.8
    right = snap(centre + half + 1.0)
    left_nets = ["sum", "vss", "out", "vdd", "vcp", "vcn", "vbn", "top1", "fold1"]
    right_nets = ["fold2", "top2", "mirror", "tail", "vbp"]
    positions = {net: snap(left + index * pitch) for index, net in enumerate(left_nets)}
    positions.update({net: snap(right + index * pitch) for index, net in enumerate(right_nets)})
    trunks = Trunks(canvas, positions, y - 3.0, stack.y + 0.5)

    # each row's buses and gate bars to their trunks
    for name, (buses, bars) in wiring.items():
        for net in buses:
            trunks.bus(rows[name], net)
        for net in bars:
            trunks.bar(rows[name], net)

    for tap_y, net in taps + [(vdd_tap_bottom, "vdd"), (vdd_tap_top, "vdd")]:
        trunks.tap(tap_y, centre - half + 0.3, net)
    for tap_y in pair_taps:
        trunks.tap(tap_y, centre + pair_half - 0.3, "tail")
    return trunks, rows


def riser(canvas, x, y1, y2):
    canvas.box("met1", x - 0.13, min(y1, y2), x + 0.13, max(y1, y2))


def gate_line(canvas, row, net, bottom):
    """A gate bar straight down to the bottom edge on met1, labelled there."""
    members = [index for index, gate in enumerate(row.gates) if gate == net]
    x = snap((row.gate_x(members[0])[0] + row.gate_x(members[-1])[1]) / 2)
    canvas.box("met1", x - 0.15, bottom, x + 0.15, row.bar_y[net])
    canvas.label("met1", net, x - 0.15, bottom, x + 0.15, bottom + 0.5)
    return x


def draw_plate_switches(canvas, array, bottom):
    """phi1 and drive on plate t, left of the array, where t leaves it. Returns the supply drops."""
    y = 20.0
    phi1 = Row(canvas, -12.4, y, "n", 0.42, 4, ["vss", "t"], ["phi1"], {"phi1": "bottom"}, [])
    drive_n = Row(canvas, -7.0, y, "n", 0.42, 0.15, ["t", "vref"], ["drive"], {"drive": "bottom"}, [], lvt=True)
    drive_p = Row(canvas, -4.8, y, "p", 0.42, 0.35, ["vref", "t"], ["drive_b"], {"drive_b": "bottom"}, [],
                  lvt=True)
    tap_row(canvas, "p", -13.05, -6.3, 23.0)
    tap_row(canvas, "n", -3.3, -2.5, y + 0.21)
    well(canvas, [drive_p], (-3.3, -2.5, y + 0.005, y + 0.415), margin=0.4)

    # t from the array on met2, down to a bus over the three devices
    t_y, t_bus = array.t[1], 21.3
    path(canvas, "met2", 0.3, [array.t, (-3.0, t_y), (-3.0, t_bus)])
    path(canvas, "met2", 0.3, [(phi1.column_x[1], t_bus), (-3.0, t_bus)])
    for x in (phi1.column_x[1], drive_n.column_x[0], drive_p.column_x[1]):
        riser(canvas, x, y, t_bus + 0.16)
        via1(canvas, x, t_bus)

    # vref on a bus above t's, then down on met3 to the rail
    vref_bus = 22.1
    for x in (drive_n.column_x[1], drive_p.column_x[0]):
        riser(canvas, x, y, vref_bus + 0.16)
        via1(canvas, x, vref_bus)
    vref_x = -5.5
    path(canvas, "met2", 0.3, [(drive_n.column_x[1], vref_bus), (drive_p.column_x[0], vref_bus)])
    via2(canvas, vref_x, vref_bus)
    canvas.box("met3", vref_x - 0.2, VREF_RAIL, vref_x + 0.2, vref_bus)
    via2(canvas, vref_x, VREF_RAIL)

    # vss through the substrate tap, vdd through the well tap
    riser(canvas, phi1.column_x[0], y, 23.0)
    vss_x, vdd_x = -12.9, -2.9
    canvas.box("met1", vss_x - 0.15, VSS_RAIL, vss_x + 0.15, 23.0)
    via1(canvas, vss_x, VSS_RAIL)
    canvas.box("met1", vdd_x - 0.15, VDD_RAIL, vdd_x + 0.15, y + 0.21)
    via1(canvas, vdd_x, VDD_RAIL)

    for row, net in ((phi1, "phi1"), (drive_n, "drive"), (drive_p, "drive_b")):
        gate_line(canvas, row, net, bottom)
    return vss_x, vdd_x, vref_x


def draw_packet_switches(canvas, array, bottom, low, east):
    """The start-up clamp and dump on the summing node, guard on b, and phi1_low and drive_low on the low-light
    capacitor's t_low, right of the array."""
    y = 17.0
    sum_x, clamp_length = 32.4, 1
    # the clamp's sum column lands on sum_x
    clamp = Row(canvas, sum_x - 1.5 * COLUMN - clamp_length, y, "n", 0.42, clamp_length, ["vss", "sum"], ["clamp"],
                {"clamp": "bottom"}, [])
    dump = Row(canvas, 33.2, y, "n", 0.42, 0.15, ["sum", "b"], ["dump"], {"dump": "bottom"}, [])
    guard = Row(canvas, 34.6, y, "n", 0.42, 0.15, ["b", "vss"], ["guard"], {"guard": "bottom"}, [])
    phi1_low = Row(canvas, east, y, "n", 0.42, 4, ["t_low", "vss"], ["phi1_low"], {"phi1_low": "bottom"}, [])
    drive_n = Row(canvas, east + 5.6, y, "n", 0.42, 0.15, ["t_low", "vref"], ["drive_low"], {"drive_low": "bottom"},
                  [], lvt=True)
    drive_p = Row(canvas, east + 7.2, y, "p", 0.42, 0.35, ["vref", "t_low"], ["drive_low_b"],
                  {"drive_low_b": "bottom"}, [], lvt=True)
    tap_y = 19.8
    well_tap = (east + 8.6, east + 9.4)
    tap_row(canvas, "p", clamp.x0 - 0.2, east + 5.15, tap_y)
    tap_row(canvas, "n", *well_tap, y + 0.21)
    well(canvas, [drive_p], (*well_tap, y + 0.005, y + 0.415), margin=0.4)

    # sum: dump's drain west on met1 to the clamp's, and up to the joiner on met4
    canvas.box("met1", sum_x, y, dump.column_x[0], dump.y1)
    stack(canvas, sum_x, y + 0.21, "met1", "met4")
    path(canvas, "met4", 0.4, [(array.joiner_x, y + 0.21), (sum_x, y + 0.21)])

    # b: both switches up to the met2 line from the array, which goes on to the low-light capacitor
    b_y = array.b[1]
    for x in (dump.column_x[1], guard.column_x[0]):
        via1(canvas, x, y + 0.21)
        path(canvas, "met2", 0.3, [(x, y + 0.21), (x, b_y)])
    path(canvas, "met2", 0.3, [array.b, (guard.column_x[0], b_y)])
    path(canvas, "met2", 0.3, [(low.b[0], b_y), low.b])

    # t_low bus over the three devices, and up to the capacitor's tab
    t_bus = 18.6
    for x in (phi1_low.column_x[0], drive_n.column_x[0], drive_p.column_x[1]):
        riser(canvas, x, y, t_bus + 0.16)
        via1(canvas, x, t_bus)
    path(canvas, "met2", 0.3, [(phi1_low.column_x[0], t_bus), (drive_p.column_x[1], t_bus)])
    path(canvas, "met2", 0.3, [(low.t[0], t_bus), low.t])

    # vss: the sources to the substrate tap, which drops to the rail
    for x in (clamp.column_x[0], guard.column_x[1], phi1_low.column_x[1]):
        riser(canvas, x, y, tap_y)
    vss_x = east + 5.0
    canvas.box("met1", vss_x - 0.15, VSS_RAIL, vss_x + 0.15, tap_y)
    via1(canvas, vss_x, VSS_RAIL)

    # vref between the two halves of drive_low, down on met3 to its port and the rail
    vref_x = east + 6.75
    canvas.box("met1", drive_n.column_x[1], y, drive_p.column_x[0], drive_p.y1)
    via1(canvas, vref_x, y + 0.21)
    via2(canvas, vref_x, y + 0.21)
    canvas.box("met3", vref_x - 0.2, bottom, vref_x + 0.2, y + 0.21)
    via2(canvas, vref_x, VREF_RAIL)
    canvas.label("met3", "vref", vref_x - 0.2, bottom, vref_x + 0.2, bottom + 0.5)

    # vdd from the well tap
    vdd_x = east + 9.0
    canvas.box("met1", vdd_x - 0.15, VDD_RAIL, vdd_x + 0.15, y + 0.21)
    via1(canvas, vdd_x, VDD_RAIL)

    for row, net in ((clamp, "clamp"), (dump, "dump"), (guard, "guard"), (phi1_low, "phi1_low"), (drive_n, "drive_low"),
                     (drive_p, "drive_low_b")):
        gate_line(canvas, row, net, bottom)
    return vss_x, vdd_x, vref_x


class LowCapacitor:
    """The 6 fF capacitor beside the array's centre: b at its west edge, t_low from its south edge."""

    def __init__(self, canvas, x, y, b_x):
        half = LOW_UNIT / 2
        mim(canvas, x, y, LOW_UNIT)
        corner = (snap(x - half + INSET), snap(y + half - INSET))
        contact(canvas, *corner)
        path(canvas, "met4", 0.3, [corner, (b_x, corner[1])])
        stack(canvas, b_x, corner[1], "met2", "met4")
        self.b = (b_x, corner[1])
        self.t = (x, snap(y - half - 0.6))
        canvas.box("met3", x - 0.25, self.t[1] - 0.3, x + 0.25, y)
        via2(canvas, *self.t)


def draw(out):
    canvas = Canvas("core")
    bottom = -3.0
    array = CapArray(canvas, 0.0, 0.0, joiner_x=31.25, drop_x=30.45)

    # the low-light group sits east of b's switches, so that t_low's wires keep clear of b's
    east = 39.8
    low = LowCapacitor(canvas, east + 1.2, array.gap_y(3), b_x=33.5)
    left = east + 11.7
    trunks, rows = draw_ota(canvas, left, 0.0)
    drops = [draw_plate_switches(canvas, array, bottom), draw_packet_switches(canvas, array, bottom, low, east)]
    draw_sum_capacitor(canvas, array)

    # sum from the upper comb to its trunk, vint from cf's bottom plates to the ota output
    y = array.gap_y(5)
    path(canvas, "met4", 0.5, [(array.joiner_x, y), (trunks.x["sum"], y)])
    via3(canvas, trunks.x["sum"], y)
    x, y = array.vint
    path(canvas, "met2", 0.3, [(x, y), (trunks.x["out"], y)])
    via2(canvas, trunks.x["out"], y)

    # rails under the array
    west = min(drop[0] for drop in drops) - 0.2
    canvas.box("met2", west, VSS_RAIL - 0.25, trunks.x["vss"], VSS_RAIL + 0.25)
    via2(canvas, trunks.x["vss"], VSS_RAIL)
    canvas.box("met2", min(drop[1] for drop in drops) - 0.2, VDD_RAIL - 0.15, trunks.x["vdd"], VDD_RAIL + 0.15)
    via2(canvas, trunks.x["vdd"], VDD_RAIL)
    canvas.box("met2", min(drop[2] for drop in drops) - 0.2, VREF_RAIL - 0.15, max(drop[2] for drop in drops) + 0.2,
               VREF_RAIL + 0.15)

    # ports on the trunks
    for net, port in (("sum", "sum"), ("out", "vint"), ("vdd", "vdd"), ("vss", "vss"), ("vbp", "vbp"),
                      ("vbn", "vbn"), ("vcp", "vcp"), ("vcn", "vcn")):
        x = trunks.x[net]
        canvas.label("met3", port, x - TRUNK / 2, bottom, x + TRUNK / 2, bottom + 0.5)

    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(out)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/layout/core.gds"))
    draw(parser.parse_args().out)
