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


@dataclasses.dataclass(frozen=True)
class Design:
    kit: object
    cell: dict  # P, N and A: Size

    @property
    def name(self):
        return self.kit.NAME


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
    cell = {}
    for kind in ("P", "N", "A"):
        entry = table.get("cell", {}).get(kind)
        if not isinstance(entry, dict) or not {"w", "l"} <= entry.keys():
            raise DesignError(f"{file}: [cell] needs {kind} = {{ w = ..., l = ... }}")
        if not all(type(entry[key]) in (int, float) for key in ("w", "l")):
            raise DesignError(f"{file}: {kind} needs w and l as numbers in um")
        size = Size(float(entry["w"]), float(entry["l"]))
        check_size(kit, size, f"{file}: {kind}")
        cell[kind] = size
    return Design(kit, cell)


def check_size(kit, size, where):
    if size.l < kit.L_MIN - 1e-9 or size.w < kit.W_MIN - 1e-9:
        raise DesignError(f"{where} = {size.w:g}/{size.l:g} um is below the kit's least {kit.W_MIN:g}/{kit.L_MIN:g} um")
    for value in (size.w, size.l):
        if abs(round(value / kit.GRID) * kit.GRID - value) > 1e-9:
            raise DesignError(f"{where}: {value:g} um is off the {kit.GRID:g} um grid")
