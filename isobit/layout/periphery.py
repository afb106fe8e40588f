"""Write latches, write drivers and precharge"""

from isobit import netlist
from isobit.layout.primitives import Rules
from isobit.layout.rows import Chain, Contact, Gate, Landing, Plan, Row

# Levels of the channel: the clock and write enable, the two latch nodes, the clock complement
CLOCK, TRUE, COMPLEMENT, CLOCK_BAR = range(4)


def nm(rules, size):
    return rules.units(size.w), rules.units(size.l)


def latch_chains(rules, sizes):
    def size(key):
        return nm(rules, sizes[key])

    # Forward and feedback inverters and the pass gate share one diffusion, the clock inverter its own
    latch = Chain(
        [Contact("Q_", "Q_", "s0"), Contact("VSS", "VDD", "s1"), Contact("Q", "Q", "s2"), Contact("D", "D", "s3")],
        [Gate(("Q", size("forward_n"), TRUE), ("Q", size("forward_p"), TRUE)),
         Gate(("Q_", size("feedback_n"), COMPLEMENT), ("Q_", size("feedback_p"), COMPLEMENT)),
         Gate(("GCLK", size("pass_n"), CLOCK), ("GCLK_", size("pass_p"), CLOCK_BAR))])
    clock = Chain(
        [Contact("GCLK_", "GCLK_", "b0"), Contact("VSS", "VDD", "b1")],
        [Gate(("GCLK", size("clock_n"), CLOCK), ("GCLK", size("clock_p"), CLOCK))])
    return [latch, clock]


def plan(rules, design):
    latch, stack = design.block("wlatch"), design.block("stack")
    n_height = max(rules.units(size.w) for key, size in latch.items() if key.endswith("_n"))
    n_height = max(n_height, *(rules.units(size.w) for size in stack.values()))
    p_height = max(rules.units(size.w) for key, size in latch.items() if key.endswith("_p"))
    return Plan(n_height, p_height, 4)


def wlatch(design):
    """The write latch leaf, on the same plan as the latch rows of the column"""
    rules = Rules(design.kit)
    row = Row(design.kit, "wlatch", latch_chains(rules, design.block("wlatch")), plan(rules, design),
              landings=[Landing("GCLK", CLOCK, "b0", beside=1)], ports=netlist.PORTS["wlatch"])
    return row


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
    landings = [Landing("GCLK", CLOCK, "b0", via=True, beside=1), Landing("WE", CLOCK, "t0", via=True),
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
