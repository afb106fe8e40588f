"""Rows of periphery devices"""

from dataclasses import dataclass

from isobit.layout.primitives import Canvas, LayoutError, Metrics, Rules, contact_centres, draw_taps, implant_keep

SUPPLIES = {"n": "VSS", "p": "VDD"}
REGIONS = ("ptap", "nmos", "pmos", "ntap")


@dataclass(frozen=True)
class Gate:
    """A gate over the NMOS and PMOS chains, each side as (net, (w, l) in nm, level) or None"""
    n: tuple = None
    p: tuple = None

    def sides(self):
        return {side: value for side, value in (("n", self.n), ("p", self.p)) if value}

    def length(self):
        return max(value[1][1] for value in self.sides().values())


@dataclass(frozen=True)
class Contact:
    """A contact column between gates, with the net of each chain side (None where the side has no diffusion)"""
    n: str = None
    p: str = None
    name: str = ""
    internal: object = False  # a node between two devices that joins nothing else: True, or the side "n" or "p"
    bridge: int = None        # level on which the local strip of an internal side joins its net's other contacts

    def net(self, side):
        return getattr(self, side)

    def inner(self, side):
        return self.internal is True or self.internal == side


@dataclass
class Chain:
    contacts: list
    gates: list
    at: tuple = None   # (contact name, x in nm) where the chain is pinned


@dataclass
class Landing:
    """A local pad on a level with a contact to the first metal, for a net that leaves the row"""
    net: str
    level: int
    site: str          # contact name to sit over
    via: bool = False  # add a via up to the bitline layer
    beside: int = 0    # sit this many landing pitches right (or left) of the site, clear of its strip
    via_x: int = None  # put the via here on the landing's level rather than over the landing


@dataclass
class Plan:
    """Heights shared by rows that must line up, in nm"""
    n_height: int
    p_height: int
    levels: int
    jog: bool = True


@dataclass
class Site:
    x: int
    contact: Contact
    chain: int
    index: int


def gate_widths(chain, side):
    return [gate.sides()[side][1][0] for gate in chain.gates]


def chain_width(chain, side):
    return max(gate_widths(chain, side))


def contact_width(chain, side, index):
    """Height of diffusion that a contact column may fill: that of its narrower neighbouring gate"""
    widths = gate_widths(chain, side)
    return min(widths[max(index - 1, 0):index + 1])


