"""SPICE netlists of the cells"""

from pathlib import Path


class NetlistError(ValueError):
    pass


ROWS = 8
COLUMNS = 8
BITLINES = ["BL", "BL_", "BL1", "BL1_"]
PORTS = {
    "dice_cell": [*BITLINES, "WL", "VDD", "VSS"],
    "ref6t": ["BL", "BL_", "WL", "VDD", "VSS"],
    "wlatch": ["D", "GCLK", "Q", "Q_", "VDD", "VSS"],
    "olatch": ["D", "SP", "Q", "Q_", "VDD", "VSS"],
    "sense": ["BL", "BL_", "SAE", "OUT", "OUT_", "VDD", "VSS"],
    "dice_col": [*(f"WL{row}" for row in range(ROWS)), "PRE_N", "GCLK", "WE", "D", "SAE", "SP", "Q", *BITLINES,
                 "VDD", "VSS"],
    "wldriver": ["RS", "WL", "VDD", "VSS"],
    "dice8x8": [*(f"RS{row}" for row in range(ROWS)), "PRE_N", "GCLK", "WE", *(f"D{column}" for column in range(COLUMNS)),
                "SAE", "SP", *(f"Q{column}" for column in range(COLUMNS)), "VDD", "VSS"],
}

# Storage nodes of the DICE ring: (node, pull-up gate, pull-down gate, bitline)
DICE_RING = [
    ("X0", "X1_", "X0_", "BL"),
    ("X0_", "X0", "X1", "BL_"),
    ("X1", "X0_", "X1_", "BL1"),
    ("X1_", "X1", "X0", "BL1_"),
]

# Storage nodes of the 6T cell: (node, gate of both its devices, bitline)
LATCH_PAIR = [("Q", "Q_", "BL"), ("Q_", "Q", "BL_")]

CELLS = tuple(PORTS)
BIT_CELLS = ("dice_cell", "ref6t")

# The read-margin view of dice_cell: each storage node's gate connections come out as a port of their own
SPLIT = "dice_cell_split"
STORAGE = ("X0", "X0_", "X1", "X1_")
SPLIT_PORTS = PORTS["dice_cell"] + list(STORAGE) + [f"G{node[1:]}" for node in STORAGE]


def device(kit, name, drain, gate, source, body, model, size):
    unit = getattr(kit, "SIZE_SUFFIX", "")
    return f"X{name} {drain} {gate} {source} {body} {model} W={size.w:g}{unit} L={size.l:g}{unit}"


def dice_cell(design):
    kit, size = design.kit, design.cell
    lines = []
    for node, up, down, bitline in DICE_RING:
        tag = node.replace("_", "B")
        lines.append(device(kit, f"P{tag}", node, up, "VDD", "VDD", kit.PMOS, size["P"]))
        lines.append(device(kit, f"N{tag}", node, down, "VSS", "VSS", kit.NMOS, size["N"]))
        lines.append(device(kit, f"A{tag}", bitline, "WL", node, "VSS", kit.NMOS, size["A"]))
    return lines


def ref6t(design):
    kit, size = design.kit, design.cell
    lines = []
    for node, gate, bitline in LATCH_PAIR:
        tag = node.replace("_", "B")
        lines.append(device(kit, f"P{tag}", node, gate, "VDD", "VDD", kit.PMOS, size["P"]))
        lines.append(device(kit, f"N{tag}", node, gate, "VSS", "VSS", kit.NMOS, size["N"]))
        lines.append(device(kit, f"A{tag}", bitline, "WL", node, "VSS", kit.NMOS, size["A"]))
    return lines


# Write latch devices: (name, drain, gate, source, size key), the PMOS last.
# HN and HP open the feedback while GCLK is high, so D writes the latch with no contention and
# sees only the charge of the latch nodes.
WLATCH = [
    ("TN", "Q", "GCLK", "D", "pass_n"), ("FN", "Q_", "Q", "VSS", "forward_n"),
    ("KN", "HOLDN", "Q_", "VSS", "feedback_n"), ("HN", "Q", "GCLK_", "HOLDN", "hold_n"),
    ("CN", "GCLK_", "GCLK", "VSS", "clock_n"),
    ("TP", "Q", "GCLK_", "D", "pass_p"), ("FP", "Q_", "Q", "VDD", "forward_p"),
    ("KP", "HOLDP", "Q_", "VDD", "feedback_p"), ("HP", "Q", "GCLK", "HOLDP", "hold_p"),
    ("CP", "GCLK_", "GCLK", "VDD", "clock_p"),
]

# Write latch copies of the column: bitline of each, and the latch node that drives its stack.
# Every copy samples D, so the copies of BL and BL1, which pull low to write a zero, take the complement node.
COPIES = [("BL", "_"), ("BL", "_"), ("BL_", ""), ("BL_", ""), ("BL1", "_"), ("BL1", "_"), ("BL1_", ""), ("BL1_", "")]


def latch_nets(copy):
    return f"W{copy}", f"W{copy}_"


