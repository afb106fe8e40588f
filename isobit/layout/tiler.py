"""Column and array tilers"""

from dataclasses import dataclass

import klayout.db as db

from isobit import netlist
from isobit.layout import periphery
from isobit.layout.periphery import bitline_places
from isobit.layout.bitcell import DICE_TRACKS, Drawing
from isobit.layout.primitives import DBU, LayoutError, Metrics, Rules, merge_shapes

LABEL_ROLES = ("local", "track", "bitline")


@dataclass
class Placed:
    """A row of the column: its drawing, its bottom edge and whether it is mirrored about its own middle"""
    name: str
    drawing: object
    bottom: int
    height: int
    mirrored: bool
    flipped: bool = False  # mirrored about the column's own middle, left to right
    width: int = 0

    def y(self, local):
        return self.bottom + (self.height - local if self.mirrored else local)

    def x(self, local):
        return self.width - local if self.flipped else local


class Tiler:
    """Shapes and labels by layer role in the top cell of a tiled block, from self.layout and self.top"""

    def __init__(self, design):
        self.design = design
        self.kit = design.kit
        self.r = Rules(self.kit)
        self.m = Metrics(self.r)
        self.roles = {role: layer for role, (layer, _) in self.kit.CELL_ROLES.items()}

    def layer(self, role):
        return self.layout.layer(*self.kit.LAYERS[self.roles.get(role, role)])

    def box(self, role, left, bottom, right, top):
        self.top.shapes(self.layer(role)).insert(db.Box(left, bottom, right, top))

    def square(self, role, x, y):
        size = self.r(f"{{{role}}}_size")
        self.box(role, x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)

    def label(self, role, net, x, y):
        layer = self.kit.LAYERS[f"{self.roles[role]}_label"]
        self.top.shapes(self.layout.layer(*layer)).insert(db.Text(net, db.Trans(self.r.down(x), self.r.down(y))))

    def pin(self, role, net, left, bottom, right, top):
        layer = self.kit.LAYERS[f"{self.roles[role]}_pin"]
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, right, top))
        self.label(role, net, (left + right) // 2, (bottom + top) // 2)


class Column(Tiler):
    """dice_col: the write latch rows at the bottom, the precharge row, then the cells"""

    def __init__(self, design):
        super().__init__(design)
        cell = Drawing(design, "dice_cell")
        self.width = cell.width
        self.bitlines = bitline_places(cell)

        # Stack the rows so that neighbours share the rail of their common edge
        self.rows = []
        bottom = 0
        for copy in range(len(netlist.COPIES)):
            row = periphery.driver(design, copy, self.bitlines, self.width)
            bottom = self.add(f"driver{copy}", row, row.height, bottom, mirrored=copy % 2 == 0)
        row = periphery.precharge(design, self.bitlines, self.width)
        bottom = self.add("precharge", row, row.height, bottom, mirrored=True)
        self.cell_rows = []
        for index in range(netlist.ROWS):
            cell = Drawing(design, "dice_cell")
            self.cell_rows.append(len(self.rows))
            bottom = self.add(f"cell{index}", cell, cell.rows.height, bottom, mirrored=index % 2 == 1)

        # Read rows: SA0 as drawn and SA1 mirrored both ways, each under its own output latch, then the C-element
        self.read_bottom = bottom
        bottom = self.add("sense0", periphery.sense(design, "sense0"), None, bottom, mirrored=False)
        bottom = self.add("sense1", periphery.sense(design, "sense1"), None, bottom, mirrored=True, flipped=True)
        bottom = self.add("olatch1", periphery.output_latch(design, 1, False), None, bottom, mirrored=False)
        bottom = self.add("olatch0", periphery.output_latch(design, 0, True), None, bottom, mirrored=True,
                          flipped=True)
        bottom = self.add("celement", periphery.celement(design), None, bottom, mirrored=False)
        self.height = bottom

    def add(self, name, drawing, height, bottom, mirrored, flipped=False):
        height = drawing.height if height is None else height
        self.rows.append(Placed(name, drawing, bottom, height, mirrored, flipped, self.width))
        return bottom + height

    def row(self, name):
        return next(placed for placed in self.rows if placed.name == name)

    def draw(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell("dice_col")

        # Place every row, mirrored rows about their own middle
        for placed in self.rows:
            child = self.layout.create_cell(placed.name)
            child.copy_tree(placed.drawing.draw().top_cell())
            if placed.mirrored and placed.flipped:
                trans = db.Trans(db.Trans.R180, self.width, placed.bottom + placed.height)
            elif placed.flipped:
                trans = db.Trans(db.Trans.M90, self.width, placed.bottom)
            elif placed.mirrored:
                trans = db.Trans(db.Trans.M0, 0, placed.bottom + placed.height)
            else:
                trans = db.Trans(0, placed.bottom)
            self.top.insert(db.CellInstArray(child.cell_index(), trans))

        # Flatten, and keep only the column's own labels and pins
        self.top.flatten(-1, True)
        for role in LABEL_ROLES:
            layer = self.roles[role]
            for suffix in ("_label", "_pin"):
                if f"{layer}{suffix}" in self.kit.LAYERS:
                    self.top.shapes(self.layout.layer(*self.kit.LAYERS[f"{layer}{suffix}"])).clear()

        self.draw_lines()
        self.draw_straps()
        self.draw_labels()
        self.merge()
        return self.layout

    def drivers(self):
        return [placed for placed in self.rows if placed.name.startswith("driver")]

    def line_places(self):
        """x of the lines of the latch rows on the bitline layer, which every driver row lands at the same place"""
        places = None
        for placed in self.drivers():
            pins = {net: x for net, (x, _) in placed.drawing.pins.items() if net in ("D", "GCLK", "WE")}
            if places is None:
                places = pins
            elif pins != places:
                raise LayoutError(f"dice_col: {placed.name} lands D, GCLK and WE at {pins}, not at {places}")
        return places

    def strap_places(self):
        """x of the VDD and VSS straps, each clear of every other line of the bitline layer"""
        m = self.m
        pitch = m.bitline + self.r.space("bitline", m.bitline)
        taken = sorted([*self.bitlines, *self.line_places().values()])

        # Run VSS straight on at the read rows' place where it clears every line below them
        straps = {}
        read_vss = periphery.read_plan(self.design)["lines"]["VSS"]
        if all(abs(read_vss - x) >= pitch for x in taken):
            straps["VSS"] = read_vss

        # Take the widest gap of each half for the others, VDD on the left and VSS on the right
        for net, side in (("VDD", 0), ("VSS", 1)):
            if net in straps:
                continue
            gaps = [(right - left, left, right) for left, right in zip(taken, taken[1:])
                    if ((left + right) // 2 < self.width // 2) == (side == 0)]
            width, left, right = max(gaps, default=(0, 0, 0))
            if width < 2 * pitch:
                raise LayoutError(f"dice_col: no room for the {net} strap between the lines at {taken}")
            straps[net] = self.r.down((left + right) // 2)
        return straps

    def line(self, x, bottom, top):
        half = self.m.bitline // 2
        self.box("bitline", x - half, bottom, x - half + self.m.bitline, top)

    def read_rows(self):
        return [placed for placed in self.rows if placed.bottom >= self.read_bottom]

    def vias_at(self, x):
        """y of every via of the read rows at x in the column"""
        return sorted(placed.y(local_y) for placed in self.read_rows() for local_x, local_y in placed.drawing.vias
                      if placed.x(local_x) == x)

    def read_lines(self):
        """(net, x, bottom, top) of each line of the read rows, the ports running to the top edge"""
        plan = periphery.read_plan(self.design)["lines"]
        places = periphery.sense_places(self.design)
        lines = []
        for net in ("SAE", "SP"):
            lines.append((net, plan[net], min(self.vias_at(plan[net])), self.height))
        x, _ = self.row("celement").drawing.pins["Q"]
        lines.append(("Q", x, min(self.vias_at(x)), self.height))
        for net, x in (("A0", places["A0"]), ("A1", places["A1"]), ("Q0_", plan["Q0_"]), ("Q1_", plan["Q1_"])):
            ys = self.vias_at(x)
            if len(ys) < 2:
                raise LayoutError(f"dice_col: the line of {net} at {x} nm has {len(ys)} vias, not two")
            lines.append((net, x, ys[0], ys[-1]))
        return lines

    def draw_lines(self):
        top = max(placed.bottom + placed.height for placed in self.drivers())
        for net, x in self.line_places().items():
            self.line(x, 0, top)

        # Each bitline ends at its amplifier's input via
        pad = self.m.bitline
        for x in self.bitlines:
            ys = self.vias_at(x)
            if not ys:
                raise LayoutError(f"dice_col: no amplifier input lands on the bitline at {x} nm")
            self.line(x, 0, ys[0] + pad)
        for net, x, bottom, top in self.read_lines():
            self.line(x, bottom - pad, min(top + pad, self.height))

    def rail_places(self, placed):
        """(net, y) of the centre of each rail of a placed row"""
        drawing = placed.drawing
        if hasattr(drawing, "rail_centres"):
            rails = drawing.rail_centres()
        else:
            rails = {net: (low + high) // 2 for net, (low, high) in drawing.rails.items()}
        return {net: self.r.down(placed.y(y)) for net, y in rails.items()}

    def draw_straps(self):
        """Straps on every rail, VSS moved clear of the read lines at the rail under the read rows"""
        self.straps = self.strap_places()
        read_vss = periphery.read_plan(self.design)["lines"]["VSS"]
        change = self.rail_places(self.rows[self.cell_rows[-1]])["VSS"]
        spans = {"VDD": [(self.straps["VDD"], 0, self.height)],
                 "VSS": [(self.straps["VSS"], 0, change), (read_vss, change, self.height)]}
        half = self.r.reach("bitline", "step", end=True)
        for net, pieces in spans.items():
            for x, bottom, top in pieces:
                self.line(x, max(bottom - half, 0), min(top + half, self.height))
                for placed in self.rows:
                    y = self.rail_places(placed)[net]
                    if bottom <= y <= top:
                        self.square("step", x, y)

    def draw_labels(self):
        m = self.m
        half = m.bitline // 2
        edge = m.bitline

        # Ports on the bitline layer at the bottom edge
        lines = {**dict(zip(netlist.BITLINES, self.bitlines)), **self.line_places(), **self.straps}
        for net, x in lines.items():
            self.pin("bitline", net, x - half, 0, x - half + m.bitline, edge)

        # Word lines, on each cell row's word-line track
        for index, row in enumerate(self.cell_rows):
            placed = self.rows[row]
            y = placed.y(placed.drawing.rows.wl)
            self.pin("track", f"WL{index}", 0, y - m.track // 2, self.width, y - m.track // 2 + m.track)

        # PRE_N on its landing in the precharge row
        placed = next(p for p in self.rows if p.name == "precharge")
        x, y = placed.drawing.pins["PRE_N"]
        y = placed.y(y)
        self.pin("track", "PRE_N", x - m.track // 2, y - m.track // 2, x - m.track // 2 + m.track,
                 y - m.track // 2 + m.track)

        # Read ports on the bitline layer at the top edge
        for net, x, bottom, top in self.read_lines():
            if top == self.height:
                self.pin("bitline", net, x - half, self.height - edge, x - half + m.bitline, self.height)
            else:
                self.label("bitline", net, x, top)

        # Amplifier outputs that no line takes, and the true node of each output latch
        places = periphery.sense_places(self.design)
        for half_index, (_, outputs, data, true, complement) in enumerate(netlist.READ_HALVES):
            placed = self.row(f"sense{half_index}")
            for net in outputs.split():
                if net != data:
                    x = places[net]
                    self.label("bitline", net, x, placed.y(next(y for vx, y in placed.drawing.vias
                                                                if placed.x(vx) == x)))
            placed = self.row(f"olatch{half_index}")
            x, y = placed.drawing.net_place("Q")
            self.label("track", true, placed.x(x), placed.y(y))

            # Label the latch's inverted clock, which closes its PMOS pass device
            x, y = placed.drawing.net_place("SPB")
            self.label("track", f"Xol{half_index}/SPB", placed.x(x), placed.y(y))

        # Storage nodes of every latch copy and every cell
        for copy, placed in enumerate(self.drivers()):
            true, complement = netlist.latch_nets(copy)
            for net, local in ((true, "Q"), (complement, "Q_")):
                x, y = placed.drawing.net_place(local)
                self.label("track", net, x, placed.y(y))
        for index, row in enumerate(self.cell_rows):
            placed = self.rows[row]
            for net in DICE_TRACKS:
                role, x, y = placed.drawing.labels[net]
                self.label(role, cell_net(index, net), x, placed.y(y))

    def merge(self):
        merge_shapes(self.top, self.layout.layer_indexes())


def cell_net(row, node):
    """Name of a storage node of a cell of the column, as the extracted netlist calls it"""
    return f"Xcell{row}/{node}"


def dice_col(design):
    return Column(design).draw()



class Array(Tiler):
    """dice8x8: a word-line driver beside each cell row on the left, then eight columns, every odd column
    mirrored about its own middle so that neighbouring columns meet edge to edge as mirror images"""

    def __init__(self, design):
        super().__init__(design)
        for role in ("lift", "strap"):
            if role not in self.roles:
                raise LayoutError(f"kit {self.kit.NAME} has no {role} layer for the straps of dice8x8")
        self.column = Column(design)
        self.driver = periphery.word_line_driver(design)
        self.left = self.driver.width
        self.pitch = self.column.width
        self.width = self.left + netlist.COLUMNS * self.pitch
        self.height = self.column.height
        self.strap_width = self.r.up(max(self.r("{strap}_width"), 2 * self.r.reach("strap", "lift")))
        self.strap_pitch = self.strap_width + self.r("{strap}_space")

    def x(self, column, local):
        """x in the array of a place in a column"""
        origin = self.left + column * self.pitch
        return origin + (self.pitch - local if column % 2 else local)

    def child(self, name, layout):
        """Copy a drawn cell in as a child without its labels and pins, which the array gives again"""
        cell = self.layout.create_cell(name)
        cell.copy_tree(layout.top_cell())
        for key, (layer, datatype) in self.kit.LAYERS.items():
            if key.endswith(("_label", "_pin")):
                cell.shapes(self.layout.layer(layer, datatype)).clear()
        return cell

    def draw(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell("dice8x8")
        column = self.child("dice_col", self.column.draw())
        driver = self.child("wldriver", self.driver.draw())

        # Place the columns, then a driver beside each cell row, mirrored as that row is
        for index in range(netlist.COLUMNS):
            origin = self.left + index * self.pitch
            trans = db.Trans(db.Trans.M90, origin + self.pitch, 0) if index % 2 else db.Trans(origin, 0)
            self.top.insert(db.CellInstArray(column.cell_index(), trans))
        for placed in self.cell_rows():
            if placed.mirrored:
                trans = db.Trans(db.Trans.M0, 0, placed.bottom + placed.height)
            else:
                trans = db.Trans(0, placed.bottom)
            self.top.insert(db.CellInstArray(driver.cell_index(), trans))
        self.top.flatten(-1, True)

        self.draw_straps()
        self.draw_labels()
        merge_shapes(self.top, self.layout.layer_indexes())
        return self.layout

    def cell_rows(self):
        return [self.column.rows[index] for index in self.column.cell_rows]

    def strap_places(self):
        """(net, y, x in a column of each line that the strap joins) of each strap"""
        lines = self.column.line_places()
        read = periphery.read_plan(self.design)["lines"]
        precharge = self.column.row("precharge")
        x, y = precharge.drawing.pins["PRE_N"]
        return [("GCLK", self.strap_pitch, lines["GCLK"]), ("WE", 2 * self.strap_pitch, lines["WE"]),
                ("SAE", self.height - 2 * self.strap_pitch, read["SAE"]),
                ("SP", self.height - self.strap_pitch, read["SP"]),
                ("PRE_N", precharge.y(y), precharge.x(x))]

    def pad(self, x, y, below):
        """A bitline-layer pad that holds a via from below, or from the strap layer, centred at x, y"""
        r = self.r
        widths = [2 * r.reach("bitline", "lift")] + ([2 * r.reach("bitline", "step")] if below else [])
        lengths = [2 * r.reach("bitline", "lift", end=True)] + ([2 * r.reach("bitline", "step", end=True)]
                                                                 if below else [])
        width, length = max(widths), max(lengths)
        self.box("bitline", x - width // 2, y - length // 2, x - width // 2 + width, y - length // 2 + length)

    def draw_straps(self):
        """Join each control line of the columns on a strap across the array, through a via on each line.
        PRE_N lands on the first metal in each column, so its strap comes down to it through two vias."""
        self.straps = {}
        half = self.strap_width // 2
        reach = self.r.reach("strap", "lift", end=True)
        for net, y, local in self.strap_places():
            xs = [self.x(index, local) for index in range(netlist.COLUMNS)]
            for x in xs:
                if net == "PRE_N":
                    self.square("step", x, y)
                self.pad(x, y, below=net == "PRE_N")
                self.square("lift", x, y)
            left, right = min(xs) - reach, max(xs) + reach
            self.box("strap", left, y - half, right, y - half + self.strap_width)
            self.straps[net] = (left, y)

    def draw_labels(self):
        m = self.m
        half = m.bitline // 2
        edge = m.bitline

        # Straps, each labelled at its left end
        size = self.strap_width
        for net, (left, y) in self.straps.items():
            self.pin("strap", net, left, y - size // 2, left + size, y - size // 2 + size)

        # D at the bottom and Q at the top of each column, the supplies on the first column's straps
        lines = self.column.line_places()
        q, _ = self.column.row("celement").drawing.pins["Q"]
        for index in range(netlist.COLUMNS):
            x = self.x(index, lines["D"])
            self.pin("bitline", f"D{index}", x - half, 0, x - half + m.bitline, edge)
            x = self.x(index, q)
            self.pin("bitline", f"Q{index}", x - half, self.height - edge, x - half + m.bitline, self.height)
        for net, local in self.column.strap_places().items():
            x = self.x(0, local)
            self.pin("bitline", net, x - half, 0, x - half + m.bitline, edge)

        # Row selects on their landings, and the word lines where they leave the drivers
        for row, placed in enumerate(self.cell_rows()):
            x, y = self.driver.pins["RS"]
            y = placed.y(y)
            self.pin("track", f"RS{row}", x - m.track // 2, y - m.track // 2, x - m.track // 2 + m.track,
                     y - m.track // 2 + m.track)
            x, y = self.driver.pins["WL"]
            self.label("track", f"WL{row}", x, placed.y(y))


def dice8x8(design):
    return Array(design).draw()
