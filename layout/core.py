"""Draws the culmen-count core (integrator ota, Cf, packet capacitor and switches) for sky130."""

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
CAP_PITCH = 6.0       # a packet unit's bottom-plate tap keeps 1.34 um from the next capm (capm.11)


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
    """Cf and the packet capacitor as equal mim units, common centroid, with a ring of dummies.

    The 4 x 4 units inside the ring hold the two packet units on a diagonal through the centre and the
    fourteen units of Cf around them. Top plates (c0) reach met4 strips in the gaps between rows: sum in
    gaps 0, 2 and 4, the packet's top plate in gaps 1 and 3. Bottom plates (c1) are met3.
    """

    SIZE = 6

    def __init__(self, canvas, x0, y0):
        self.canvas, self.x0, self.y0 = canvas, x0, y0
        self.packet = {(2, 2), (3, 3)}
        self.width = self.SIZE * CAP_PITCH
        self.packet_bottom = []
        self.draw()

    def centre(self, row, column):
        return snap(self.x0 + (column + 0.5) * CAP_PITCH), snap(self.y0 + (row + 0.5) * CAP_PITCH)

    def gap_y(self, gap):
        return snap(self.y0 + (gap + 1) * CAP_PITCH)

    def role(self, row, column):
        if row in (0, self.SIZE - 1) or column in (0, self.SIZE - 1):
            return "dummy"
        return "packet" if (row, column) in self.packet else "cf"

    def draw(self):
        canvas = self.canvas
        half = CAP_UNIT / 2
        plate = half + 0.3
        for row in range(self.SIZE):
            for column in range(self.SIZE):
                x, y = self.centre(row, column)
                canvas.box("capm", x - half, y - half, x + half, y + half)
                canvas.box("met3", x - plate, y - plate, x + plate, y + plate)
                cuts(canvas, "via3", x - half, y - half, x + half, y + half, VIA3, 0.2, 0.5, 0.5)
                canvas.box("met4", x - half + 0.4, y - half + 0.4, x + half - 0.4, y + half - 0.4)
                self.connect(row, column, x, y, half, plate)

        # bottom plate bridges: cf to cf inside, dummy to dummy round the ring
        for row in range(self.SIZE):
            for column in range(self.SIZE):
                here = self.role(row, column)
                x, y = self.centre(row, column)
                if here == "packet":
                    continue
                if column + 1 < self.SIZE and self.role(row, column + 1) == here:
                    canvas.box("met3", x, y - 0.5, x + CAP_PITCH, y + 0.5)
                if row + 1 < self.SIZE and self.role(row + 1, column) == here:
                    canvas.box("met3", x - 0.5, y, x + 0.5, y + CAP_PITCH)

        # met4 strips in the gaps
        right = self.x0 + self.width
        first = self.centre(1, 1)[0] - half
        for gap in (0, 2, 4):
            y = self.gap_y(gap)
            canvas.box("met4", first, y - 0.25, right + 1.85, y + 0.25)

        # sum joins its strips at the right; the packet's strips drop to met3 before that join
        self.sum_x = snap(right + 1.6)
        canvas.box("met4", self.sum_x - 0.25, self.gap_y(0) - 0.25, self.sum_x + 0.25, self.gap_y(4) + 0.25)
        self.top_ends = []
        for gap, column in ((1, 2), (3, 3)):
            y = self.gap_y(gap)
            end = snap(right + 0.7)
            canvas.box("met4", self.centre(1, column)[0] - 0.25, y - 0.25, end, y + 0.25)
            via3(canvas, end, y)
            self.top_ends.append((end, y))

    def connect(self, row, column, x, y, half, plate):
        canvas = self.canvas
        role = self.role(row, column)
        if role == "dummy":
            # top plate to the ring's bottom plates, through a via3 outside the capm
            if column in (0, self.SIZE - 1):
                direction = -1 if column == 0 else 1
                tx = snap(x + direction * (half + 0.75))
                canvas.box("met3", x, y - 0.5, tx + direction * 0.3, y + 0.5)
                canvas.box("met4", x, y - 0.25, tx + direction * 0.25, y + 0.25)
                canvas.square("via3", tx, y, VIA3)
            else:
                direction = -1 if row == 0 else 1
                ty = snap(y + direction * (half + 0.75))
                canvas.box("met3", x - 0.5, y, x + 0.5, ty + direction * 0.3)
                canvas.box("met4", x - 0.25, y, x + 0.25, ty + direction * 0.25)
                canvas.square("via3", x, ty, VIA3)
            return

        if role == "packet":
            gap = row - 1 if row == 2 else row
            # bottom plate out to a via2 in the gap beside it, where no cf bridge runs
            side = -1 if row == 2 else 1
            vx = snap(x + side * (plate + 0.3))
            canvas.box("met3", min(x, vx) - 0.2, y - 0.3, max(x, vx) + 0.2, y + 0.3)
            via2(canvas, vx, y)
            self.packet_bottom.append((vx, y))
        else:
            gap = {1: 0, 2: 2, 3: 2, 4: 4}[row]

        # stub from the unit's met4 to its gap strip
        gy = self.gap_y(gap)
        edge = y + (half - 0.4) * (1 if gy > y else -1)
        canvas.box("met4", x - 0.25, min(edge, gy), x + 0.25, max(edge, gy))


