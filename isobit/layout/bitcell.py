"""Bit cells"""

import math
from dataclasses import dataclass

import klayout.db as db

from isobit.layout.primitives import (DBU, Canvas, LayoutError, Metrics, Rules, band, contact_centres, draw_taps,
                                      implant_keep)

# A half holds an NMOS chain on contacts 0 to 4 and a PMOS chain on contacts 1
# to 3, and each feature of its channel (node contacts n1, n3, p1, p3 and the
# inner gates g1, g2) lists the levels that it reaches. Each level carries one
# track, joined by vias to the features of its own net, and a gate of any
# other net on that level is bridged on the local layer to the node contact of
# its net.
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

# Side of each channel feature on which its via sits, away from its neighbours
VIA_SIDES = {"n1": -1, "p1": -1, "n3": 1, "p3": 1, "g1": 1, "g2": -1}

# Implanted regions of a cell, bottom to top
REGIONS = ("ptap", "nmos", "pmos", "ntap")


@dataclass
class Columns:
    """x positions in one half, from its left edge"""
    width: int
    diff: tuple        # ends of the NMOS chain
    contacts: tuple    # centres of contacts 0 to 4
    access: tuple      # left edges of the access gates
    inner: tuple       # centres of the inner gates
    n_bands: tuple     # heights of the NMOS contact bands 0 to 4
    p_band: int        # height of the PMOS contact bands


@dataclass
class Rows:
    """y positions in a cell, from its bottom edge"""
    height: int
    ptap: tuple
    wl: int            # word-line contacts and rail
    nmos: int
    ntop: int
    bitline: int       # bitline vias
    levels: tuple
    pmos: int
    ptop: int
    ntap: tuple
    nwell: int
    supply: tuple      # top of the VSS contact band, bottom of the VDD contact band
    implants: tuple    # edges between the implants of REGIONS


def sizes(rules, design):
    return {kind: (rules.units(size.w), rules.units(size.l)) for kind, size in design.cell.items()}


