"""Leaf cell layouts"""

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from isobit import netlist

DBU = 0.001

# A half holds an NMOS chain on contacts 0 to 4 and a PMOS chain on contacts 1
# to 3, and each feature of its channel (node contacts n1, n3, p1, p3 and the
# inner gates g1, g2) lists the levels that it reaches. Each level carries one
# met1 track, joined by mcon to the features of its own net, and a gate of any
# other net on that level is bridged in li to the node contact of its net.
DICE_HALVES = (
    {"nets": {"bitlines": ("BL", "BL_"), "n1": "X0", "p1": "X1", "n3": "X0_", "p3": "X1_", "g1": "X0_", "g2": "X1"},
     "levels": {"n1": [0], "p1": [1], "n3": [2], "p3": [3], "g1": [2], "g2": [1]}},
    {"nets": {"bitlines": ("BL1", "BL1_"), "n1": "X1", "p1": "X0", "n3": "X1_", "p3": "X0_", "g1": "X1_", "g2": "X0"},
     "levels": {"n1": [1], "p1": [2], "n3": [1], "p3": [2], "g1": [1, 3], "g2": [0, 2]}},
)
DICE_TRACKS = ("X0", "X1", "X0_", "X1_")

LATCH_HALVES = (
    {"nets": {"bitlines": ("BL", "BL_"), "n1": "Q", "p1": "Q", "n3": "Q_", "p3": "Q_", "g1": "Q_", "g2": "Q"},
     "levels": {"g1": [1], "g2": [0]}},
)
LATCH_TRACKS = (None, None)

PLANS = {"dice_cell": (DICE_HALVES, DICE_TRACKS), "ref6t": (LATCH_HALVES, LATCH_TRACKS)}
STORAGE = {"dice_cell": DICE_TRACKS, "ref6t": ("Q", "Q_")}
GATES = ("g1", "g2")
NODES = ((1, "n1", "p1"), (3, "n3", "p3"))


class LayoutError(ValueError):
    pass