def pairs(order, drains):
    """Columns and gates of a row of finger pairs that share a drain, sources between the pairs,
    with a dummy at each end."""
    source = drains["source"]
    columns = [source, source]
    gates = [None]
    for device in order:
        columns += [drains[device], source]
        gates += [drains["gate"][device]] * 2
    columns.append(source)
    gates.append(None)
    return columns, gates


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


def draw_ota(canvas, centre, y, left, right):
    """The folded-cascode ota in matched rows, trunks at the sides. Returns the trunks."""
    stack = Stack(canvas, centre, y)
    rows = {}
    half = 19.5

    # folding sinks, two rows in a b a b a and b a b a b
    sinks = {"source": "vss", "a": "fold1", "b": "fold2", "gate": {"a": "vbn", "b": "vbn"}}
    ptap_bottom = stack.tap("p", centre - half, centre + half)
    for name, order in (("sinks_1", "ababa"), ("sinks_2", "babab")):
        columns, gates = pairs(order, sinks)
        rows[name] = stack.row("n", 2, 2, columns, gates, {"vbn": "top"}, ["vss", "fold1", "fold2"])

    # nmos cascodes, mirrored halves
    rows["ncas_1"] = stack.row("n", 2, 2, ["fold1", "mirror", "fold1", "mirror"], ["vcn"] * 3, {"vcn": "top"},
                               ["fold1", "mirror", None], gap=0.0, offset=-4.0)
    stack.y = rows["ncas_1"].y0 - 0.13
    rows["ncas_2"] = stack.row("n", 2, 2, ["out", "fold2", "out", "fold2"], ["vcn"] * 3, {"vcn": "top"},
                               ["fold2", None, "out"], offset=4.0)
    ptap_middle = stack.tap("p", centre - half, centre + half, gap=0.8)

    # input pair in its own well on the tail, a b b a over b a a b, dummies at the ends
    stack.y += 0.5
    pair = {"source": "tail", "a": "fold1", "b": "fold2", "gate": {"a": "vss", "b": "sum"}}
    pair_tap = stack.tap("n", centre - 8.0, centre + 8.0, gap=0.3)
    for name, order in (("pair_1", "abba"), ("pair_2", "baab")):
        columns, gates = pairs(order, pair)
        rows[name] = stack.row("p", 7.5, 1, columns, gates, {"vss": "top", "sum": "bottom"},
                               ["tail", "fold1", "fold2"], gap=0.3)
    pair_tap_top = stack.tap("n", centre - 8.0, centre + 8.0)
    pair_well = well(canvas, [rows["pair_1"], rows["pair_2"]],
                     (centre - 8.0, centre + 8.0, pair_tap - 0.205, pair_tap_top + 0.205))
    stack.y = snap(pair_well[1] + 1.5)

    # tail, cascodes and top mirror in the supply well
    vdd_tap_bottom = stack.tap("n", centre - half, centre + half, gap=0.3)
    columns = ["vdd", "vdd"] + ["tail", "vdd"] * 7 + ["vdd"]
    rows["tail"] = stack.row("p", 4, 2, columns, [None] + ["vbp"] * 14 + [None], {"vbp": "top"}, ["vdd", "tail"])
    rows["pcas_1"] = stack.row("p", 4, 2, ["top1", "mirror", "top1", "mirror"], ["vcp"] * 3, {"vcp": "top"},
                               ["top1", "mirror", None], gap=0.0, offset=-4.0)
    stack.y = rows["pcas_1"].y0 - 0.13
    rows["pcas_2"] = stack.row("p", 4, 2, ["out", "top2", "out", "top2"], ["vcp"] * 3, {"vcp": "top"},
                               ["top2", None, "out"], offset=4.0)
    rows["top"] = stack.row("p", 4, 1, ["top1", "vdd", "top2", "vdd", "top1"], ["mirror"] * 4, {"mirror": "top"},
                            ["vdd", "top1", "top2"], gap=0.3)
    vdd_tap_top = stack.tap("n", centre - half, centre + half)
    well(canvas, [rows["tail"], rows["pcas_1"], rows["pcas_2"], rows["top"]],
         (centre - half, centre + half, vdd_tap_bottom - 0.205, vdd_tap_top + 0.205))

    # trunks
    pitch = 0.8
    left_nets = ["sum", "out", "vdd", "vss", "vcp", "vcn", "vbn", "top1", "fold1"]
    right_nets = ["fold2", "top2", "mirror", "tail", "vbp"]
    positions = {net: snap(left + index * pitch) for index, net in enumerate(left_nets)}
    positions.update({net: snap(right + index * pitch) for index, net in enumerate(right_nets)})
    trunks = Trunks(canvas, positions, y - 3.0, stack.y + 0.5)

    # each row's buses and gate bars to their trunks
    wiring = {
        "sinks_1": (["vss", "fold1", "fold2"], ["vbn"]),
        "sinks_2": (["vss", "fold1", "fold2"], ["vbn"]),
        "ncas_1": (["fold1", "mirror"], ["vcn"]),
        "ncas_2": (["out", "fold2"], ["vcn"]),
        "pair_1": (["tail", "fold1", "fold2"], ["vss", "sum"]),
        "pair_2": (["tail", "fold1", "fold2"], ["vss", "sum"]),
        "tail": (["vdd", "tail"], ["vbp"]),
        "pcas_1": (["top1", "mirror"], ["vcp"]),
        "pcas_2": (["out", "top2"], ["vcp"]),
        "top": (["vdd", "top1", "top2"], ["mirror"]),
    }
    for name, (buses, bars) in wiring.items():
        for net in buses:
            trunks.bus(rows[name], net)
        for net in bars:
            trunks.bar(rows[name], net)

    for tap_y, net in ((ptap_bottom, "vss"), (ptap_middle, "vss"), (vdd_tap_bottom, "vdd"), (vdd_tap_top, "vdd")):
        trunks.tap(tap_y, centre - half + 0.3, net)
    for tap_y in (pair_tap, pair_tap_top):
        trunks.tap(tap_y, centre + 8.0 - 0.3, "tail")
    return trunks, rows


