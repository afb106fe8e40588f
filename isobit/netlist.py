"""SPICE netlists of the cells"""

from pathlib import Path

PORTS = {
    "dice_cell": ["BL", "BL_", "BL1", "BL1_", "WL", "VDD", "VSS"],
    "ref6t": ["BL", "BL_", "WL", "VDD", "VSS"],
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


BODIES = {"dice_cell": dice_cell, "ref6t": ref6t}


def subcircuit(design, cell):
    body = BODIES[cell](design)
    return "\n".join([f".subckt {cell} {' '.join(PORTS[cell])}", *body, f".ends {cell}", ""])


def write(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        path = folder / f"{cell}.spice"
        path.write_text(f"* {cell} on {design.name}, written by isobit.netlist\n" + subcircuit(design, cell))
        written.append(path)
    return written
