"""Layout primitives shared by every cell family"""

import math

import klayout.db as db

DBU = 0.001


class LayoutError(ValueError):
    pass


class Rules:
    """The kit's rules in database units, named through its layer roles"""

    def __init__(self, kit):
        self.kit = kit
        self.grid = self.units(kit.GRID)
        self.prefixes = {role: prefix for role, (_, prefix) in kit.CELL_ROLES.items()}

    @staticmethod
    def units(value):
        return round(value / DBU)

    def name(self, pattern):
        return pattern.format(**self.prefixes)

    def __call__(self, pattern):
        return self.units(self.kit.rule(self.name(pattern)))

    def area(self, pattern):
        return self.kit.rule(self.name(pattern)) / DBU ** 2

    def reach(self, metal, via, end=False):
        """Distance from a via's centre to the edge of the metal over it"""
        size = self(f"{{{via}}}_size")
        reach = size - size // 2
        name = self.name(f"{{{metal}}}_{{{via}}}_enclosure" + ("_end" if end else ""))
        if name not in self.kit.RULES:
            raise LayoutError(f"the kit states no rule {name}; a cover with no margin is written as 0")
        return reach + self.units(self.kit.rule(name))

    def space(self, role, width):
        """Space from a line of this width on the role's layer to any other, wider where the kit has a wide rule"""
        plain = self(f"{{{role}}}_space")
        threshold = self.name(f"{{{role}}}_wide_width")
        if threshold in self.kit.RULES and width > self.units(self.kit.rule(threshold)):
            return max(plain, self(f"{{{role}}}_wide_space"))
        return plain

    def up(self, value):
        return -(-value // self.grid) * self.grid

    def down(self, value):
        return value // self.grid * self.grid

    def half(self, value):
        return self.up(-(-value // 2))


class Metrics:
    """Widths and reaches that follow from the rules"""

    def __init__(self, r):
        self.cut = r("{cut}_size")
        self.hop = r("{hop}_size")
        self.end = r("{cut}_diff_enclosure_end")
        self.least = self.cut + 2 * self.end

        # Local strips over contacts, and bars that hold a via
        self.strip = max(r("{local}_width"), 2 * r.reach("local", "cut"))
        self.bar = max(self.strip, 2 * r.reach("local", "hop"))
        self.cut_end = r.reach("local", "cut", end=True)
        self.hop_end = r.reach("local", "hop", end=True)
        self.over = r("{local}_{cut}_enclosure_end") - self.end
        self.local_space = r("{local}_space")

        # Tracks, rails and the pads under the bitline vias
        self.track = max(r("{track}_width"), 2 * r.reach("track", "hop"))
        self.track_end = r.reach("track", "hop", end=True)
        self.track_space = r("{track}_space")
        self.pad = max(self.track, 2 * r.reach("track", "step"))
        self.pad_end = max(self.track_end, r.reach("track", "step", end=True))
        self.bitline = max(r("{bitline}_width"), 2 * r.reach("bitline", "step"))

        # Vertical reach of a gate contact's local pad from its level
        self.gate_reach = max(self.cut_end, self.bar - self.bar // 2)

        # Magic reads vias at exactly their least spacing as one contact area,
        # so vias of different nets keep one grid step more than that
        self.via_pitch = self.hop + r("{hop}_space") + r.grid


class Canvas:
    def __init__(self, kit, name):
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.layers = {}

    def layer(self, role):
        if role not in self.layers:
            if role not in self.kit.LAYERS:
                raise LayoutError(f"the kit has no layer {role!r}")
            self.layers[role] = self.layout.layer(*self.kit.LAYERS[role])
        return self.layers[role]

    def box(self, role, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise LayoutError(f"empty {role} box ({left}, {bottom}, {right}, {top}) nm")
        self.cell.shapes(self.layer(role)).insert(db.Box(left, bottom, right, top))

    def square(self, role, x, y, size):
        self.box(role, x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)

    def text(self, role, name, x, y):
        self.cell.shapes(self.layer(role)).insert(db.Text(name, db.Trans(x, y)))

    def merge(self):
        merge_shapes(self.cell, self.layers.values())


def merge_shapes(cell, layers):
    """Merge the shapes of each layer of a cell, keeping its texts"""
    for index in layers:
        shapes = cell.shapes(index)
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        region = db.Region(shapes).merged()
        shapes.clear()
        shapes.insert(region)
        for text in texts:
            shapes.insert(text)


def draw_taps(drawing, width, height, ptap, ntap):
    """Contact a substrate tap and a well tap along a row's edges and run their rails; gives each rail's span"""
    r, m = drawing.r, drawing.m
    rail = r.reach("track", "hop")
    pitch = max(m.cut + r("{cut}_space"), m.hop + r("{hop}_space"))
    ends = r("{cut}_tap_enclosure_end")
    margin = r.half(r("diff_space"))
    inset = {"VSS": margin, "VDD": max(margin, r("nwell_ntap_enclosure"))}
    rails = {}
    for net, (bottom, top) in (("VSS", ptap), ("VDD", ntap)):
        left, right = inset[net], width - inset[net]
        drawing.box("tap", left, bottom, right, top)

        # Contact the tap along its length
        count = (right - left - 2 * ends - m.cut) // pitch + 1
        first = left + ends + r.down((right - left - 2 * ends - m.cut - (count - 1) * pitch) // 2) + m.cut // 2
        y = (bottom + top) // 2
        for index in range(count):
            drawing.square("cut", first + index * pitch, y)
            drawing.square("hop", first + index * pitch, y)
        reach = max(m.cut_end, m.hop_end)
        drawing.box("local", first - reach, y - m.bar // 2, first + (count - 1) * pitch + reach,
                    y - m.bar // 2 + m.bar)

        # Run the rail along the edge
        low, high = (0, y + rail) if net == "VSS" else (y - rail, height)
        drawing.box("track", 0, low, width, high)
        rails[net] = (low, high)
    return rails


def band(m, *widths):
    """Height of diffusion that holds contacts beside gates of these widths"""
    narrow = min(widths)
    return narrow if narrow >= m.least else m.least


def implant_keep(r, region, insets):
    """Least distance from an implant edge to a region, given how far inside the region's edge each feature lies"""
    _, keeps = r.kit.CELL_IMPLANTS[region]
    return max(r(keeps[feature]) - inset for feature, inset in insets.items() if feature in keeps)


def contact_centres(r, m, bottom, top):
    room = top - bottom - 2 * m.end
    if room < m.cut:
        raise LayoutError(f"a {(top - bottom) * DBU:g} um wide diffusion has no room for a contact")
    pitch = m.cut + r("{cut}_space")
    count = (room - m.cut) // pitch + 1
    used = count * m.cut + (count - 1) * r("{cut}_space")
    first = bottom + m.end + r.down((room - used) // 2) + m.cut // 2
    return [first + index * pitch for index in range(count)]