def draw_switches(canvas, array, trunks, bottom):
    """The packet's switches between the capacitor array and the ota."""
    sx = array.x0 + array.width
    y = 2.0
    up = 5.0
    charge_n = Row(canvas, (sx + 2.8), y, "n", 0.42, 0.15, ["vref", "top"], ["phi1"], {"phi1": "bottom"}, [], lvt=True)
    dump_n = Row(canvas, (sx + 4.4), y, "n", 0.42, 0.15, ["top", "mid", "sum"], ["dump", "dump"], {"dump": "bottom"}, [])
    guard_n = Row(canvas, (sx + 6.4), y, "n", 0.42, 0.15, ["mid", "vss"], ["guard"], {"guard": "bottom"}, [])
    charge_p = Row(canvas, (sx + 2.8), up, "p", 0.42, 0.35, ["vref", "top"], ["phi1_b"], {"phi1_b": "top"}, [], lvt=True)
    dump_p = Row(canvas, (sx + 4.4), up, "p", 0.42, 0.15, ["top", "mid"], ["dump_b"], {"dump_b": "top"}, [])
    tap_row(canvas, "p", (sx + 7.8), (sx + 9.0), y + 0.21)
    tap_row(canvas, "n", (sx + 6.0), (sx + 7.2), up + 0.21)
    canvas.box("nwell", (sx + 2.3), 4.5, (sx + 7.7), 6.5)

    def column(row, index):
        return row.column_x[index]

    def riser(x, y1, y2):
        canvas.box("met1", x - 0.13, y1, x + 0.13, y2)

    # between the rows on met1
    riser(column(charge_n, 0), y, up + 0.42)                          # vref
    riser(column(charge_n, 1), y, 3.9)                                # top
    riser(column(charge_p, 1), 3.2, up + 0.42)
    canvas.box("met1", column(charge_n, 1) - 0.13, 3.2, column(charge_p, 1) + 0.13, 3.9)
    riser(column(dump_n, 0), y, up + 0.42)                            # top
    riser(column(dump_n, 1), y, up + 0.42)                            # mid
    riser(column(guard_n, 0), y, 3.05)                                # mid
    riser(column(dump_n, 2), y, 4.76)                                 # sum
    canvas.box("met1", column(guard_n, 1), y, (sx + 7.9), y + 0.42)          # vss to the tap

    # mid link
    via1(canvas, column(dump_n, 1), 2.9)
    via1(canvas, column(guard_n, 0), 2.9)
    canvas.box("met2", column(dump_n, 1), 2.75, column(guard_n, 0), 3.05)

    # top: the array's packet strips come down on met3 at the array's edge
    top_x = array.top_ends[0][0]
    canvas.box("met3", top_x - 0.25, 3.05, top_x + 0.25, array.top_ends[1][1])
    canvas.box("met3", top_x - 0.25, 3.05, column(charge_n, 1), 3.55)
    via2(canvas, column(charge_n, 1), 3.3)
    via1(canvas, column(charge_n, 1), 3.3)
    via1(canvas, column(dump_n, 0), 3.3)
    canvas.box("met2", column(charge_n, 1), 3.15, column(dump_n, 0), 3.45)

    # vref out to the right, then down to the edge on met3
    via1(canvas, column(charge_n, 0), 3.9)
    canvas.box("met2", column(charge_n, 0), 3.75, (sx + 8.4), 4.05)
    via2(canvas, (sx + 8.4), 3.9)
    canvas.box("met3", (sx + 8.2), bottom, (sx + 8.6), 3.9)
    canvas.label("met3", "vref", (sx + 8.2), bottom, (sx + 8.6), bottom + 0.5)

    # sum up to met4 and across to the array's sum strip
    stack(canvas, column(dump_n, 2), 4.6, "met1", "met4")
    canvas.box("met4", array.sum_x - 0.25, 4.35, column(dump_n, 2), 4.85)
    canvas.box("met4", array.sum_x - 0.25, 4.35, array.sum_x + 0.25, array.gap_y(0))

    # nmos gates straight down to the edge
    for row, net in ((charge_n, "phi1"), (dump_n, "dump"), (guard_n, "guard")):
        members = [index for index, gate in enumerate(row.gates) if gate == net]
        x = snap((row.gate_x(members[0])[0] + row.gate_x(members[-1])[1]) / 2)
        canvas.box("met1", x - 0.15, bottom, x + 0.15, row.bar_y[net])
        canvas.label("met1", net, x - 0.15, bottom, x + 0.15, bottom + 0.5)

    # pmos gates up, across and down to the edge on met3
    for row, net, level, x in ((dump_p, "dump_b", 7.0, (sx + 9.4)), (charge_p, "phi1_b", 7.6, (sx + 10.2))):
        members = [index for index, gate in enumerate(row.gates) if gate == net]
        gate_x = snap((row.gate_x(members[0])[0] + row.gate_x(members[-1])[1]) / 2)
        via1(canvas, gate_x, row.bar_y[net])
        canvas.box("met2", gate_x - 0.15, row.bar_y[net], gate_x + 0.15, level + 0.15)
        canvas.box("met2", gate_x - 0.15, level - 0.15, x, level + 0.15)
        via2(canvas, x, level)
        canvas.box("met3", x - 0.2, bottom, x + 0.2, level)
        canvas.label("met3", net, x - 0.2, bottom, x + 0.2, bottom + 0.5)

    # supplies to the ota's trunks
    trunks.tap(y + 0.21, (sx + 8.7), "vss")
    trunks.tap(up + 0.21, (sx + 6.9), "vdd")


