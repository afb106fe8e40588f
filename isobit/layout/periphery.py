"""Write latches, write drivers and precharge"""

from isobit import netlist
from isobit.layout.bitcell import Drawing
from isobit.layout.primitives import LayoutError, Metrics, Rules
from isobit.layout.rows import Chain, Contact, Gate, Landing, Plan, Row

# Levels of the write rows' channel: the hold gate's clock complement, the latch node, the clock and write
# enable, the complement node, and the pass gate's clock complement. Each split gate takes its NMOS gate
# from a level two below its PMOS gate, which leaves room for both pads.
HOLD_BAR, TRUE, CLOCK, COMPLEMENT, CLOCK_BAR = range(5)

# Levels of the output latch's channel: the clock, the two latch nodes, the clock complement
SAMPLE, SAMPLE_TRUE, SAMPLE_COMPLEMENT, SAMPLE_BAR = range(4)


def bitline_places(cell):
    """x of BL, BL_, BL1 and BL1_ in the cell"""
    columns = cell.columns
    places = {}
    for index, half in enumerate(cell.halves):
        left, right = half["nets"]["bitlines"]
        places[left] = index * columns.width + columns.contacts[0]
        places[right] = index * columns.width + columns.contacts[4]
    return tuple(places[name] for name in netlist.BITLINES)


def column_frame(design):
    """Width of the column and x of its bitlines, both from the cell"""
    cell = Drawing(design, "dice_cell")
    return cell.width, bitline_places(cell)


def nm(rules, size):
    return rules.units(size.w), rules.units(size.l)


def latch_chains(rules, sizes):
    def size(key):
        return nm(rules, sizes[key])

    # Forward and feedback inverters, the hold devices and the pass gate share one diffusion, the clock
    # inverter its own
    latch = Chain(
        [Contact("Q_", "Q_", "s0"), Contact("VSS", "VDD", "s1"), Contact("HOLDN", "HOLDP", "h", internal=True),
         Contact("Q", "Q", "s2"), Contact("D", "D", "s3")],
        [Gate(("Q", size("forward_n"), TRUE), ("Q", size("forward_p"), TRUE)),
         Gate(("Q_", size("feedback_n"), COMPLEMENT), ("Q_", size("feedback_p"), COMPLEMENT)),
         Gate(("GCLK_", size("hold_n"), HOLD_BAR), ("GCLK", size("hold_p"), CLOCK)),
         Gate(("GCLK", size("pass_n"), CLOCK), ("GCLK_", size("pass_p"), CLOCK_BAR))])
    # The clock inverter's rail contact leads, so that GCLK lands over it, clear of the last bitline
    clock = Chain(
        [Contact("VSS", "VDD", "b0"), Contact("GCLK_", "GCLK_", "b1")],
        [Gate(("GCLK", size("clock_n"), CLOCK), ("GCLK", size("clock_p"), CLOCK))])
    return [latch, clock]


def plan(rules, design):
    latch, stack = design.block("wlatch"), design.block("stack")
    n_height = max(rules.units(size.w) for key, size in latch.items() if key.endswith("_n"))
    n_height = max(n_height, *(rules.units(size.w) for size in stack.values()))
    p_height = max(rules.units(size.w) for key, size in latch.items() if key.endswith("_p"))
    return Plan(n_height, p_height, 5)


def wlatch(design):
    """The write latch leaf, on the same plan as the latch rows of the column"""
    rules = Rules(design.kit)
    row = Row(design.kit, "wlatch", latch_chains(rules, design.block("wlatch")), plan(rules, design),
              landings=[Landing("GCLK", CLOCK, "b0")], ports=netlist.PORTS["wlatch"])
    return row


def heights(rules, sizes):
    """Widest NMOS and widest PMOS of a table, a key ending in _p being a PMOS"""
    n_height = max(rules.units(size.w) for key, size in sizes.items() if not key.endswith("_p"))
    p_height = max(rules.units(size.w) for key, size in sizes.items() if key.endswith("_p"))
    return n_height, p_height


def latch_plan(rules, sizes):
    return Plan(*heights(rules, sizes), 4)


