"""Device sizes"""

import dataclasses
import tomllib
from pathlib import Path

from isobit import kits

ROOT = Path(__file__).resolve().parent.parent


class DesignError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Size:
    w: float
    l: float


# Devices of the periphery, by table of the design file
PERIPHERY = {
    "wlatch": ("pass_n", "pass_p", "forward_n", "forward_p", "feedback_n", "feedback_p", "hold_n", "hold_p", "clock_n",
               "clock_p"),
    "stack": ("data", "enable"),
    "precharge": ("pull_up",),
    "sense": ("tail", "input", "latch_n", "latch_p", "reset_p", "out_n", "out_p"),
    "olatch": ("pass_n", "pass_p", "forward_n", "forward_p", "feedback_n", "feedback_p", "clock_n", "clock_p"),
    "celement": ("stack_n", "stack_p", "forward_n", "forward_p", "keeper_n", "keeper_p"),
    "wldriver": ("input_n", "input_p", "output_n", "output_p"),
}


@dataclasses.dataclass(frozen=True)
class Design:
    kit: object
    cell: dict  # P, N and A: Size
    periphery: dict = dataclasses.field(default_factory=dict)  # table: {device: Size}

    @property
    def name(self):
        return self.kit.NAME

    def block(self, table):
        if table not in self.periphery:
            raise DesignError(f"the sizes of {self.name} have no [{table}] table")
        return self.periphery[table]


def path(kit_name):
    return ROOT / "designs" / f"{kit_name}.toml"


def load(kit_name, file=None):
    kit = kits.load(kit_name)
    file = Path(file) if file else path(kit_name)
    if not file.is_file():
        raise DesignError(f"no sizes for kit {kit_name}: {file} is missing")
    try:
        table = tomllib.loads(file.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{file}: {error}") from None
    cell = read_table(kit, file, table, "cell", ("P", "N", "A"))

    # The periphery tables are optional until a block that uses them is built
    periphery = {}
    for name, devices in PERIPHERY.items():
        if name in table:
            periphery[name] = read_table(kit, file, table, name, devices)
    unknown = sorted(set(table) - {"cell", *PERIPHERY})
    if unknown:
        raise DesignError(f"{file}: unknown table {', '.join(unknown)}")
    return Design(kit, cell, periphery)


def read_table(kit, file, tables, name, devices):
    entries = tables.get(name, {})
    if not isinstance(entries, dict):
        raise DesignError(f"{file}: {name} must be a table of device sizes")
    sizes = {}
    for kind in devices:
        entry = entries.get(kind)
        if not isinstance(entry, dict) or not {"w", "l"} <= entry.keys():
            raise DesignError(f"{file}: [{name}] needs {kind} = {{ w = ..., l = ... }}")
        if not all(type(entry[key]) in (int, float) for key in ("w", "l")):
            raise DesignError(f"{file}: {kind} needs w and l as numbers in um")
        size = Size(float(entry["w"]), float(entry["l"]))
        check_size(kit, size, f"{file}: {kind}")
        sizes[kind] = size
    extra = sorted(set(entries) - set(devices))
    if extra:
        raise DesignError(f"{file}: [{name}] has no device {', '.join(extra)}")
    return sizes


def check_size(kit, size, where):
    if size.l < kit.L_MIN - 1e-9 or size.w < kit.W_MIN - 1e-9:
        raise DesignError(f"{where} = {size.w:g}/{size.l:g} um is below the kit's least {kit.W_MIN:g}/{kit.L_MIN:g} um")
    for value in (size.w, size.l):
        if abs(round(value / kit.GRID) * kit.GRID - value) > 1e-9:
            raise DesignError(f"{where}: {value:g} um is off the {kit.GRID:g} um grid")