def place_columns(r, m, size):
    gap = r("{cut}_gate_space")
    space = r("poly_diff_space")
    (n_w, n_l), (a_w, access), (p_w, p_l) = size["N"], size["A"], size["P"]
    inner = max(n_l, p_l)
    n_bands = (band(m, a_w), band(m, a_w, n_w), band(m, n_w), band(m, a_w, n_w), band(m, a_w))
    p_band = band(m, p_w)

    # Step the diffusion up to a wider contact band clear of the narrower gate
    def side(height, width):
        return gap if height <= width else max(gap, space + m.end)

    to_access = side(n_bands[0], a_w)
    from_access = side(n_bands[1], a_w)
    to_inner = max(side(n_bands[1], n_w), side(p_band, p_w))
    between = max(side(n_bands[2], n_w), side(p_band, p_w))
    pad = max(m.cut + 2 * r("{cut}_poly_enclosure"), inner)
    margin = r.half(r("diff_space"))

    # Place the left access gate between the bitline and node contacts
    left = margin + max(m.end + m.cut + to_access, r("diff_past_gate"))
    c0 = left - to_access - m.cut + m.cut // 2
    c1 = left + access + from_access + m.cut // 2

    # Keep each inner gate's contacts clear of the local strips over the node contacts
    reach = r.up(max(m.cut - m.cut // 2 + to_inner + inner - inner // 2, m.strip + m.local_space))
    pitch = 2 * r.half(max(pad + r("poly_space"), inner + 2 * between + m.cut, m.strip + m.local_space))
    g1 = c1 + reach
    g2 = g1 + pitch
    c2 = (g1 + g2) // 2
    c3 = g2 + reach

    # Mirror the left end onto the right end
    right_access = c3 + m.cut - m.cut // 2 + from_access
    c4 = right_access + access + to_access + m.cut // 2
    diff_right = max(c4 + m.cut - m.cut // 2 + m.end, right_access + access + r("diff_past_gate"))
    return Columns(diff_right + margin, (margin, diff_right), (c0, c1, c2, c3, c4), (left, right_access), (g1, g2),
                   n_bands, p_band)


def place_rows(r, m, size, columns, level_count, tracked):
    cut, bar = m.cut, m.bar
    side = r("{cut}_diff_enclosure")
    cpe = r("{cut}_poly_enclosure_end")
    tap_height = cut + 2 * side
    margin = r.half(r("diff_space"))
    (n_w, _), (a_w, _), (p_w, _) = size["N"], size["A"], size["P"]

    # Keep diffusion contacts clear of the cover over poly contacts, where the kit has one
    shield = [r("{cover}_diff_{cut}_space") + r("{cover}_{cut}_enclosure")] if "cover" in r.prefixes else []

    # Place the substrate tap under the VSS rail, which a row mirrored about the bottom edge doubles
    rail = r.reach("track", "hop")
    ptap = (margin, margin + tap_height)
    ptap_mid = margin + tap_height // 2
    vss_top = ptap_mid + rail

    # Place the word-line contacts between the VSS rail and the NMOS chain
    wl = r.up(max(
        vss_top + r.space("track", 2 * vss_top) + m.track // 2,
        ptap[1] + r("poly_{cut}_pdiff_space") + cut // 2,
        ptap[1] + r("poly_tap_space") + cpe + cut // 2,
        ptap_mid - bar // 2 + bar + m.local_space + bar // 2,
        ptap_mid + m.via_pitch,
        *(ptap[1] - side + extra + cut // 2 for extra in shield)))
    wl_top = wl - cut // 2 + cut
    ptap_edge = ptap[1] + implant_keep(r, "ptap", {"diff": 0, "cut": side})
    nmos = r.up(max(
        wl_top + r("poly_{cut}_diff_space"),
        wl_top + cpe + r("poly_diff_space"),
        wl - bar // 2 + bar + m.local_space + m.over,
        ptap_edge + implant_keep(r, "nmos", {"diff": 0, "gate": 0, "cut": m.end})))
    ntop = nmos + max(n_w, a_w, m.least)

    # Stack the bitline vias on the middle bitline contact, clear of the word line
    centres = contact_centres(r, m, nmos, nmos + columns.n_bands[0])
    bitline = r.up(max(
        centres[len(centres) // 2],
        wl - m.track // 2 + m.track + m.track_space + m.pad // 2,
        wl - bar // 2 + bar + m.local_space + m.hop_end))

    # Stack the channel levels between the chains
    clear = max(r("poly_{cut}_diff_space") + cut // 2, r("poly_diff_space") + cut // 2 + cpe,
                *(extra + cut // 2 - m.end for extra in shield))
    step = r.up(max(m.gate_reach + m.local_space + m.strip - m.strip // 2, bar + m.local_space,
                    m.track + m.track_space, m.via_pitch))

    # Hold the supply contacts back from gate contacts on the outer levels
    keep = max(m.gate_reach + m.local_space + m.over,
               cut // 2 + cpe + r("{cut}_gate_space") - m.end)
    first = r.up(max(ntop + clear, nmos + m.least + keep,
                     *([bitline + m.pad - m.pad // 2 + m.track_space + m.track // 2, bitline + m.via_pitch]
                       if tracked else [])))
    levels = tuple(first + index * step for index in range(level_count))
    supply_low = min(nmos + columns.n_bands[2], levels[0] - keep)

    # Place the PMOS chain over the channel and the n-well edge
    pmos_edge = implant_keep(r, "pmos", {"diff": 0, "gate": 0, "cut": m.end})
    pmos = r.up(max(levels[-1] + max(clear, r("poly_{cut}_pdiff_space") + cut // 2),
                    ntop + r("nwell_ndiff_space") + r("nwell_pdiff_enclosure"),
                    levels[-1] + keep + m.least - max(p_w, m.least),
                    ntop + implant_keep(r, "nmos", {"diff": 0, "gate": ntop - nmos - max(n_w, a_w), "cut": m.end})
                    + pmos_edge))
    ptop = pmos + columns.p_band
    supply_high = max(pmos, levels[-1] + keep)

    # Place the well tap under the VDD rail, which runs to the top edge and doubles there in a mirrored row
    gate_top = pmos + p_w
    pmos_top_edge = ptop + implant_keep(r, "pmos", {"diff": 0, "gate": ptop - gate_top, "cut": m.end})
    ntap_keep = implant_keep(r, "ntap", {"diff": 0, "cut": side})
    top_margin = max(margin, r("nwell_ntap_enclosure"))
    vdd_width = 2 * (tap_height - tap_height // 2 + top_margin + rail)
    tracks_top = max(wl + m.track - m.track // 2, bitline + m.pad - m.pad // 2,
                     *([levels[-1] + m.track - m.track // 2] if tracked else []))
    ntap_bottom = r.up(max(ptop + r("diff_space"), gate_top + r("poly_endcap") + r("poly_tap_space"),
                           pmos_top_edge + ntap_keep,
                           tracks_top + r.space("track", vdd_width) + rail - tap_height // 2))
    ntap = (ntap_bottom, ntap_bottom + tap_height)
    height = ntap[1] + top_margin
    implants = (ptap_edge, pmos - pmos_edge, ntap_bottom - ntap_keep)
    return Rows(height, ptap, wl, nmos, ntop, bitline, levels, pmos, ptop, ntap, pmos - r("nwell_pdiff_enclosure"),
                (supply_low, supply_high), implants)


class Drawing:
    def __init__(self, design, name):
        self.kit = design.kit
        for table in ("CELL_ROLES", "CELL_IMPLANTS"):
            if not hasattr(self.kit, table):
                raise LayoutError(f"kit {self.kit.NAME} has no {table} for the leaf cells")
        if name not in PLANS:
            raise LayoutError(f"no layout plan for cell {name!r}")
        self.r = Rules(self.kit)
        self.m = Metrics(self.r)
        self.roles = {role: layer for role, (layer, _) in self.kit.CELL_ROLES.items()}
        self.size = sizes(self.r, design)
        self.name = name
        self.halves, self.tracks = PLANS[name]
        self.columns = place_columns(self.r, self.m, self.size)
        self.rows = place_rows(self.r, self.m, self.size, self.columns, len(self.tracks), any(self.tracks))
        self.width = self.columns.width * len(self.halves)
        self.canvas = Canvas(self.kit, name)
        self.vias = {level: [] for level in range(len(self.tracks))}
        self.pads = []
        self.labels = {}

    def draw(self):
        for index, half in enumerate(self.halves):
            origin = index * self.columns.width
            self.draw_nmos(origin)
            self.draw_pmos(origin)
            self.draw_gates(origin)
            self.draw_bitlines(origin, half["nets"]["bitlines"])
            self.draw_channel(origin, half)
        self.fill_pads()
        self.draw_tracks()
        self.draw_taps()
        self.draw_bands()
        self.draw_word_line()
        self.canvas.merge()
        return self.canvas.layout

    def box(self, role, *edges):
        self.canvas.box(self.roles.get(role, role), *edges)

    def square(self, role, x, y):
        self.canvas.square(self.roles[role], x, y, self.r(f"{{{role}}}_size"))

    # Devices

    def chain(self, origin, bottom, ends, gates, regions):
        """Draw a chain of gates (left edge, length, width) and contact regions (band height) between them"""
        space = self.r("poly_diff_space")
        for left, length, width in gates:
            self.box("diff", origin + left, bottom, origin + left + length, bottom + width)

        # Step each region's diffusion down to a narrower gate at poly_diff_space from it
        for index, height in enumerate(regions):
            before = gates[index - 1] if index > 0 else None
            after = gates[index] if index < len(gates) else None
            for level in {height} | {gate[2] for gate in (before, after) if gate}:
                left = ends[0] if before is None else before[0] + before[1] + (space if level > before[2] else 0)
                right = ends[1] if after is None else after[0] - (space if level > after[2] else 0)
                self.box("diff", origin + left, bottom, origin + right, bottom + level)

    def draw_nmos(self, origin):
        m, c, row = self.m, self.columns, self.rows
        (n_w, n_l), (a_w, a_l) = self.size["N"], self.size["A"]
        gates = [(c.access[0], a_l, a_w), (self.gate_left(c.inner[0], n_l), n_l, n_w),
                 (self.gate_left(c.inner[1], n_l), n_l, n_w), (c.access[1], a_l, a_w)]
        self.chain(origin, row.nmos, c.diff, gates, c.n_bands)

        # Contact each region, the VSS contacts below the channel's gate contacts
        tops = list(c.n_bands)
        tops[2] = min(tops[2], row.supply[0] - row.nmos)
        self.n_contacts = {}
        for index, (x, top) in enumerate(zip(c.contacts, tops)):
            self.n_contacts[index] = contact_centres(self.r, m, row.nmos, row.nmos + top)
            for y in self.n_contacts[index]:
                self.square("cut", origin + x, y)

        # Drop the VSS contact to the substrate tap
        self.strip(origin + c.contacts[2], row.ptap[0] + self.r("{cut}_diff_enclosure"),
                   self.contact_top(self.n_contacts[2][-1]))

    def draw_pmos(self, origin):
        r, m, c, row = self.r, self.m, self.columns, self.rows
        p_w, p_l = self.size["P"]
        left = min(c.contacts[1] - m.cut // 2 - m.end, self.gate_left(c.inner[0], p_l) - r("diff_past_gate"))
        right = max(c.contacts[3] + m.cut - m.cut // 2 + m.end,
                    self.gate_left(c.inner[1], p_l) + p_l + r("diff_past_gate"))
        gates = [(self.gate_left(x, p_l), p_l, p_w) for x in c.inner]
        self.chain(origin, row.pmos, (left, right), gates, (c.p_band,) * 3)

        # Contact the node and supply regions
        self.p_contacts = contact_centres(r, m, row.pmos, row.ptop)
        supply = contact_centres(r, m, row.supply[1], row.ptop)
        for index in (1, 2, 3):
            for y in supply if index == 2 else self.p_contacts:
                self.square("cut", origin + c.contacts[index], y)

        # Raise the VDD contact to the well tap
        self.strip(origin + c.contacts[2], self.contact_bottom(supply[0]),
                   row.ntap[1] - r("{cut}_diff_enclosure"))

    def gate_left(self, centre, length):
        return self.r.down(centre - length // 2)

    def draw_gates(self, origin):
        r, c, row = self.r, self.columns, self.rows
        endcap = r("poly_endcap")
        space = r("poly_diff_space")
        n_l, (p_w, p_l) = self.size["N"][1], self.size["P"]
        wide = max(n_l, p_l)

        # Run each inner gate from the NMOS chain through the channel to the PMOS chain
        for centre in c.inner:
            x = origin + centre
            for length, bottom, top in ((n_l, row.nmos - endcap, row.ntop + space),
                                        (wide, row.ntop + space, row.pmos - space),
                                        (p_l, row.pmos - space, row.pmos + p_w + endcap)):
                self.box("poly", self.gate_left(x, length), bottom, self.gate_left(x, length) + length, top)

        # Take each access gate down to its word-line contact
        a_w, a_l = self.size["A"]
        for left in c.access:
            x = r.down(origin + left + a_l // 2)
            self.box("poly", origin + left, row.wl - self.m.cut // 2 - r("{cut}_poly_enclosure_end"),
                     origin + left + a_l, row.nmos + a_w + endcap)
            self.poly_pad(x, row.wl, origin + left, origin + left + a_l)
            reach = max(self.m.cut_end, self.m.hop_end, r.half(r.up(math.ceil(r.area("{local}_area") / self.m.bar))))
            self.box("local", x - reach, row.wl - self.m.bar // 2, x + reach, row.wl - self.m.bar // 2 + self.m.bar)
            self.square("hop", x, row.wl)

    def poly_pad(self, x, y, line_left, line_right):
        r, cut = self.r, self.m.cut
        side = r("{cut}_poly_enclosure")
        end = r("{cut}_poly_enclosure_end")
        left, bottom = x - cut // 2, y - cut // 2
        self.box("poly", min(line_left, left - side), bottom - end, max(line_right, left + cut + side),
                 bottom + cut + end)
        self.square("cut", x, y)

    def gate_contact(self, x, y):
        m = self.m
        line = max(self.size["N"][1], self.size["P"][1])
        self.poly_pad(x, y, self.gate_left(x, line), self.gate_left(x, line) + line)
        self.box("local", x - m.strip // 2, y - m.cut_end, x - m.strip // 2 + m.strip, y + m.cut_end)

    # Wiring

    def contact_bottom(self, centre):
        return centre - self.m.cut // 2 - self.r("{local}_{cut}_enclosure_end")

    def contact_top(self, centre):
        return centre - self.m.cut // 2 + self.m.cut + self.r("{local}_{cut}_enclosure_end")

    def strip(self, x, bottom, top, width=None):
        width = width or self.m.strip
        self.box("local", x - width // 2, bottom, x - width // 2 + width, top)

    def via_bar(self, x, y, side):
        """A via at a level beside a strip at x, held on the given side of the strip's far edge"""
        m = self.m
        edge = x - m.strip // 2 if side > 0 else x - m.strip // 2 + m.strip
        via = edge + side * m.hop_end
        self.box("local", min(edge, via + side * m.hop_end), y - m.bar // 2,
                 max(edge, via + side * m.hop_end), y - m.bar // 2 + m.bar)
        return via

    def level_top(self, level):
        return self.rows.levels[level] - self.m.bar // 2 + self.m.bar

    def level_bottom(self, level):
        return self.rows.levels[level] - self.m.bar // 2

    def draw_bitlines(self, origin, nets):
        r, m, c, row = self.r, self.m, self.columns, self.rows
        pad_length = max(2 * m.pad_end, r.up(math.ceil(r.area("{track}_area") / m.pad)))
        local_length = r.up(math.ceil(r.area("{local}_area") / m.bar))
        for index, net, inward in ((0, nets[0], 1), (4, nets[1], -1)):
            x = origin + c.contacts[index]
            centres = self.n_contacts[index]
            y = row.bitline

            # Run the local strip from the contacts to the vias, long enough for its area
            bottom = min(self.contact_bottom(centres[0]), y - m.hop_end)
            top = max(self.contact_top(centres[-1]), y + m.hop_end, bottom + local_length)
            self.strip(x, bottom, top, m.bar)

            # Stack both vias and lay the pad between them towards the cell's inside
            self.square("hop", x, y)
            self.square("step", x, y)
            near = x - inward * m.pad_end
            far = near + inward * pad_length
            self.box("track", min(near, far), y - m.pad // 2, max(near, far), y - m.pad // 2 + m.pad)
            left = x - m.bitline // 2
            self.box("bitline", left, 0, left + m.bitline, row.height)
            self.port("bitline", net, left, 0, left + m.bitline, row.height)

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
                self.strip(x, bottom, top)
                reach[n_key] = reach[p_key] = range(len(self.tracks))
                continue
            self.strip(x, bottom, self.level_top(levels[n_key][-1]))
            self.strip(x, self.level_bottom(levels[p_key][0]), top)
            reach[n_key], reach[p_key] = levels[n_key], levels[p_key]

        # Contact the inner gates on their levels
        for key in GATES:
            for level in levels[key]:
                self.gate_contact(origin + places[key], row.levels[level])
            reach[key] = levels[key]

        # Join each level to its track, or bridge a gate to the node of its own net
        for level, track in enumerate(self.tracks):
            y = row.levels[level]
            here = [key for key in places if level in reach[key]]
            for key in here:
                if nets[key] == track:
                    via = self.via_bar(origin + places[key], y, VIA_SIDES[key])
                    self.vias[level].append(via)
                    if key in GATES:
                        self.pads.append((key, level, via))
                    continue
                kin = [other for other in here if other != key and nets[other] == nets[key]]
                if not kin:
                    if key in GATES or len(reach[key]) == 1:
                        raise LayoutError(f"{self.name}: {nets[key]} on level {level} joins nothing")
                    continue
                if key in GATES:
                    self.bridge(origin + places[kin[0]], origin + places[key], y)

    def bridge(self, x_node, x_gate, y):
        strip = self.m.strip
        self.box("local", min(x_node, x_gate) - strip // 2, y - strip // 2, max(x_node, x_gate) - strip // 2 + strip,
                 y - strip // 2 + strip)

    def fill_pads(self):
        """Lengthen the via bar of each gate contact that joins only its track until it has the least area"""
        r, m = self.r, self.m
        least = r.area("{local}_area")
        local = db.Region(self.canvas.cell.shapes(self.canvas.layer(self.roles["local"]))).merged()
        for key, level, via in self.pads:
            side = VIA_SIDES[key]
            y = self.rows.levels[level]
            shape = local.interacting(db.Region(db.Box(via - 1, y - 1, via + 1, y + 1)))
            missing = least - shape.area()
            if missing <= 0:
                continue
            end = via + side * (m.hop_end + r.up(math.ceil(missing / m.bar)))
            bar = db.Box(min(via, end), y - m.bar // 2, max(via, end), y - m.bar // 2 + m.bar)

            # Refuse a bar that comes too close to any other local shape
            others = local.not_interacting(shape)
            if not db.Region(bar).separation_check(others, m.local_space).is_empty():
                raise LayoutError(f"{self.name}: the contact of gate {key} on level {level} has no room for its area")
            self.box("local", bar.left, bar.bottom, bar.right, bar.top)

    def draw_tracks(self):
        r, m, row = self.r, self.m, self.rows
        length = r.up(math.ceil(r.area("{track}_area") / m.track))
        for level, track in enumerate(self.tracks):
            if track is None:
                continue
            places = sorted(self.vias[level])
            if len(places) < 2:
                raise LayoutError(f"{self.name}: track {track} joins fewer than two contacts")
            y = row.levels[level]
            for x in places:
                self.square("hop", x, y)
            left, right = places[0] - m.track_end, places[-1] + m.track_end
            short = max(length - (right - left), 0)
            left, right = left - r.half(short), right + r.half(short)
            self.box("track", left, y - m.track // 2, right, y - m.track // 2 + m.track)
            self.label("track", track, (places[0] + places[-1]) // 2, y)

        # Label the storage nodes on their local strips where no track names them
        named = {track for track in self.tracks if track}
        y = r.down((row.levels[0] + row.levels[-1]) // 2)
        for column, n_key, _ in NODES:
            for index, half in enumerate(self.halves):
                net = half["nets"][n_key]
                if net not in named and net in STORAGE[self.name]:
                    self.label("local", net, index * self.columns.width + self.columns.contacts[column], y)
                    named.add(net)

    # Taps, implants and wells

    def draw_taps(self):
        row = self.rows
        for net, (low, high) in draw_taps(self, self.width, row.height, row.ptap, row.ntap).items():
            self.port("track", net, 0, low, self.width, high)

    def draw_bands(self):
        r, row, canvas = self.r, self.rows, self.canvas
        edges = (0, *row.implants, row.height)
        for index, region in enumerate(REGIONS):
            layer = self.kit.CELL_IMPLANTS[region][0]
            if layer:
                canvas.box(layer, 0, edges[index], self.width, edges[index + 1])
        canvas.box("nwell", 0, row.nwell, self.width, row.height)

        # Cover every poly contact where the kit asks for it
        if "cover" in self.roles:
            cut = self.m.cut
            cover = r("{cover}_{cut}_enclosure")
            self.box("cover", 0, row.wl - cut // 2 - cover, self.width, row.wl - cut // 2 + cut + cover)
            self.box("cover", 0, row.levels[0] - cut // 2 - cover, self.width,
                     row.levels[-1] - cut // 2 + cut + cover)

    # Ports and labels

    def label(self, role, net, x, y):
        self.labels[net] = (role, x, y)
        self.canvas.text(f"{self.roles[role]}_label", net, self.r.down(x), self.r.down(y))

    def port(self, role, net, left, bottom, right, top):
        self.canvas.box(f"{self.roles[role]}_pin", left, bottom, right, top)
        self.label(role, net, (left + right) // 2, (bottom + top) // 2)

    def rail_centres(self):
        """y of the middle of the VSS and VDD rails"""
        rail = self.r.reach("track", "hop")
        row = self.rows
        vss = (row.ptap[0] + row.ptap[1]) // 2 + rail
        vdd = (row.ntap[0] + row.ntap[1]) // 2 - rail
        return {"VSS": vss // 2, "VDD": (vdd + row.height) // 2}

    def draw_word_line(self):
        m, row = self.m, self.rows
        bottom = row.wl - m.track // 2
        self.box("track", 0, bottom, self.width, bottom + m.track)
        self.port("track", "WL", 0, bottom, self.width, bottom + m.track)