def driver(design, copy, bitline_xs, width, name=None):
    """One latch copy with its pull-down stack, whose output sits under the first bitline and jogs to its own"""
    rules = Rules(design.kit)
    bitline, node = netlist.COPIES[copy]
    bitline_x = bitline_xs[netlist.BITLINES.index(bitline)]
    data = "Q_" if node else "Q"
    stack = design.block("stack")
    chains = [Chain([Contact(bitline, None, "t2"), Contact("S", None, "t1", internal=True), Contact("VSS", None, "t0")],
                    [Gate(("WE", nm(rules, stack["enable"]), CLOCK)),
                     Gate((data, nm(rules, stack["data"]), COMPLEMENT if node else TRUE))],
                    at=("t2", bitline_xs[0]))]
    chains += latch_chains(rules, design.block("wlatch"))
    landings = [Landing("GCLK", CLOCK, "b0", via=True), Landing("WE", CLOCK, "t0", via=True),
                Landing("D", CLOCK, "s3", via=True)]
    return Row(design.kit, name or f"wdriver{copy}", chains, plan(rules, design), width=width, landings=landings,
               jogs=[("t2", bitline_x)])


def precharge(design, bitline_xs, width):
    """One pull-up on each bitline, gated by PRE_N"""
    rules = Rules(design.kit)
    size = nm(rules, design.block("precharge")["pull_up"])
    gate = Gate(p=("PRE_N", size, 0))
    chains, landings = [], []
    rules_margin = max(rules.half(rules("diff_space")), rules("nwell_pdiff_enclosure"))
    shift = rules.up(rules_margin - rules.half(rules("diff_space")))
    for index, (bitline, x) in enumerate(zip(netlist.BITLINES, bitline_xs)):
        name = f"p{index}"
        contacts = [Contact(None, bitline, name), Contact(None, "VDD", f"v{index}")]
        if index % 2:
            contacts.reverse()

        # Keep the outer chains inside the n-well by a short first-metal step to their bitline
        at = x + shift if index == 0 else x - shift if index == len(bitline_xs) - 1 else x
        chains.append(Chain(contacts, [gate], at=(name, at)))
        landings.append(Landing(bitline, 0, name, via=True, via_x=x))
    landings.append(Landing("PRE_N", 0, "v0"))
    return Row(design.kit, "precharge", chains, Plan(0, size[0], 1, jog=False), width=width, landings=landings)


# Levels of the amplifier's channel: the tail node, the bitline inputs, R, the enable and R_.
# The enable's bar runs between the bars of R and R_, so that its edge couples into both alike. With both
# latch nodes on one side of it, the extracted leaf read about 120 mV of offset toward the nearer one.
TAIL, INPUT, LATCH, ENABLE, LATCH_BAR = range(5)


def read_plan(design):
    """The read rows' line places from the kit, in nm"""
    plan = getattr(design.kit, "READ_PLAN", None)
    if plan is None:
        raise LayoutError(f"kit {design.kit.NAME} has no READ_PLAN for the read rows of dice_col")
    rules = Rules(design.kit)

    def units(value):
        return tuple(rules.units(item) for item in value) if isinstance(value, tuple) else rules.units(value)

    return {key: ({name: units(item) for name, item in value.items()} if isinstance(value, dict) else units(value))
            for key, value in plan.items()}


def sense_chains(rules, sizes):
    def size(key):
        return nm(rules, sizes[key])

    # Each half is a latch NMOS and an input NMOS in series, with the reset PMOS above them. The tail is two
    # devices about the middle VSS contact, whose drains join on the lowest level.
    latch_a = Gate(("R", size("latch_n"), LATCH), ("R", size("latch_p"), LATCH))
    latch_b = Gate(("R_", size("latch_n"), LATCH_BAR), ("R_", size("latch_p"), LATCH_BAR))
    tail = Gate(("SAE", size("tail"), ENABLE), ("SAE", size("reset_p"), ENABLE))
    amplifier = Chain(
        [Contact("R_", "R_", "m0"), Contact("IA", "VDD", "m1", internal="n"),
         Contact("S", "R_", "m2", internal="n", bridge=TAIL), Contact("VSS", "VDD", "m3"),
         Contact("S", "R", "m4", internal="n", bridge=TAIL), Contact("IB", "VDD", "m5", internal="n"),
         Contact("R", "R", "m6")],
        [latch_a, Gate(("BL", size("input"), INPUT), ("SAE", size("reset_p"), ENABLE)), tail, tail,
         Gate(("BL_", size("input"), INPUT), ("SAE", size("reset_p"), ENABLE)), latch_b])
    outputs = Chain(
        [Contact("OUT", "OUT", "o0"), Contact("VSS", "VDD", "o1"), Contact("OUT_", "OUT_", "o2")],
        [Gate(("R_", size("out_n"), LATCH_BAR), ("R_", size("out_p"), LATCH_BAR)),
         Gate(("R", size("out_n"), LATCH), ("R", size("out_p"), LATCH))])
    return [amplifier, outputs]


