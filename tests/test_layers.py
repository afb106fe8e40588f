"""Kit layers against the KLayout layer properties"""

import functools
import re
import xml.etree.ElementTree as ElementTree

import pytest

from isobit import kits
from kitfiles import kit_file

LAYER_PROPERTIES = {
    "sky130": "sky130A/libs.tech/klayout/tech/sky130A.lyp",
    "sg13g2": "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp",
}


@functools.cache
def layer_properties(kit_name):
    # sky130 writes its names as "li1.label - 67/5", sg13g2 as "Metal1.text"
    names = {}
    tree = ElementTree.parse(kit_file(LAYER_PROPERTIES[kit_name]))
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source or "")
        assert match, f"{name}: source {source!r} is not LAYER/DATATYPE"
        numbers = (int(match[1]), int(match[2]))
        stated = re.fullmatch(r"\s*([\w.]+) - (\d+)/(\d+)\s*", name)
        if stated:
            assert (int(stated[2]), int(stated[3])) == numbers, f"{name}: name and source disagree"
        names.setdefault((stated[1] if stated else name).strip(), set()).add(numbers)
    assert names, f"no layer names read from {LAYER_PROPERTIES[kit_name]}"
    return names


@pytest.mark.parametrize("kit_name", kits.NAMES)
def test_layer_tables_agree(kit_name):
    kit = kits.load(kit_name)
    print(f"checking that LAYERS and LAYER_NAMES of {kit_name} hold the same layers")
    assert set(kit.LAYERS) == set(kit.LAYER_NAMES)


@pytest.mark.parametrize("kit_name, layer", [(name, layer) for name in kits.NAMES for layer in sorted(kits.load(name).LAYERS)])
def test_layer(kit_name, layer):
    kit = kits.load(kit_name)
    numbers, name = tuple(kit.LAYERS[layer]), kit.LAYER_NAMES.get(layer)
    print(f"checking {kit_name} layer {layer} = {name} {numbers[0]}/{numbers[1]} against the layer properties")
    found = layer_properties(kit_name)
    assert name in found, f"{name} is not named in {LAYER_PROPERTIES[kit_name]}"
    assert found[name] == {numbers}, f"{layer}: kit has {name} at {sorted(found[name])}, the module says {numbers}"


def test_every_kit_has_its_layer_properties():
    print("checking that every kit has a layer properties file")
    assert set(LAYER_PROPERTIES) == set(kits.NAMES)