def devices(design, table, rows):
    """Device lines from (name, drain, gate, source, size key) rows, a key ending in _p being a PMOS on VDD"""
    kit, size = design.kit, design.block(table)
    lines = []
    for name, drain, gate, source, key in rows:
        pmos = key.endswith("_p")
        supply = "VDD" if pmos else "VSS"
        lines.append(device(kit, name, drain, gate, source, supply, kit.PMOS if pmos else kit.NMOS, size[key]))
    return lines


def wlatch(design):
    return devices(design, "wlatch", WLATCH)


# Output latch devices. Its feedback inverter stays on while SP is high, and the amplifier's output
# inverter writes through the pass gate against it.
OLATCH = [
    ("TN", "Q", "SP", "D", "pass_n"), ("FN", "Q_", "Q", "VSS", "forward_n"), ("KN", "Q", "Q_", "VSS", "feedback_n"),
    ("CN", "SPB", "SP", "VSS", "clock_n"),
    ("TP", "Q", "SPB", "D", "pass_p"), ("FP", "Q_", "Q", "VDD", "forward_p"), ("KP", "Q", "Q_", "VDD", "feedback_p"),
    ("CP", "SPB", "SP", "VDD", "clock_p"),
]


def olatch(design):
    return devices(design, "olatch", OLATCH)


# Sense amplifier: a latch-type amplifier with gate inputs on one tail, drawn as two devices in parallel.
# SAE low resets R and R_ to VDD, so both outputs rest low. BL above BL_ pulls R_ low first and drives OUT high.
SENSE = [
    ("NTA", "S", "SAE", "VSS", "tail"), ("NTB", "S", "SAE", "VSS", "tail"),
    ("NIA", "IA", "BL", "S", "input"), ("NLA", "R_", "R", "IA", "latch_n"),
    ("NIB", "IB", "BL_", "S", "input"), ("NLB", "R", "R_", "IB", "latch_n"),
    ("NOA", "OUT", "R_", "VSS", "out_n"), ("NOB", "OUT_", "R", "VSS", "out_n"),
    ("PLA", "R_", "R", "VDD", "latch_p"), ("PRA1", "R_", "SAE", "VDD", "reset_p"),
    ("PRA2", "R_", "SAE", "VDD", "reset_p"),
    ("PLB", "R", "R_", "VDD", "latch_p"), ("PRB1", "R", "SAE", "VDD", "reset_p"),
    ("PRB2", "R", "SAE", "VDD", "reset_p"),
    ("POA", "OUT", "R_", "VDD", "out_p"), ("POB", "OUT_", "R", "VDD", "out_p"),
]


def sense(design):
    return devices(design, "sense", SENSE)


# Inverting Muller C-element on Q0_ and Q1_, and its weak keeper: QK is Q inverted, and the keeper
# inverter drives Q back from QK with long channels, so that either stack overturns it
CELEMENT = [
    ("CNA", "CN", "Q0_", "VSS", "stack_n"), ("CNB", "Q", "Q1_", "CN", "stack_n"),
    ("CFN", "QK", "Q", "VSS", "forward_n"), ("CKN", "Q", "QK", "VSS", "keeper_n"),
    ("CPA", "CP", "Q0_", "VDD", "stack_p"), ("CPB", "Q", "Q1_", "CP", "stack_p"),
    ("CFP", "QK", "Q", "VDD", "forward_p"), ("CKP", "Q", "QK", "VDD", "keeper_p"),
]

# The two halves of the read path: the amplifier's bitlines, its instance's output ports, the latch nets.
# SA1 is the sense leaf mirrored, so its BL input sits on BL1_ and its OUT_ is the true output A1.
READ_HALVES = [
    ("BL BL_", "A0 A0_", "A0", "Q0", "Q0_"),
    ("BL1_ BL1", "A1_ A1", "A1", "Q1", "Q1_"),
]


def dice_col(design):
    kit, stack, precharge = design.kit, design.block("stack"), design.block("precharge")
    lines = [f"Xcell{row} {' '.join(BITLINES)} WL{row} VDD VSS dice_cell" for row in range(ROWS)]

    # Precharge
    for bitline in BITLINES:
        lines.append(device(kit, f"PRE{bitline}", bitline, "PRE_N", "VDD", "VDD", kit.PMOS, precharge["pull_up"]))

    # Write latch copies, each with its own pull-down stack onto its own bitline
    for copy, (bitline, node) in enumerate(COPIES):
        true, complement = latch_nets(copy)
        lines.append(f"Xlatch{copy} D GCLK {true} {complement} VDD VSS wlatch")
        gate = complement if node else true
        lines.append(device(kit, f"EN{copy}", bitline, "WE", f"S{copy}", "VSS", kit.NMOS, stack["enable"]))
        lines.append(device(kit, f"DN{copy}", f"S{copy}", gate, "VSS", "VSS", kit.NMOS, stack["data"]))

    # Read path: two amplifiers, each with its own output latch, merged by the C-element
    for half, (inputs, outputs, data, true, complement) in enumerate(READ_HALVES):
        lines.append(f"Xsa{half} {inputs} SAE {outputs} VDD VSS sense")
        lines.append(f"Xol{half} {data} SP {true} {complement} VDD VSS olatch")
    lines += devices(design, "celement", CELEMENT)
    return lines