class Rules:
    """The kit's rules in database units"""

    def __init__(self, kit):
        self.kit = kit
        self.grid = self.units(kit.GRID)

    @staticmethod
    def units(value):
        return round(value / DBU)

    def __call__(self, name):
        return self.units(self.kit.rule(name))

    def area(self, name):
        return self.kit.rule(name) / DBU ** 2

    def up(self, value):
        return -(-value // self.grid) * self.grid

    def down(self, value):
        return value // self.grid * self.grid

    def half(self, value):
        return self.up(-(-value // 2))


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
        for index in self.layers.values():
            shapes = self.cell.shapes(index)
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            region = db.Region(shapes).merged()
            shapes.clear()
            shapes.insert(region)
            for text in texts:
                shapes.insert(text)


@dataclass
class Columns:
    """x positions in one half, from its left edge"""
    width: int
    diff: tuple        # ends of the NMOS chain
    contacts: tuple    # centres of contacts 0 to 4
    access: tuple      # left edges of the access gates
    inner: tuple       # centres of the inner gates


@dataclass
class Rows:
    """y positions in a cell, from its bottom edge"""
    height: int
    ptap: tuple
    wl: tuple          # word-line poly contacts
    nmos: int
    ntop: int
    levels: tuple
    pmos: int
    ptop: int
    ntap: tuple
    nwell: int
    supply: tuple      # top of the VSS contacts, bottom of the VDD contacts


def sizes(rules, design):
    return {kind: (rules.units(size.w), rules.units(size.l)) for kind, size in design.cell.items()}


def li_width(r):
    return max(r("li_width"), r("licon_size"), r("mcon_size"))


def pad_reach(r):
    licon = r("licon_size")
    return licon - licon // 2 + r("li_licon_enclosure_end")


def columns(r, size):
    licon, li = r("licon_size"), li_width(r)
    gap = r("licon_gate_space")
    end = r("licon_diff_enclosure_end")
    access = size["A"][1]
    inner = max(size["N"][1], size["P"][1])
    pad = max(licon + 2 * r("licon_poly_enclosure"), inner)
    margin = r.half(r("diff_space"))

    # Place the left access gate between the bitline and node contacts
    left = margin + max(end + licon + gap, r("diff_past_gate"))
    c0 = left - gap - licon + licon // 2
    c1 = left + access + gap + licon // 2

    # Keep each inner gate's contacts clear of the li over the node contacts
    reach = r.up(max(licon - licon // 2 + gap + inner - inner // 2, li + r("li_space")))
    pitch = r.up(max(pad + r("poly_space"), inner + 2 * gap + licon))
    g1 = c1 + reach
    g2 = g1 + pitch
    c2 = r.down((g1 + g2) // 2)
    c3 = g2 + reach

    # Mirror the left end onto the right end
    right_access = c3 + licon - licon // 2 + gap
    c4 = right_access + access + gap + licon // 2
    diff_right = c4 + licon - licon // 2 + end
    return Columns(diff_right + margin, (margin, diff_right), (c0, c1, c2, c3, c4), (left, right_access), (g1, g2))


def contact_centres(r, bottom, top):
    licon = r("licon_size")
    end = r("licon_diff_enclosure_end")
    room = top - bottom - 2 * end
    if room < licon:
        raise LayoutError(f"a {(top - bottom) * DBU:g} um wide diffusion has no room for a contact")
    count = (room - licon) // (licon + r("licon_space")) + 1
    used = count * licon + (count - 1) * r("licon_space")
    first = bottom + end + r.down((room - used) // 2) + licon // 2
    return [first + index * (licon + r("licon_space")) for index in range(count)]


def rows(r, size, level_count):
    licon, li = r("licon_size"), li_width(r)
    end = r("licon_diff_enclosure_end")
    mcon = r("mcon_size")
    implant = r("implant_diff_enclosure")
    track = mcon + 2 * r("m1_mcon_enclosure")
    tap_height = licon + 2 * r("licon_diff_enclosure")
    li_over = r("li_licon_enclosure_end") - end

    # Place the substrate tap under the VSS rail
    ptap = (r.half(r("diff_space")), r.half(r("diff_space")) + tap_height)
    vss_top = ptap[0] + tap_height // 2 + mcon - mcon // 2 + r("m1_mcon_enclosure")

    # Place the word-line contacts below the NMOS chain
    below = max(r("poly_licon_diff_space"), r("li_space") - li_over)
    nmos = r.up(max(
        ptap[1] + r("poly_licon_pdiff_space") + licon + below,
        ptap[1] - r("licon_diff_enclosure") + r("npc_diff_licon_space") + r("npc_licon_enclosure") + licon + below,
        vss_top + r("m1_space") + track // 2 + licon // 2 + below,
        ptap[1] + 2 * implant))
    wl = (nmos - below - licon, nmos - below)
    ntop = nmos + max(size["N"][0], size["A"][0])

    # Stack the channel levels between the chains
    clear = max(r("poly_licon_diff_space") + licon // 2,
                r("poly_diff_space") + licon // 2 + r("licon_poly_enclosure_end"),
                r("npc_diff_licon_space") + r("npc_licon_enclosure") + licon // 2 - end)
    step = r.up(max(pad_reach(r) + r("li_space") + li // 2, track + r("m1_space"), mcon + r("mcon_space"),
                    li + r("li_space")))
    levels = tuple(r.up(ntop + clear) + index * step for index in range(level_count))

    # Hold the supply contacts back from gate contacts on the outer levels
    keep = pad_reach(r) + r("li_space") + r("li_licon_enclosure_end") - end
    least = licon + 2 * end
    pmos = r.up(max(levels[-1] + max(clear, r("poly_licon_pdiff_space") + licon // 2),
                    ntop + r("nwell_ndiff_space") + r("nwell_pdiff_enclosure"),
                    levels[-1] + keep + least - size["P"][0]))
    ptop = pmos + size["P"][0]
    supply = (min(ntop, levels[0] - keep), max(pmos, levels[-1] + keep))
    if supply[0] - nmos < least:
        raise LayoutError(f"NMOS of {size['N'][0] * DBU:g} um leaves no room for its VSS contact")

    # Place the well tap under the VDD rail
    ntap_bottom = r.up(max(ptop + r("diff_space"), ptop + r("poly_endcap") + r("poly_tap_space")))
    ntap = (ntap_bottom, ntap_bottom + tap_height)
    height = ntap[1] + r("nwell_ntap_enclosure")
    return Rows(height, ptap, wl, nmos, ntop, levels, pmos, ptop, ntap, pmos - r("nwell_pdiff_enclosure"), supply)


class Drawing:
    def __init__(self, design, name):
        self.kit = design.kit
        if not getattr(self.kit, "LOCAL_INTERCONNECT", False):
            raise LayoutError(f"kit {self.kit.NAME}: the leaf cells are drawn with local interconnect only")
        if name not in PLANS:
            raise LayoutError(f"no layout plan for cell {name!r}")
        self.r = Rules(self.kit)
        self.size = sizes(self.r, design)
        self.name = name
        self.halves, self.tracks = PLANS[name]
        self.columns = columns(self.r, self.size)
        self.rows = rows(self.r, self.size, len(self.tracks))
        self.width = self.columns.width * len(self.halves)
        self.canvas = Canvas(self.kit, name)
        self.mcons = {level: [] for level in range(len(self.tracks))}

    def draw(self):
        for index, half in enumerate(self.halves):
            origin = index * self.columns.width
            self.draw_nmos(origin)
            self.draw_pmos(origin)
            self.draw_gates(origin)
            self.draw_bitlines(origin, half["nets"]["bitlines"])
            self.draw_channel(origin, half)
        self.draw_tracks()
        self.draw_taps()
        self.draw_bands()
        self.draw_word_line()
        self.canvas.merge()
        return self.canvas.layout

    # Devices

    def draw_nmos(self, origin):
        r, c, row, canvas = self.r, self.columns, self.rows, self.canvas
        nmos_w, access_w = self.size["N"][0], self.size["A"][0]
        low = min(nmos_w, access_w)
        left, right = origin + c.diff[0], origin + c.diff[1]
        space = r("poly_diff_space")

        # Step the chain's width inside the node contacts, clear of the narrower gates
        canvas.box("diff", left, row.nmos, right, row.nmos + low)
        if nmos_w > access_w:
            canvas.box("diff", origin + c.access[0] + self.size["A"][1] + space, row.nmos,
                       origin + c.access[1] - space, row.nmos + nmos_w)
        if access_w > nmos_w:
            inner = self.size["N"][1]
            canvas.box("diff", left, row.nmos, self.gate_left(origin + c.inner[0], inner) - space, row.nmos + access_w)
            canvas.box("diff", self.gate_left(origin + c.inner[1], inner) + inner + space, row.nmos,
                       right, row.nmos + access_w)

        # Contact each diffusion region
        bands = (access_w, low, min(nmos_w, row.supply[0] - row.nmos), low, access_w)
        self.n_contacts = {}
        for index, (x, width) in enumerate(zip(c.contacts, bands)):
            self.n_contacts[index] = contact_centres(r, row.nmos, row.nmos + width)
            for y in self.n_contacts[index]:
                canvas.square("licon", origin + x, y, r("licon_size"))

        # Drop the VSS contact to the substrate tap
        self.li_column(origin + c.contacts[2], row.ptap[0] + r("licon_diff_enclosure"),
                       self.contact_top(self.n_contacts[2][-1]))

    def draw_pmos(self, origin):
        r, c, row, canvas = self.r, self.columns, self.rows, self.canvas
        licon = r("licon_size")
        end = r("licon_diff_enclosure_end")
        inner = self.size["P"][1]
        left = min(c.contacts[1] - licon // 2 - end, self.gate_left(c.inner[0], inner) - r("diff_past_gate"))
        right = max(c.contacts[3] + licon - licon // 2 + end,
                    self.gate_left(c.inner[1], inner) + inner + r("diff_past_gate"))
        canvas.box("diff", origin + left, row.pmos, origin + right, row.ptop)

        # Contact the node and supply regions
        self.p_contacts = contact_centres(r, row.pmos, row.ptop)
        supply = contact_centres(r, row.supply[1], row.ptop)
        for index in (1, 2, 3):
            for y in supply if index == 2 else self.p_contacts:
                canvas.square("licon", origin + c.contacts[index], y, licon)

        # Raise the VDD contact to the well tap
        self.li_column(origin + c.contacts[2], self.contact_bottom(supply[0]),
                       row.ntap[1] - r("licon_diff_enclosure"))

    def gate_left(self, centre, length):
        return self.r.down(centre - length // 2)

    def draw_gates(self, origin):
        r, c, row, canvas = self.r, self.columns, self.rows, self.canvas
        endcap = r("poly_endcap")
        space = r("poly_diff_space")
        nmos_l, pmos_l = self.size["N"][1], self.size["P"][1]
        wide = max(nmos_l, pmos_l)

        # Run each inner gate from the NMOS chain through the channel to the PMOS chain
        for centre in c.inner:
            x = origin + centre
            for length, bottom, top in ((nmos_l, row.nmos - endcap, row.ntop + space),
                                        (wide, row.ntop + space, row.pmos - space),
                                        (pmos_l, row.pmos - space, row.ptop + endcap)):
                canvas.box("poly", self.gate_left(x, length), bottom, self.gate_left(x, length) + length, top)

        # Take each access gate down to its word-line contact
        access_w, access_l = self.size["A"]
        licon = r("licon_size")
        reach = licon - licon // 2 + r("li_licon_enclosure_end")
        reach = max(reach, r.half(r.up(math.ceil(r.area("li_area") / licon))))
        for left in c.access:
            x = r.down(origin + left + access_l // 2)
            y = (row.wl[0] + row.wl[1]) // 2
            canvas.box("poly", origin + left, row.wl[0] - r("licon_poly_enclosure_end"),
                       origin + left + access_l, row.nmos + access_w + endcap)
            self.poly_pad(x, y, origin + left, origin + left + access_l)
            canvas.box("li", x - reach, row.wl[0], x + reach, row.wl[1])
            canvas.square("mcon", x, y, r("mcon_size"))

    def poly_pad(self, x, y, line_left, line_right):
        r = self.r
        licon = r("licon_size")
        side = r("licon_poly_enclosure")
        end = r("licon_poly_enclosure_end")
        left, bottom = x - licon // 2, y - licon // 2
        self.canvas.box("poly", min(line_left, left - side), bottom - end, max(line_right, left + licon + side),
                        bottom + licon + end)
        self.canvas.square("licon", x, y, licon)

    def gate_contact(self, x, y):
        r, li = self.r, li_width(self.r)
        line = max(self.size["N"][1], self.size["P"][1])
        self.poly_pad(x, y, self.gate_left(x, line), self.gate_left(x, line) + line)
        reach = max(pad_reach(r), r.half(r.up(math.ceil(r.area("li_area") / li))))
        self.canvas.box("li", x - li // 2, y - reach, x - li // 2 + li, y + reach)

    # Wiring

    def li_end(self):
        return self.r("li_licon_enclosure_end")

    def contact_bottom(self, centre):
        return centre - self.r("licon_size") // 2 - self.li_end()

    def contact_top(self, centre):
        licon = self.r("licon_size")
        return centre - licon // 2 + licon + self.li_end()

    def li_column(self, x, bottom, top):
        li = li_width(self.r)
        self.canvas.box("li", x - li // 2, bottom, x - li // 2 + li, top)

    def level_top(self, level):
        li = li_width(self.r)
        return self.rows.levels[level] - li // 2 + li

    def level_bottom(self, level):
        return self.rows.levels[level] - li_width(self.r) // 2

    def draw_bitlines(self, origin, nets):
        r, c, row, canvas = self.r, self.columns, self.rows, self.canvas
        mcon, via = r("mcon_size"), r("via_size")
        side = max(mcon - mcon // 2 + r("m1_mcon_enclosure"), via - via // 2 + r("m1_via_enclosure"))
        end = max(mcon - mcon // 2 + r("m1_mcon_enclosure_end"), via - via // 2 + r("m1_via_enclosure_end"),
                  r.half(r.up(math.ceil(r.area("m1_area") / (2 * side)))))
        m2_width = max(r("m2_width"), via + 2 * r("m2_via_enclosure"))
        for index, net in zip((0, 4), nets):
            x = origin + c.contacts[index]
            centres = self.n_contacts[index]
            self.li_column(x, self.contact_bottom(centres[0]), self.contact_top(centres[-1]))

            # Stack mcon and via on the middle contact
            y = centres[len(centres) // 2]
            canvas.square("mcon", x, y, mcon)
            canvas.square("via1", x, y, via)
            canvas.box("m1", x - side, y - end, x + side, y + end)
            left = x - m2_width // 2
            canvas.box("m2", left, 0, left + m2_width, row.height)
            self.port("m2", net, left, 0, left + m2_width, row.height)

    def draw_channel(self, origin, half):
        c, row = self.columns, self.rows
        nets, levels = half["nets"], half["levels"]
        places = {"n1": c.contacts[1], "p1": c.contacts[1], "n3": c.contacts[3], "p3": c.contacts[3],
                  "g1": c.inner[0], "g2": c.inner[1]}

        # Draw the node contacts up or down to their levels
        reach = {}
        for column, n_key, p_key in NODES:
            x = origin + c.contacts[column]
            bottom = self.contact_bottom(self.n_contacts[column][0])
            top = self.contact_top(self.p_contacts[-1])
            if nets[n_key] == nets[p_key]:
                self.li_column(x, bottom, top)
                reach[n_key] = reach[p_key] = range(len(self.tracks))
                continue
            self.li_column(x, bottom, self.level_top(levels[n_key][0]))
            self.li_column(x, self.level_bottom(levels[p_key][0]), top)
            reach[n_key], reach[p_key] = levels[n_key], levels[p_key]

        # Contact the inner gates on their levels
        for key in GATES:
            for level in levels[key]:
                self.gate_contact(origin + places[key], row.levels[level])
            reach[key] = levels[key]

        # Join each level to its track, or bridge a gate to the node of its own net
        for level, track in enumerate(self.tracks):
            here = [key for key in places if level in reach[key]]
            self.mcons[level] += [origin + places[key] for key in here if nets[key] == track]
            for key in here:
                if nets[key] == track:
                    continue
                kin = [other for other in here if other != key and nets[other] == nets[key]]
                if not kin:
                    if key in GATES or len(reach[key]) == 1:
                        raise LayoutError(f"{self.name}: {nets[key]} on level {level} joins nothing")
                    continue
                if key in GATES:
                    self.bridge(origin + places[kin[0]], origin + places[key], row.levels[level])

    def bridge(self, x_node, x_gate, y):
        li = li_width(self.r)
        self.canvas.box("li", min(x_node, x_gate) - li // 2, y - li // 2, max(x_node, x_gate) - li // 2 + li,
                        y - li // 2 + li)

    def draw_tracks(self):
        r, row, canvas = self.r, self.rows, self.canvas
        mcon = r("mcon_size")
        side = mcon - mcon // 2 + r("m1_mcon_enclosure")
        end = mcon - mcon // 2 + r("m1_mcon_enclosure_end")
        for level, track in enumerate(self.tracks):
            if track is None:
                continue
            places = sorted(self.mcons[level])
            if len(places) < 2:
                raise LayoutError(f"{self.name}: track {track} joins fewer than two contacts")
            y = row.levels[level]
            for x in places:
                canvas.square("mcon", x, y, mcon)
            canvas.box("m1", places[0] - end, y - side, places[-1] + end, y + side)
            canvas.text("m1_label", track, (places[0] + places[-1]) // 2, y)

        # Label the storage nodes on their li where no track names them
        named = {track for track in self.tracks if track}
        y = (row.levels[0] + row.levels[-1]) // 2
        for column, n_key, _ in NODES:
            for index, half in enumerate(self.halves):
                net = half["nets"][n_key]
                if net not in named and net in STORAGE[self.name]:
                    canvas.text("li_label", net, index * self.columns.width + self.columns.contacts[column], y)
                    named.add(net)

    # Taps, implants and wells

    def draw_taps(self):
        r, row, canvas = self.r, self.rows, self.canvas
        licon, li = r("licon_size"), li_width(r)
        mcon = r("mcon_size")
        rail = mcon - mcon // 2 + r("m1_mcon_enclosure")
        pitch = max(licon + r("licon_space"), mcon + r("mcon_space"))
        ends = r("licon_tap_enclosure_end")
        inset = {"VSS": r.half(r("diff_space")), "VDD": max(r.half(r("diff_space")), r("nwell_ntap_enclosure"))}
        for net, (bottom, top) in (("VSS", row.ptap), ("VDD", row.ntap)):
            left, right = inset[net], self.width - inset[net]
            canvas.box("tap", left, bottom, right, top)

            # Contact the tap along its length
            count = (right - left - 2 * ends - licon) // pitch + 1
            first = left + ends + r.down((right - left - 2 * ends - licon - (count - 1) * pitch) // 2) + licon // 2
            y = (bottom + top) // 2
            for index in range(count):
                canvas.square("licon", first + index * pitch, y, licon)
                canvas.square("mcon", first + index * pitch, y, mcon)
            canvas.box("li", first - licon // 2 - self.li_end(), y - li // 2,
                       first + (count - 1) * pitch - licon // 2 + licon + self.li_end(), y - li // 2 + li)

            # Run the rail along the cell's edge
            low, high = (0, y + rail) if net == "VSS" else (y - rail, row.height)
            canvas.box("m1", 0, low, self.width, high)
            self.port("m1", net, 0, low, self.width, high)

    def draw_bands(self):
        r, row, canvas = self.r, self.rows, self.canvas
        implant = r("implant_diff_enclosure")
        p_bottom = row.ptap[1] + implant
        p_top = row.ntap[0] - implant
        canvas.box("psdm", 0, 0, self.width, p_bottom)
        canvas.box("nsdm", 0, p_bottom, self.width, row.pmos - implant)
        canvas.box("psdm", 0, row.pmos - implant, self.width, p_top)
        canvas.box("nsdm", 0, p_top, self.width, row.height)
        canvas.box("nwell", 0, row.nwell, self.width, row.height)

        # Cover every poly contact with npc
        licon = r("licon_size")
        cover = r("npc_licon_enclosure")
        canvas.box("npc", 0, row.wl[0] - cover, self.width, row.wl[1] + cover)
        canvas.box("npc", 0, row.levels[0] - licon // 2 - cover, self.width,
                   row.levels[-1] - licon // 2 + licon + cover)

    # Ports

    def port(self, role, net, left, bottom, right, top):
        self.canvas.box(f"{role}_pin", left, bottom, right, top)
        self.canvas.text(f"{role}_label", net, (left + right) // 2, (bottom + top) // 2)

    def draw_word_line(self):
        mcon = self.r("mcon_size")
        side = mcon - mcon // 2 + self.r("m1_mcon_enclosure")
        y = (self.rows.wl[0] + self.rows.wl[1]) // 2
        self.canvas.box("m1", 0, y - side, self.width, y + side)
        self.port("m1", "WL", 0, y - side, self.width, y + side)


def draw(design, name):
    return Drawing(design, name).draw()


def write(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in netlist.CELLS:
        path = folder / f"{name}.gds"
        draw(design, name).write(str(path))
        written.append(path)
    return written