def sense(design, name="sense"):
    """The sense amplifier, its inputs taken to vias at BL and BL_ of the column and its other nets to vias
    that clear the column's lines whether it is placed as drawn or mirrored"""
    rules = Rules(design.kit)
    sizes = design.block("sense")
    width, bitline_xs = column_frame(design)
    vias = read_plan(design)["sense_vias"]
    landings = [Landing("SAE", ENABLE, "m1", via=True, via_x=vias["SAE"][0]),
                Landing("SAE", ENABLE, "o1", via=True, via_x=vias["SAE"][1]),
                Landing("OUT", LATCH_BAR, "o0", via=True, via_x=vias["OUT"]),
                Landing("OUT_", INPUT, "o2", via=True, via_x=vias["OUT_"])]
    # Centre the output inverters on the right SAE via, so that its pad lies as near the R_ gate as the R gate
    chains = sense_chains(rules, sizes)
    chains[1].at = ("o1", vias["SAE"][1])
    row = Row(design.kit, name, chains, Plan(*heights(rules, sizes), 5), width=width, landings=landings,
              gate_jogs=[("BL", bitline_xs[0]), ("BL_", bitline_xs[1])], ports=netlist.PORTS["sense"], via_pads=True)

    # Run the bars of R and R_ on under OUT_ as they run under OUT, to load both latch nodes alike
    end = row.sites["o2"].x + Metrics(rules).track // 2
    row.stubs = [("R", LATCH, end), ("R_", LATCH_BAR, end)]
    return row


def olatch_chains(rules, sizes, clock_at=None):
    """The output latch: the write latch's devices from D to Q_, and its clock inverter"""
    def size(key):
        return nm(rules, sizes[key])

    latch = Chain(
        [Contact("D", "D", "d"), Contact("Q", "Q", "q"), Contact("VSS", "VDD", "s"), Contact("Q_", "Q_", "qb")],
        [Gate(("SP", size("pass_n"), SAMPLE), ("SPB", size("pass_p"), SAMPLE_BAR)),
         Gate(("Q_", size("feedback_n"), SAMPLE_COMPLEMENT), ("Q_", size("feedback_p"), SAMPLE_COMPLEMENT)),
         Gate(("Q", size("forward_n"), SAMPLE_TRUE), ("Q", size("forward_p"), SAMPLE_TRUE))])
    inverter = Chain(
        [Contact("VSS", "VDD", "c"), Contact("SPB", "SPB", "cb")],
        [Gate(("SP", size("clock_n"), SAMPLE), ("SP", size("clock_p"), SAMPLE))],
        at=None if clock_at is None else ("cb", clock_at))
    return latch, inverter


def olatch(design):
    """The output latch leaf, with the devices in the order of the column's output latch rows"""
    rules = Rules(design.kit)
    sizes = design.block("olatch")
    return Row(design.kit, "olatch", list(olatch_chains(rules, sizes)), latch_plan(rules, sizes),
               landings=[Landing("SP", SAMPLE, "cb", beside=1)], ports=netlist.PORTS["olatch"])


def output_latch(design, half, mirrored):
    """Output latch row of one half of the read path, D under its amplifier's line.
    A mirrored row is drawn in its own frame and placed mirrored, so its places are given mirrored here."""
    rules = Rules(design.kit)
    sizes = design.block("olatch")
    width, _ = column_frame(design)
    plan = read_plan(design)
    inputs, outputs, data, true, complement = netlist.READ_HALVES[half]
    lines = {"D": sense_places(design)[data], "Q_": plan["lines"][complement], "SP": plan["lines"]["SP"]}
    if mirrored:
        lines = {net: width - x for net, x in lines.items()}
    latch, inverter = olatch_chains(rules, sizes, clock_at=width - plan["olatch0_clock"] if mirrored else None)
    latch.at = ("d", lines["D"])
    chains = [latch, inverter]
    landings = [Landing("D", SAMPLE, "d", via=True),
                Landing("Q_", SAMPLE_COMPLEMENT, "qb", via=True, via_x=lines["Q_"]),
                Landing("SP", SAMPLE, "d" if mirrored else "cb", beside=-2 if mirrored else 1, via=True,
                        via_x=lines["SP"])]
    return Row(design.kit, f"olatch{half}", chains, latch_plan(rules, sizes), width=width, landings=landings)


