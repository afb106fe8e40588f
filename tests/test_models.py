"""Model libraries of both kits"""

import re

import pytest

from isobit import kits
from kitfiles import library_sections, run_ngspice, subcircuits


def sections(kit):
    return [(process, section + suffix, bool(suffix)) for process, section in kit.CORNERS.items()
            for suffix in ("", kit.MISMATCH_SUFFIX)]


@pytest.mark.parametrize("kit_name", kits.NAMES)
def test_corner_sections(kit_name):
    kit = kits.load(kit_name)
    library = kit.model_library()
    for process, name, mismatch in sections(kit):
        print(f"checking that {kit_name} corner {process} has section {name} in {library.name}")
        assert name in library_sections(library), f"no section {name} in {library}"
        assert f".lib {library} {name}" in kit.model_lines(process, mismatch=mismatch)


@pytest.mark.parametrize("kit_name, role", [(name, role) for name in kits.NAMES for role in ("NMOS", "PMOS")])
def test_device_defined(kit_name, role):
    kit = kits.load(kit_name)
    device, library = getattr(kit, role), kit.model_library()
    for _, name, _ in sections(kit):
        print(f"checking that section {name} of {kit_name} defines {device}")
        files = library_sections(library).get(name)
        assert files, f"section {name} of {library.name} loads no file"
        assert any(device.lower() in subcircuits(library.parent / file) for file in files), \
            f"no file loaded by section {name} defines {device}"


@pytest.mark.parametrize("kit_name", kits.NAMES)
def test_least_devices_simulate(kit_name, tmp_path):
    kit = kits.load(kit_name)
    unit = getattr(kit, "SIZE_SUFFIX", "")
    size = f"W={kit.W_MIN:g}{unit} L={kit.L_MIN:g}{unit}"
    print(f"checking that ngspice accepts both {kit_name} devices at {size} at tt")
    deck = "\n".join([
        "* least devices",
        *kit.model_lines("tt"),
        f"vdd supply 0 {kit.VDD:g}",
        f"xn supply supply 0 0 {kit.NMOS} {size}",
        f"xp 0 0 supply supply {kit.PMOS} {size}",
        ".control",
        "op",
        "print i(vdd)",
        ".endc",
        ".end",
        "",
    ])
    output = run_ngspice(tmp_path, deck, kit)
    current = re.search(r"^i\(vdd\)\s*=\s*(\S+)", output, re.M)
    assert current, f"no supply current printed:\n{output}"
    print(f"supply current {float(current[1]):.3e} A")
    assert float(current[1]) < 0