class Row:
    """One row of devices between a VSS rail at the bottom and a VDD rail at the top"""

    def __init__(self, kit, name, chains, plan, width=None, landings=(), jogs=(), gate_jogs=(), ports=(),
                 via_pads=False, stubs=(), height=None):
        self.kit, self.name, self.chains, self.plan = kit, name, chains, plan
        self.fixed_height = height
        for table in ("CELL_ROLES", "CELL_IMPLANTS"):
            if not hasattr(kit, table):
                raise LayoutError(f"kit {kit.NAME} has no {table} for the periphery")
        self.r = Rules(kit)
        self.m = Metrics(self.r)
        self.roles = {role: layer for role, (layer, _) in kit.CELL_ROLES.items()}
        self.landings = list(landings)
        self.jogs = list(jogs)
        self.gate_jogs = list(gate_jogs)
        self.via_pads = via_pads
        self.stubs = list(stubs)  # (net, level, x) to which a level's bar reaches with no contact there
        self.ports = list(ports)
        self.place_columns(width)
        self.place_rows()
        self.columns = {}
        for key, site in self.sites.items():
            if isinstance(key, str):
                continue
            for side in ("n", "p"):
                net = site.contact.net(side)
                if net and net != SUPPLIES[side] and not site.contact.inner(side):
                    self.columns.setdefault(site.x, {})[side] = net

    # Placement

    def reach(self, length):
        """Centre of a contact to the centre of a gate of this length"""
        r, m = self.r, self.m
        pad = max(length, m.cut + 2 * r("{cut}_poly_enclosure"))
        return r.up(max(m.cut // 2 + r("{cut}_gate_space") + length // 2, (pad + r("poly_space") + 1) // 2))

    def place_columns(self, width):
        r, m = self.r, self.m
        margin = r.half(r("diff_space"))
        well_margin = max(margin, r("nwell_pdiff_enclosure"))
        end = m.cut - m.cut // 2 + m.end
        self.sites, self.gates, self.diffs = {}, [], []
        cursor = margin
        for number, chain in enumerate(self.chains):
            if len(chain.contacts) != len(chain.gates) + 1:
                raise LayoutError(f"{self.name}: chain {number} has {len(chain.contacts)} contacts for "
                                  f"{len(chain.gates)} gates")

            # Space the contacts by the gates between them, and keep the diffusion past a wider gate
            # that steps down to a narrower one at least diff_past_gate long
            offsets = [0]
            for index, gate in enumerate(chain.gates):
                offsets.append(offsets[-1] + 2 * self.reach(gate.length()))
                if index + 1 < len(chain.gates):
                    after = chain.gates[index + 1]
                    steps = [side for side in gate.sides() if after.sides().get(side)
                             and gate.sides()[side][1][0] != after.sides()[side][1][0]]
                    gap = (self.reach(gate.length()) - gate.length() // 2 + self.reach(after.length())
                           - after.length() // 2)
                    if steps:
                        offsets[-1] += max(r("diff_past_gate") + r("poly_diff_space") - gap, 0)
            if chain.at:
                name, x = chain.at
                names = [contact.name for contact in chain.contacts]
                if name not in names:
                    raise LayoutError(f"{self.name}: chain {number} has no contact {name}")
                start = x - offsets[names.index(name)]
                if start - end < cursor:
                    raise LayoutError(f"{self.name}: chain {number} pinned at {x} nm overlaps the chain before it")
            else:
                # Keep a PMOS chain inside the n-well, which ends at the row's edge
                has_p = any(contact.p for contact in chain.contacts)
                start = max(cursor, well_margin if has_p else margin) + end
            for index, (contact, offset) in enumerate(zip(chain.contacts, offsets)):
                site = Site(start + offset, contact, number, index)
                if contact.name:
                    self.sites[contact.name] = site
                self.sites[(number, index)] = site
            for index, gate in enumerate(chain.gates):
                self.gates.append((start + offsets[index] + self.reach(gate.length()), gate))
            self.diffs.append((start - end, start + offsets[-1] + end, chain))
            cursor = start + offsets[-1] + end + r("diff_space")
        last = well_margin if any(contact.p for contact in self.chains[-1].contacts) else margin
        need = cursor - r("diff_space") + last
        self.width = width or r.up(need)
        if need > self.width:
            raise LayoutError(f"{self.name}: the devices need {need} nm, wider than {self.width} nm")

    def place_rows(self):
        r, m, plan = self.r, self.m, self.plan
        cut = m.cut
        side = r("{cut}_diff_enclosure")
        tap_height = cut + 2 * side
        margin = r.half(r("diff_space"))
        rail = r.reach("track", "hop")

        # Substrate tap and VSS rail along the bottom edge
        self.ptap = (margin, margin + tap_height)
        self.vss_top = margin + tap_height // 2 + rail

        # Track under the NMOS chain that carries an output to its bitline
        self.jog = r.up(self.vss_top + r.space("track", 2 * self.vss_top) + m.pad // 2) if plan.jog else None
        floor = (self.jog + m.pad - m.pad // 2 if plan.jog else self.vss_top) + m.track_space
        ptap_edge = self.ptap[1] + implant_keep(r, "ptap", {"diff": 0, "cut": side})

        # NMOS chains, whose first-metal strips start at their top contact
        widths = [contact_width(chain, "n", index) for chain in self.chains if any(c.n for c in chain.contacts)
                  for index in range(len(chain.contacts))]
        first = min(contact_centres(r, m, 0, max(width, m.least))[-1] for width in widths) if widths else 0
        self.nmos = r.up(max(floor - first + cut // 2 + m.track_end,
                             self.ptap[1] + r("diff_space"),
                             ptap_edge + implant_keep(r, "nmos", {"diff": 0, "gate": 0, "cut": m.end}),
                             self.ptap[1] + r("poly_tap_space") + r("poly_endcap")))
        self.ntop = self.nmos + plan.n_height

        # Channel levels, clear of the contacts below and above
        pad_half = m.cut_end
        clear = max(r("poly_{cut}_diff_space") + cut // 2,
                    r("{local}_{cut}_enclosure_end") - m.end + m.local_space + pad_half)
        self.step = r.up(max(pad_half + m.local_space + m.bar // 2, m.via_pitch))
        bottom = self.ntop if plan.n_height else self.vss_top + m.track_space
        self.levels = [r.up(bottom + clear) + index * self.step for index in range(plan.levels)]

        # PMOS chains and the n-well
        top_clear = max(clear, r("poly_{cut}_pdiff_space") + cut // 2)
        self.pmos = r.up(max(self.levels[-1] + top_clear,
                             self.ntop + r("nwell_ndiff_space") + r("nwell_pdiff_enclosure"),
                             self.ntop + implant_keep(r, "nmos", {"diff": 0, "gate": 0, "cut": m.end})
                             + implant_keep(r, "pmos", {"diff": 0, "gate": 0, "cut": m.end})))
        self.ptop = self.pmos + plan.p_height

        # Well tap and VDD rail along the top edge
        pmos_top_edge = self.ptop + implant_keep(r, "pmos", {"diff": 0, "cut": m.end})
        ntap_keep = implant_keep(r, "ntap", {"diff": 0, "cut": side})
        top_margin = max(margin, r("nwell_ntap_enclosure"))
        vdd_width = 2 * (tap_height - tap_height // 2 + top_margin + rail)
        last = contact_centres(r, m, 0, max(plan.p_height, m.least))[0] if plan.p_height else 0
        strip_top = self.pmos + last + cut - cut // 2 + m.track_end
        ntap_bottom = r.up(max(self.ptop + r("diff_space"),
                               self.ptop + r("poly_endcap") + r("poly_tap_space"),
                               pmos_top_edge + ntap_keep,
                               strip_top + r.space("track", vdd_width) + rail - tap_height // 2))

        # Raise the well tap to the top of a row that must match another's height
        if self.fixed_height is not None:
            need = ntap_bottom + tap_height + top_margin
            if need > self.fixed_height:
                raise LayoutError(f"{self.name}: the devices need a row {need} nm high, not {self.fixed_height} nm")
            ntap_bottom = self.fixed_height - top_margin - tap_height
        self.ntap = (ntap_bottom, ntap_bottom + tap_height)
        self.height = self.ntap[1] + top_margin
        self.implants = (ptap_edge, self.pmos - implant_keep(r, "pmos", {"diff": 0, "gate": 0, "cut": m.end}),
                         ntap_bottom - ntap_keep)
        self.nwell = self.pmos - r("nwell_pdiff_enclosure")

    # Drawing

    def box(self, role, left, bottom, right, top):
        self.canvas.box(self.roles.get(role, role), left, bottom, right, top)

    def square(self, role, x, y):
        self.canvas.square(self.roles[role], x, y, self.r(f"{{{role}}}_size"))
        if role == "step":
            self.vias.append((x, y))

    def label(self, role, net, x, y):
        self.canvas.text(f"{self.roles[role]}_label", net, self.r.down(x), self.r.down(y))

    def port(self, role, net, left, bottom, right, top):
        self.canvas.box(f"{self.roles[role]}_pin", left, bottom, right, top)
        self.label(role, net, (left + right) // 2, (bottom + top) // 2)

    def base(self, side):
        return self.nmos if side == "n" else self.pmos

    def contacts_of(self, side, chain, index):
        bottom = self.base(side)
        return contact_centres(self.r, self.m, bottom, bottom + max(contact_width(chain, side, index), self.m.least))

    def draw(self):
        # Start from an empty canvas, so that a second drawing does not add to the first
        self.canvas = Canvas(self.kit, self.name)
        self.vias = []
        self.draw_diffusion()
        self.draw_gates()
        self.draw_contacts()
        self.draw_bars()
        self.draw_landings()
        self.draw_jogs()
        self.draw_gate_jogs()
        self.draw_via_pads()
        self.draw_taps()
        self.draw_bands()
        self.draw_ports()
        self.canvas.merge()
        return self.canvas.layout

    def net_place(self, net):
        """A point on the first metal of a net, for its label"""
        if net in self.pins:
            return self.pins[net]
        for x, sides in self.columns.items():
            if net in sides.values():
                return x, self.r.down((self.levels[0] + self.levels[-1]) // 2)
        raise LayoutError(f"{self.name}: net {net} has no first metal to label")

    def draw_ports(self):
        m = self.m
        for net in self.ports:
            if net in self.rails:
                low, high = self.rails[net]
                self.port("track", net, 0, low, self.width, high)
                continue
            x, y = self.net_place(net)
            self.port("track", net, x - m.track // 2, y - m.track // 2, x - m.track // 2 + m.track,
                      y - m.track // 2 + m.track)

    def draw_diffusion(self):
        space = self.r("poly_diff_space")
        for number, (left, right, chain) in enumerate(self.diffs):
            for side in ("n", "p"):
                nets = [contact.net(side) for contact in chain.contacts]
                if not any(nets):
                    continue
                if not all(nets) or not all(gate.sides().get(side) for gate in chain.gates):
                    raise LayoutError(f"{self.name}: a chain has a broken {side} side")
                height = self.plan.n_height if side == "n" else self.plan.p_height
                if chain_width(chain, side) > height:
                    raise LayoutError(f"{self.name}: {side} devices {chain_width(chain, side)} nm wide in a row "
                                      f"planned for {height} nm")
                bottom = self.base(side)

                # Draw each gate's channel, and each contact region as high as its wider neighbour,
                # stepping down at poly_diff_space from a narrower gate
                spans = []
                for index, gate in enumerate(chain.gates):
                    x = self.sites[(number, index)].x + self.reach(gate.length())
                    length = gate.length()
                    spans.append((self.gate_left(x, length), self.gate_left(x, length) + length,
                                  gate.sides()[side][1][0]))
                for edge_left, edge_right, width in spans:
                    self.box("diff", edge_left, bottom, edge_right, bottom + width)
                for index in range(len(chain.contacts)):
                    before = spans[index - 1] if index > 0 else None
                    after = spans[index] if index < len(spans) else None
                    widths = [span[2] for span in (before, after) if span]
                    for level in set(widths):
                        low = left if before is None else before[1] + (space if level > before[2] else 0)
                        high = right if after is None else after[0] - (space if level > after[2] else 0)
                        self.box("diff", low, bottom, high, bottom + level)

    def gate_left(self, x, length):
        return self.r.down(x - length // 2)

    def draw_gates(self):
        r, m = self.r, self.m
        endcap = r("poly_endcap")
        pad_half = r("{cut}_poly_enclosure_end") + m.cut // 2
        self.pads = []
        for x, gate in self.gates:
            sides = gate.sides()
            length = gate.length()
            left = self.gate_left(x, length)
            shared = len(sides) == 2 and sides["n"][0] == sides["p"][0]
            if shared:
                net, _, level = sides["n"]
                y = self.levels[level]
                self.box("poly", left, self.nmos - endcap, left + length, self.pmos + sides["p"][1][0] + endcap)
                self.gate_pad(x, y, length, net)
                continue
            if "n" in sides and "p" in sides and (
                    self.levels[sides["p"][2]] - self.levels[sides["n"][2]] < 2 * pad_half + r("poly_space")):
                raise LayoutError(f"{self.name}: the split gate at {x} nm needs its PMOS level further above its "
                                  "NMOS level")
            for side, (net, _, level) in sides.items():
                y = self.levels[level]
                if side == "n":
                    self.box("poly", left, self.nmos - endcap, left + length, y + pad_half)
                else:
                    self.box("poly", left, y - pad_half, left + length, self.pmos + sides["p"][1][0] + endcap)
                self.gate_pad(x, y, length, net)

    def gate_pad(self, x, y, length, net):
        r, m = self.r, self.m
        side = r("{cut}_poly_enclosure")
        end = r("{cut}_poly_enclosure_end")
        left = x - m.cut // 2
        self.box("poly", min(self.gate_left(x, length), left - side), y - m.cut // 2 - end,
                 max(self.gate_left(x, length) + length, left + m.cut + side), y - m.cut // 2 + m.cut + end)
        self.square("cut", x, y)
        self.box("local", x - m.strip // 2, y - m.cut_end, x - m.strip // 2 + m.strip, y + m.cut_end)
        self.pads.append((net, self.levels.index(y), x))

    def strip(self, x, bottom, top, width=None):
        width = width or self.m.strip
        self.box("local", x - width // 2, bottom, x - width // 2 + width, top)

    def metal(self, x, bottom, top, width=None):
        width = width or self.m.track
        self.box("track", x - width // 2, bottom, x - width // 2 + width, top)

    def draw_contacts(self):
        r, m = self.r, self.m
        end = r("{local}_{cut}_enclosure_end")
        side_enclosure = r("{cut}_diff_enclosure")
        self.strips, self.spans = {}, {}
        for key, site in self.sites.items():
            if isinstance(key, str):
                continue
            contact = site.contact
            x = site.x
            for side in ("n", "p"):
                net = contact.net(side)
                if not net:
                    continue
                centres = self.contacts_of(side, self.chains[site.chain], site.index)
                for y in centres:
                    self.square("cut", x, y)
                low, high = centres[0] - m.cut // 2 - end, centres[-1] - m.cut // 2 + m.cut + end
                if net == SUPPLIES[side]:
                    # Run the local strip to the tap of its rail
                    if side == "n":
                        self.strip(x, self.ptap[0] + side_enclosure, high)
                    else:
                        self.strip(x, low, self.ntap[1] - side_enclosure)
                    continue
                if contact.inner(side) and contact.bridge is not None:
                    # Run the strip of an internal node to its bridge level, above the NMOS or below the PMOS
                    level = self.levels[contact.bridge]
                    if side == "n":
                        self.strip(x, low, level + m.bar // 2)
                    else:
                        self.strip(x, level - m.bar // 2, high)
                    continue
                self.strip(x, low, max(high, low + r.up(-(-int(r.area("{local}_area")) // m.strip))))
                if contact.inner(side):
                    continue

                # Contact the first metal at the contact nearest the channel
                y = centres[-1] if side == "n" else centres[0]
                self.square("hop", x, y)
                self.strips.setdefault(x, {})[side] = (net, y)

        # Join the two sides of a column on the first metal, reaching every level that lands on it
        for x, sides in self.strips.items():
            nets = {net for net, _ in sides.values()}
            if len(nets) > 1:
                raise LayoutError(f"{self.name}: the column at {x} nm joins nets {sorted(nets)}")
            net = next(iter(nets))
            places = [y for _, y in sides.values()]
            places += [self.levels[level] for name, level, _ in self.level_nets() if name == net]
            places += [self.levels[landing.level] for landing in self.landings if self.landing_x(landing) == x]
            self.spans[x] = (min(places) - m.track_end, max(places) + m.track_end)
            self.metal(x, *self.spans[x])

    def landing_x(self, landing):
        m = self.m
        pitch = self.r.up(m.track // 2 + m.track_space + m.pad // 2)
        return self.sites[landing.site].x + landing.beside * pitch

    def level_nets(self):
        """(net, level, x) of every gate pad, and of every landing off the first-metal columns"""
        items = list(getattr(self, "pads", [])) + self.stubs
        for key, site in self.sites.items():
            if not isinstance(key, str) and site.contact.bridge is not None:
                for side in ("n", "p"):
                    if site.contact.inner(side):
                        items.append((site.contact.net(side), site.contact.bridge, site.x))
        for landing in self.landings:
            x = self.landing_x(landing)
            if x not in self.columns:
                items.append((landing.net, landing.level, x))
        return items

    def draw_bars(self):
        m = self.m
        groups = {}
        for net, level, x in self.level_nets():
            groups.setdefault((net, level), []).append(x)

        # Land each level net on the first-metal strip of every column of its net
        for x, sides in self.columns.items():
            net = next(iter(sides.values()))
            for (name, level), places in groups.items():
                if name == net:
                    places.append(x)
                    self.square("hop", x, self.levels[level])
        self.bars = {}
        for (net, level), places in groups.items():
            y = self.levels[level]
            left, right = min(places) - m.strip // 2, max(places) - m.strip // 2 + m.strip
            self.box("local", left, y - m.bar // 2, right, y - m.bar // 2 + m.bar)
            self.bars[(net, level)] = (left, right)

        # Refuse two nets that meet on a level
        for level in range(self.plan.levels):
            spans = sorted((span, net) for (net, at), span in self.bars.items() if at == level)
            for (first, net), (second, other) in zip(spans, spans[1:]):
                if second[0] - first[1] < m.local_space:
                    raise LayoutError(f"{self.name}: {net} and {other} meet on level {level}")

        # Refuse a bridge strip that crosses a bar of another net on its way to its own level
        for key, site in self.sites.items():
            if isinstance(key, str) or site.contact.bridge is None:
                continue
            for side in ("n", "p"):
                if not site.contact.inner(side):
                    continue
                net, bridge = site.contact.net(side), site.contact.bridge
                crossed = range(bridge) if side == "n" else range(bridge + 1, self.plan.levels)
                for (other, level), (left, right) in self.bars.items():
                    reach = m.strip // 2 + m.local_space
                    if other != net and level in crossed and left - reach < site.x < right + reach:
                        raise LayoutError(f"{self.name}: the bridge of {net} at {site.x} nm crosses {other} on "
                                          f"level {level}")

    def draw_landings(self):
        r, m = self.r, self.m
        length = r.up(max(m.pad + 2 * r("{track}_{step}_enclosure_end") - 2 * r("{track}_{step}_enclosure"),
                          -(-int(r.area("{track}_area")) // m.pad)))
        self.pins = {}
        for landing in self.landings:
            x, y = self.landing_x(landing), self.levels[landing.level]
            if x not in self.columns:
                self.square("hop", x, y)
            via = x if landing.via_x is None else landing.via_x
            self.box("track", min(x, via) - m.pad // 2, y - length // 2, max(x, via) - m.pad // 2 + m.pad,
                     y - length // 2 + length)
            if landing.via:
                self.square("step", via, y)
            self.pins[landing.net] = (via, y)

    def draw_jogs(self):
        """Take an NMOS output down to the track under the chain and along it to a via at its bitline"""
        m = self.m
        if self.jogs and self.jog is None:
            raise LayoutError(f"{self.name}: a jog in a row planned without its track")
        for site, target in self.jogs:
            x = self.sites[site].x
            net, y = self.strips[x]["n"]
            self.metal(x, self.jog - m.pad // 2, y + m.track_end)
            left, right = min(x, target) - m.pad_end, max(x, target) + m.pad_end
            self.box("track", left, self.jog - m.pad // 2, right, self.jog - m.pad // 2 + m.pad)
            self.square("step", target, self.jog)
            self.pins[net] = (target, self.jog)

    def draw_gate_jogs(self):
        """Take an NMOS gate down from its pad, over its channel, to the track under the chain and a via there"""
        m = self.m
        if self.gate_jogs and self.jog is None:
            raise LayoutError(f"{self.name}: a gate jog in a row planned without its track")
        for net, target in self.gate_jogs:
            pads = [(level, x) for name, level, x in self.pads if name == net]
            if len(pads) != 1:
                raise LayoutError(f"{self.name}: net {net} has {len(pads)} gate pads, so it cannot jog from one")
            level, x = pads[0]
            y = self.levels[level]

            # Keep the first metal that runs down over the channel clear of the columns beside it.
            # Its top is a pad that covers the via's ends sideways, so it stops short above the via.
            side, end = self.r.reach("track", "hop"), self.r.reach("track", "hop", end=True)
            low, high = self.jog - m.pad // 2, y + side
            neighbours = [column for column, (bottom, top) in self.spans.items()
                          if abs(column - x) < m.track + m.track_space
                          and bottom < high + m.track_space and top > low - m.track_space]
            if neighbours:
                raise LayoutError(f"{self.name}: the gate jog of {net} at {x} nm passes first metal at {neighbours}")
            self.square("hop", x, y)
            self.metal(x, low, y)
            self.box("track", x - end, y - side, x + end, high)
            left, right = min(x, target) - m.pad_end, max(x, target) + m.pad_end
            self.box("track", left, self.jog - m.pad // 2, right, self.jog - m.pad // 2 + m.pad)
            self.square("step", target, self.jog)
            self.pins[net] = (target, self.jog)

    def draw_via_pads(self):
        """Cover each via with a bitline-layer pad, for a leaf whose vias no column line covers"""
        if not self.via_pads:
            return
        r, m = self.r, self.m
        length = r.up(max(2 * r.reach("bitline", "step", end=True), -(-int(r.area("{bitline}_area")) // m.bitline)))
        for x, y in self.vias:
            self.box("bitline", x - m.bitline // 2, y - length // 2, x - m.bitline // 2 + m.bitline,
                     y - length // 2 + length)

    def draw_taps(self):
        self.rails = draw_taps(self, self.width, self.height, self.ptap, self.ntap)

    def draw_bands(self):
        r, m = self.r, self.m
        edges = (0, *self.implants, self.height)
        for index, region in enumerate(REGIONS):
            layer = self.kit.CELL_IMPLANTS[region][0]
            if layer:
                self.canvas.box(layer, 0, edges[index], self.width, edges[index + 1])
        self.canvas.box("nwell", 0, self.nwell, self.width, self.height)
        if "cover" in self.roles and self.plan.levels:
            cover = r("{cover}_{cut}_enclosure")
            self.box("cover", 0, self.levels[0] - m.cut // 2 - cover, self.width,
                     self.levels[-1] - m.cut // 2 + m.cut + cover)
