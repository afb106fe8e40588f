"""Process kits"""

import importlib
import os
from pathlib import Path

NAMES = ("sky130", "sg13g2")


class KitError(ValueError):
    pass


def load(name):
    if name not in NAMES:
        raise KitError(f"unknown kit {name!r}: isobit knows {', '.join(NAMES)}")
    return importlib.import_module(f"isobit.kits.{name}")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root).is_dir():
        raise KitError("PDK_ROOT is not set to the folder of the process kits")
    return Path(root)
