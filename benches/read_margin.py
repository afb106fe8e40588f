#!/usr/bin/env python3
"""Read margin on the netlist that signoff gives"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isobit import kits, netlist, sim  # noqa: E402

DECK = ROOT / "benches" / "read_margin.sp"
FIGURES = ("read_margin_zero", "read_margin_one", "read_margin_v")


def main(argv=None):
    parser = argparse.ArgumentParser(description="run benches/read_margin.sp on the dice_cell of $SIGNOFF_NETLIST")
    parser.add_argument("--kit", required=True)
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        names = {name: os.environ.get(name, "") for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        missing = [name for name, value in names.items() if not value]
        if missing:
            raise sim.SimError(f"{', '.join(missing)} not set; signoff runs this bench")
        folder, header, cells = (Path(value) for value in names.values())
        if not header.is_file() or not cells.is_file():
            raise sim.SimError(f"{header} or {cells} is missing")

        # Split the gate connections of the cell that signoff gives, then run the deck on it
        print(f"read_margin: splitting the gates of dice_cell in {cells}")
        split = folder / f"{netlist.SPLIT}.spice"
        split.write_text(netlist.split_gates(cells.read_text(), kit, str(cells)))
        lines = ["* read margin of dice_cell", f".include {header}", f".include {split}", *sim.body(DECK), ".end"]
        figures = sim.run_deck(kit, lines, folder, FIGURES)
    except (sim.SimError, ValueError, OSError) as error:
        print(f"read_margin: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