# Word-line driver: an input inverter, and an output inverter of two fingers on each side
WLDRIVER = [
    ("NI", "WLB", "RS", "VSS", "input_n"), ("NOA", "WL", "WLB", "VSS", "output_n"),
    ("NOB", "WL", "WLB", "VSS", "output_n"),
    ("PI", "WLB", "RS", "VDD", "input_p"), ("POA", "WL", "WLB", "VDD", "output_p"),
    ("POB", "WL", "WLB", "VDD", "output_p"),
]


def wldriver(design):
    return devices(design, "wldriver", WLDRIVER)


def column_bitlines(column):
    """Bitlines of one column of dice8x8, which are inner nets of the array"""
    return [f"C{column}_{bitline}" for bitline in BITLINES]


def dice8x8(design):
    word_lines = " ".join(f"WL{row}" for row in range(ROWS))
    lines = [f"Xdriver{row} RS{row} WL{row} VDD VSS wldriver" for row in range(ROWS)]
    for column in range(COLUMNS):
        lines.append(f"Xcol{column} {word_lines} PRE_N GCLK WE D{column} SAE SP Q{column} "
                     f"{' '.join(column_bitlines(column))} VDD VSS dice_col")
    return lines


BODIES = {"dice_cell": dice_cell, "ref6t": ref6t, "wlatch": wlatch, "olatch": olatch, "sense": sense,
          "dice_col": dice_col, "wldriver": wldriver, "dice8x8": dice8x8}


def subcircuit(design, cell):
    body = BODIES[cell](design)
    return "\n".join([f".subckt {cell} {' '.join(PORTS[cell])}", *body, f".ends {cell}", ""])


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def split_gates(text, kit, where="netlist"):
    """The dice_cell of a schematic or extracted netlist as dice_cell_split"""
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines)
             if [word.lower() for word in line.split()[:2]] == [".subckt", "dice_cell"]]
    if len(heads) != 1:
        raise NetlistError(f"{where}: {len(heads)} definitions of dice_cell, not one")
    ends = [index for index in range(heads[0] + 1, len(lines)) if lines[index].lower().split()[:1] == [".ends"]]
    if not ends:
        raise NetlistError(f"{where}: dice_cell has no .ends")
    ports = lines[heads[0]].split()[2:]
    if [port.upper() for port in ports] != PORTS["dice_cell"]:
        raise NetlistError(f"{where}: dice_cell has ports {' '.join(ports)}, not {' '.join(PORTS['dice_cell'])}")

    # Move every gate on a storage node onto that node's gate port
    gates = {node.lower(): f"G{node[1:]}" for node in STORAGE}
    moved = {node: {"pmos": 0, "nmos": 0} for node in gates}
    body = []
    for line in lines[heads[0] + 1:ends[0]]:
        words = line.split()
        if words and words[0][0].upper() in "XM":
            if len(words) < 6:
                raise NetlistError(f"{where}: short device line {line.strip()!r} in dice_cell")
            node = words[2].lower()
            if node in gates:
                kind = {kit.PMOS.lower(): "pmos", kit.NMOS.lower(): "nmos"}.get(words[5].lower())
                if kind is None:
                    raise NetlistError(f"{where}: {words[0]} in dice_cell is a {words[5]}, not a device of {kit.NAME}")
                moved[node][kind] += 1
                words[2] = gates[node]
            line = " ".join(words)
        elif words and words[0][0].upper() not in "C*" and not words[0].startswith("."):
            raise NetlistError(f"{where}: dice_cell holds {words[0]}, which the read-margin view cannot split")
        body.append(line)

    # Each node drives one pull-up and one pull-down of the ring at least
    for node, kinds in moved.items():
        if not kinds["pmos"] or not kinds["nmos"]:
            raise NetlistError(f"{where}: node {node} drives {kinds['pmos']} PMOS and {kinds['nmos']} NMOS gates "
                               "in dice_cell, so its gate connections cannot be split")
    return "\n".join([f".subckt {SPLIT} {' '.join(SPLIT_PORTS)}", *body, f".ends {SPLIT}", ""])


def write(design, folder, cells=CELLS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in cells:
        path = folder / f"{cell}.spice"
        path.write_text(f"* {cell} on {design.name}, written by isobit.netlist\n" + subcircuit(design, cell))
        written.append(path)

    # Write the read-margin view beside the cells, from the same text as the schematic of dice_cell
    path = folder / f"{SPLIT}.spice"
    text = split_gates(subcircuit(design, "dice_cell"), design.kit, "schematic of dice_cell")
    path.write_text(f"* {SPLIT} on {design.name}, written by isobit.netlist\n" + text)
    return written + [path]
