"""Layouts of the leaf cells, the column and the array"""

from pathlib import Path

from isobit import netlist
from isobit.layout import bitcell, periphery, rows, tiler
from isobit.layout.bitcell import PLANS, REGIONS, STORAGE, Drawing
from isobit.layout.primitives import DBU, LayoutError, Rules

__all__ = ["DBU", "LayoutError", "Rules", "Drawing", "PLANS", "REGIONS", "STORAGE", "draw", "write", "drawn_cells",
           "periphery", "rows", "tiler"]


def draw(design, name):
    if name in bitcell.PLANS:
        return Drawing(design, name).draw()
    if name == "wlatch":
        return periphery.wlatch(design).draw()
    if name == "olatch":
        return periphery.olatch(design).draw()
    if name == "sense":
        return periphery.sense(design).draw()
    if name == "dice_col":
        return tiler.dice_col(design)
    if name == "wldriver":
        return periphery.word_line_driver(design).draw()
    if name == "dice8x8":
        return tiler.dice8x8(design)
    raise LayoutError(f"no layout plan for cell {name!r}")


def drawn_cells(kit):
    """The cells that the generator draws on a kit"""
    return getattr(kit, "LAID_CELLS", netlist.BIT_CELLS)


def write(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in drawn_cells(design.kit):
        path = folder / f"{name}.gds"
        draw(design, name).write(str(path))
        written.append(path)
    return written