def sense_places(design):
    """x in the column of each amplifier output's via: SA0 as drawn, SA1 mirrored"""
    width, _ = column_frame(design)
    vias = read_plan(design)["sense_vias"]
    places = {}
    for half, (_, outputs, *_rest) in enumerate(netlist.READ_HALVES):
        for net, port in zip(outputs.split(), ("OUT", "OUT_")):
            places[net] = vias[port] if half == 0 else width - vias[port]
    return places


def celement(design):
    """The C-element on Q0_ and Q1_ with its keeper, and the inverter that drives the keeper"""
    rules = Rules(design.kit)
    sizes = design.block("celement")
    width, _ = column_frame(design)
    lines = read_plan(design)["lines"]

    def size(key):
        return nm(rules, sizes[key])

    # The two stacks share their middle nodes, and the keeper's pull-up and pull-down end on Q
    stacks = Chain(
        [Contact("Q", "Q", "q"), Contact("CN", "CP", "mid", internal=True), Contact("VSS", "VDD", "rail"),
         Contact("Q", "Q", "kq")],
        [Gate(("Q1_", size("stack_n"), 0), ("Q1_", size("stack_p"), 0)),
         Gate(("Q0_", size("stack_n"), 2), ("Q0_", size("stack_p"), 2)),
         Gate(("QK", size("keeper_n"), 0), ("QK", size("keeper_p"), 0))])
    forward = Chain(
        [Contact("QK", "QK", "k"), Contact("VSS", "VDD", "f")],
        [Gate(("Q", size("forward_n"), 1), ("Q", size("forward_p"), 1))])
    landings = [Landing("Q1_", 0, "mid", via=True, via_x=lines["Q1_"]),
                Landing("Q0_", 2, "rail", via=True, via_x=lines["Q0_"]),
                Landing("Q", 3, "q", via=True)]
    return Row(design.kit, "celement", [stacks, forward], Plan(*heights(rules, sizes), 4), width=width,
               landings=landings)


# Levels of the word-line driver's channel: the row select, then the inverted row select
SELECT, SELECT_BAR = range(2)


class WordLineDriver(Row):
    """Row select to word line through two inverters, at the height of a cell row.
    The output inverter is two fingers about the word-line contact, and its output runs down to the
    cell's word-line track and out at the right edge, where the first cell of the row abuts."""

    def __init__(self, design, name="wldriver"):
        rules = Rules(design.kit)
        sizes = design.block("wldriver")
        cell = Drawing(design, "dice_cell")
        self.word_line = cell.rows.wl

        def size(key):
            return nm(rules, sizes[key])

        output = Gate(("WLB", size("output_n"), SELECT_BAR), ("WLB", size("output_p"), SELECT_BAR))
        chains = [
            Chain([Contact("VSS", "VDD", "i0"), Contact("WLB", "WLB", "i1")],
                  [Gate(("RS", size("input_n"), SELECT), ("RS", size("input_p"), SELECT))]),
            Chain([Contact("VSS", "VDD", "o0"), Contact("WL", "WL", "o1"), Contact("VSS", "VDD", "o2")],
                  [output, output])]
        super().__init__(design.kit, name, chains, Plan(*heights(rules, sizes), 2, jog=False),
                         landings=[Landing("RS", SELECT, "i0")], ports=netlist.PORTS["wldriver"],
                         height=cell.rows.height)

    def draw_ports(self):
        # Take the output's first-metal strip down to the word-line track and run the track to the right edge
        m = self.m
        x = self.sites["o1"].x
        low, _ = self.spans[x]
        bottom = self.word_line - m.track // 2
        self.metal(x, bottom, low)
        self.box("track", x - m.track // 2, bottom, self.width, bottom + m.track)
        self.pins["WL"] = (self.width - m.track, self.word_line)
        super().draw_ports()


def word_line_driver(design):
    return WordLineDriver(design)