def draw(out):
    canvas = Canvas("core")
    bottom = -3.0
    array = CapArray(canvas, 0.0, 0.0)
    left = array.x0 + array.width + 12.4
    trunks, rows = draw_ota(canvas, left + 27.0, 0.0, left, left + 47.5)
    draw_switches(canvas, array, trunks, bottom)

    # sum from the array to its trunk, vint from cf's bottom plates to the ota output
    y = array.gap_y(2)
    canvas.box("met4", array.sum_x - 0.25, y - 0.25, trunks.x["sum"], y + 0.25)
    via3(canvas, trunks.x["sum"], y)
    x, y = array.centre(4, 4)[0], array.gap_y(3)
    via2(canvas, x, y)
    canvas.box("met2", x, y - 0.15, trunks.x["out"], y + 0.15)
    via2(canvas, trunks.x["out"], y)

    # vss rail under the array: the dummy ring and the packet's bottom plates
    rail = -1.0
    canvas.box("met2", 0.0, rail - 0.25, trunks.x["vss"], rail + 0.25)
    via2(canvas, trunks.x["vss"], rail)
    for column in range(1, CapArray.SIZE - 1):
        x = array.centre(0, column)[0]
        canvas.box("met3", x - 0.5, rail - 0.25, x + 0.5, 0.5)
        via2(canvas, x, rail)
    for x, y in array.packet_bottom:
        canvas.box("met2", x - 0.15, rail, x + 0.15, y)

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
