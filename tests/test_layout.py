"""Leaf cell layouts"""

import collections
import types

import klayout.db as db
import pytest

from isobit import design, kits, layout, netlist

KITS = ("sky130", "sg13g2")
GATES = {"dice_cell": 12, "ref6t": 6}

# Sizes that differ from each kit's default in every width and length
OTHER_SIZES = {
    "sky130": "[cell]\nP = { w = 0.42, l = 0.2 }\nN = { w = 1.0, l = 0.15 }\nA = { w = 0.5, l = 0.18 }\n",
    "sg13g2": "[cell]\nP = { w = 0.3, l = 0.15 }\nN = { w = 0.55, l = 0.13 }\nA = { w = 0.15, l = 0.16 }\n",
}
ROUTING = ("local", "track", "bitline")
PORT_ROLES = ("track", "bitline")


@pytest.fixture(scope="module", params=KITS)
def kit_name(request):
    return request.param


@pytest.fixture(scope="module")
def default(kit_name):
    return design.load(kit_name)


@pytest.fixture(scope="module")
def designs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizes")
    loaded = {}
    for kit_name in KITS:
        path = folder / f"{kit_name}.toml"
        path.write_text(OTHER_SIZES[kit_name])
        loaded[kit_name, "default"] = design.load(kit_name)
        loaded[kit_name, "other"] = design.load(kit_name, path)
    return loaded


@pytest.fixture(scope="module")
def other(kit_name, designs):
    return designs[kit_name, "other"]


@pytest.fixture(scope="module")
def written(default, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {path.stem: path for path in layout.write(default, folder)}


def layer_of(kit, role):
    return kit.CELL_ROLES[role][0] if role in kit.CELL_ROLES else role


def region(layout_, chosen, role):
    cell = layout_.top_cell()
    index = layout_.find_layer(*chosen.kit.LAYERS[layer_of(chosen.kit, role)])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout_, chosen, role):
    cell = layout_.top_cell()
    index = layout_.find_layer(*chosen.kit.LAYERS[f"{layer_of(chosen.kit, role)}_label"])
    if index is None:
        return []
    return [shape.text_string for shape in cell.shapes(index).each() if shape.is_text()]


def gate_sizes(layout_, chosen):
    poly = region(layout_, chosen, "poly")
    gates = poly & region(layout_, chosen, "diff")
    well = region(layout_, chosen, "nwell")
    found = {"P": [], "N": [], "A": []}
    for polygon in gates.each():
        box = polygon.bbox()
        assert polygon.is_box(), f"gate at {box} is not a rectangle"
        gate = db.Region(polygon)

        # Tell the kinds apart: an inner gate's poly runs on into the n-well
        if (gate - well).is_empty():
            kind = "P"
        elif (poly.interacting(gate) & well).is_empty():
            kind = "A"
        else:
            kind = "N"
        found[kind].append((box.height(), box.width()))
    return found


def expected_sizes(chosen, name):
    count = GATES[name] // 3
    return {kind: [(round(size.w * 1000), round(size.l * 1000))] * count for kind, size in chosen.cell.items()}


def test_each_cell_is_written_with_one_top_cell(written, kit_name):
    for name in layout.drawn_cells(kits.load(kit_name)):
        print(f"checking that {name}.gds on {kit_name} holds one top cell named {name}")
        assert name in written, f"layout.write wrote no {name}.gds"
        read = db.Layout()
        read.read(str(written[name]))
        tops = [cell.name for cell in read.top_cells()]
        assert tops == [name], f"{name}.gds has top cells {tops}"


def test_roles_name_layers_of_the_kit(default):
    kit = default.kit
    print(f"checking the layer roles and implants of {kit.NAME} against its LAYERS")
    for role, (layer, prefix) in kit.CELL_ROLES.items():
        assert layer in kit.LAYERS, f"role {role} names layer {layer}, which LAYERS lacks"
        assert prefix and any(name.startswith(f"{prefix}_") or f"_{prefix}_" in name for name in kit.RULES), \
            f"role {role}: no rule is named with prefix {prefix}"
    for role in ROUTING:
        for purpose in ("label", "pin") if role in PORT_ROLES else ("label",):
            assert f"{layer_of(kit, role)}_{purpose}" in kit.LAYERS, f"role {role} has no {purpose} layer"
    assert set(kit.CELL_IMPLANTS) == set(layout.REGIONS)
    for region_name, (layer, keeps) in kit.CELL_IMPLANTS.items():
        assert layer is None or layer in kit.LAYERS, f"{region_name}: implant {layer} is not in LAYERS"
        assert keeps and all(rule in kit.RULES for rule in keeps.values()), f"{region_name}: unknown rule in {keeps}"


@pytest.mark.parametrize("name", netlist.BIT_CELLS)
def test_ports_and_storage_nodes_are_labelled(default, name):
    kit = default.kit
    print(f"checking port and storage node labels of {name} on {kit.NAME}")
    drawn = layout.draw(default, name)
    ports = {text for role in PORT_ROLES for text in labels(drawn, default, role)}
    every = {text for role in ROUTING for text in labels(drawn, default, role)}
    missing = [port for port in netlist.PORTS[name] if port not in ports]
    layers = ", ".join(layer_of(kit, role) for role in PORT_ROLES)
    assert not missing, f"{name}: ports without a label on {layers}: {missing}"
    missing = [node for node in layout.STORAGE[name] if node not in every]
    assert not missing, f"{name}: storage nodes without a label: {missing}"


@pytest.mark.parametrize("name", netlist.BIT_CELLS)
def test_labels_name_no_net_twice(default, name):
    print(f"checking that each label of {name} on {default.kit.NAME} is placed once")
    drawn = layout.draw(default, name)
    counts = collections.Counter(text for role in ROUTING for text in labels(drawn, default, role))
    twice = [text for text, count in counts.items() if count > 1]
    assert not twice, f"{name}: labels placed more than once: {twice}"


@pytest.mark.parametrize("name", netlist.BIT_CELLS)
@pytest.mark.parametrize("sizes", ["default", "other"])
@pytest.mark.parametrize("kit_name", KITS)
def test_gates_follow_the_sizes(name, sizes, kit_name, designs):
    chosen = designs[kit_name, sizes]
    print(f"checking the gates of {name} on {chosen.kit.NAME} against the {sizes} sizes {chosen.cell}")
    found = gate_sizes(layout.draw(chosen, name), chosen)
    wanted = expected_sizes(chosen, name)
    assert sum(len(sizes) for sizes in found.values()) == GATES[name]
    for kind in ("P", "N", "A"):
        assert found[kind] == wanted[kind], \
            f"{name}: {kind} gates (W, L) in nm are {found[kind]}, the sizes give {wanted[kind]}"


def mirrored(shapes, box, axis):
    flips = {"bottom": db.Trans(db.Trans.M0, 0, 2 * box.bottom), "top": db.Trans(db.Trans.M0, 0, 2 * box.top),
             "left": db.Trans(db.Trans.M90, 2 * box.left, 0), "right": db.Trans(db.Trans.M90, 2 * box.right, 0)}
    return shapes.transformed(flips[axis])


@pytest.mark.parametrize("name", netlist.BIT_CELLS)
@pytest.mark.parametrize("sizes", ["default", "other"])
@pytest.mark.parametrize("axis", ["bottom", "top", "left", "right"])
@pytest.mark.parametrize("kit_name", KITS)
def test_mirrored_neighbours_keep_their_diffusion_apart(name, sizes, axis, kit_name, designs):
    chosen = designs[kit_name, sizes]
    print(f"checking {name} on {chosen.kit.NAME} ({sizes} sizes) against its mirror about the {axis} edge")
    drawn = layout.draw(chosen, name)
    box = drawn.top_cell().bbox()
    assert box.left == 0 and box.bottom == 0, f"{name} does not start at the origin: {box}"
    space = round(chosen.kit.rule("diff_space") * 1000)
    for role in ("diff", "tap", "poly"):
        mine = region(drawn, chosen, role)
        theirs = mirrored(mine, box, axis)
        assert (mine & theirs).is_empty(), f"{name}: {role} overlaps its mirror about the {axis} edge"
        if role != "poly":
            close = mine.separation_check(theirs, space)
            assert close.is_empty(), f"{name}: {role} within {space} nm of its mirror about the {axis} edge"


def too_close(shapes, kit, role):
    """Edge pairs of merged shapes under the role's space, or under its wide space beside a wide part"""
    prefix = kit.CELL_ROLES[role][1]

    def nm(rule):
        return round(kit.rule(f"{prefix}_{rule}") * 1000)

    found = shapes.space_check(nm("space"))
    if f"{prefix}_wide_width" not in kit.RULES:
        return found

    # Keep only the parts wider than the threshold, and hold each clear of every other shape
    wide = shapes.sized(-(nm("wide_width") // 2)).sized(nm("wide_width") // 2) & shapes
    for polygon in shapes.interacting(wide).each():
        own = db.Region(polygon)
        found += (wide & own).separation_check(shapes.not_interacting(own), nm("wide_space"))
    return found


@pytest.mark.parametrize("name", netlist.BIT_CELLS)
@pytest.mark.parametrize("sizes", ["default", "other"])
@pytest.mark.parametrize("axis", ["bottom", "top", "left", "right"])
@pytest.mark.parametrize("kit_name", KITS)
def test_mirrored_neighbours_keep_their_metal_apart(name, sizes, axis, kit_name, designs):
    chosen = designs[kit_name, sizes]
    drawn = layout.draw(chosen, name)
    box = drawn.top_cell().bbox()
    for role in ROUTING:
        print(f"checking {role} of {name} on {chosen.kit.NAME} ({sizes} sizes) merged with its mirror about the "
              f"{axis} edge")
        mine = region(drawn, chosen, role)
        close = too_close((mine + mirrored(mine, box, axis)).merged(), chosen.kit, role)
        places = [str(pair.bbox()) for pair in close.each()][:4]
        assert close.is_empty(), f"{name}: {role} shapes too close beside the {axis} edge at {places}"


def test_outline_follows_the_sizes(default, other):
    print(f"checking that wider devices give a larger outline on {default.kit.NAME}")
    for name in netlist.BIT_CELLS:
        drawn = {sizes: layout.draw(chosen, name) for sizes, chosen in (("default", default), ("other", other))}
        small, large = (drawn[sizes].top_cell().bbox() for sizes in ("default", "other"))
        print(f"{name}: {small.width()} x {small.height()} nm, {large.width()} x {large.height()} nm")
        assert large.width() >= small.width() and large.height() > small.height(), \
            f"{name}: outline {large} with the other sizes, {small} with the default sizes"


@pytest.mark.parametrize("name", netlist.BIT_CELLS)
def test_implants_and_wells_mark_each_device_and_tap(default, name):
    kit = default.kit
    drawn = layout.draw(default, name)
    poly, well = region(drawn, default, "poly"), region(drawn, default, "nwell")
    gates = poly & region(drawn, default, "diff")
    taps = region(drawn, default, "tap").not_interacting(poly)
    parts = {"nmos": gates - well, "pmos": gates & well, "ptap": taps - well, "ntap": taps & well}
    implants = {layer for layer, _ in kit.CELL_IMPLANTS.values() if layer}
    for part, shapes in parts.items():
        layer = kit.CELL_IMPLANTS[part][0]
        print(f"checking that every {part} region of {name} on {kit.NAME} lies in {layer or 'no implant'}")
        assert not shapes.is_empty(), f"{name}: no {part} region found"
        for other_layer in implants:
            inside = shapes & region(drawn, default, other_layer)
            if other_layer == layer:
                assert (shapes - inside).is_empty(), f"{name}: some {part} lies outside {layer}"
            else:
                assert inside.is_empty(), f"{name}: some {part} lies in {other_layer}"
    assert (parts["nmos"] & well).is_empty() and not parts["pmos"].is_empty()


def connectivity(drawn, chosen):
    """Nets of the drawn routing, with the labels of the routing roles"""
    kit = chosen.kit
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(drawn, drawn.top_cell(), []))
    layers = {}
    for role in ("diff", "tap", "poly", "cut", "local", "hop", "track", "step", "bitline"):
        key = layer_of(kit, role)
        layers[role] = l2n.make_layer(drawn.layer(*kit.LAYERS[key]), role)
    active = (layers["diff"] + layers["tap"]) - layers["poly"]
    chain = [active, layers["poly"], layers["cut"], layers["local"], layers["hop"], layers["track"],
             layers["step"], layers["bitline"]]
    for layer in chain:
        l2n.connect(layer)
    for lower, upper in ((active, layers["cut"]), (layers["poly"], layers["cut"]), (layers["cut"], layers["local"]),
                         (layers["local"], layers["hop"]), (layers["hop"], layers["track"]),
                         (layers["track"], layers["step"]), (layers["step"], layers["bitline"])):
        l2n.connect(lower, upper)
    for role in ROUTING:
        texts = l2n.make_text_layer(drawn.layer(*kit.LAYERS[f"{layer_of(kit, role)}_label"]), f"{role}_text")
        l2n.connect(layers[role], texts)
    l2n.extract_netlist()
    return l2n, layers


@pytest.mark.parametrize("name", netlist.BIT_CELLS)
def test_labelled_nets_are_distinct(default, name):
    print(f"checking that the labelled nets of {name} on {default.kit.NAME} are drawn apart")
    drawn = layout.draw(default, name)
    l2n, _ = connectivity(drawn, default)
    circuit = l2n.netlist().circuit_by_name(name)
    names = [net.name for net in circuit.each_net() if net.name]
    wanted = set(netlist.PORTS[name]) | set(layout.STORAGE[name])
    assert wanted <= set(names), f"{name}: labelled nets {sorted(names)}, wanted {sorted(wanted)}"
    joined = [net.expanded_name() for net in circuit.each_net() if "," in (net.name or "")]
    assert not joined, f"{name}: labels on one net: {joined}"


@pytest.mark.parametrize("name", netlist.BIT_CELLS)
def test_vias_of_different_nets_stand_clear(default, name):
    kit = default.kit
    drawn = layout.draw(default, name)
    l2n, layers = connectivity(drawn, default)
    grid = round(kit.GRID * 1000)
    for role in ("hop", "step"):
        space = round(kit.rule(f"{kit.CELL_ROLES[role][1]}_space") * 1000)
        print(f"checking that {name} on {kit.NAME} holds {role} vias of different nets more than {space} nm apart")
        vias = []
        for net in l2n.netlist().circuit_by_name(name).each_net():
            for polygon in l2n.shapes_of_net(net, layers[role], True).each():
                vias.append((net.cluster_id, polygon.bbox()))
        for index, (net, box) in enumerate(vias):
            for other_net, other in vias[index + 1:]:
                gap = max(other.left - box.right, box.left - other.right, other.bottom - box.top,
                          box.bottom - other.top)
                assert net == other_net or gap >= space + grid, \
                    f"{name}: {role} vias {box} and {other} of different nets are {gap} nm apart"


def test_a_diffusion_narrower_than_a_contact_steps_out_at_its_contacts(default):
    kit = default.kit
    cut = kit.CELL_ROLES["cut"][1]
    end = kit.rule(f"{cut}_diff_enclosure_end")
    least = kit.rule(f"{cut}_size") + 2 * end
    for width in (least, least - kit.GRID):
        print(f"checking an access device {width:g} um wide on {kit.NAME}, against {least:g} um for a contact")
        cell = dict(default.cell, A=design.Size(round(width, 3), default.cell["A"].l))
        chosen = design.Design(kit, cell)
        drawn = layout.draw(chosen, "ref6t")
        assert gate_sizes(drawn, chosen)["A"] == expected_sizes(chosen, "ref6t")["A"]
        diff = region(drawn, chosen, "diff")
        cuts = region(drawn, chosen, "cut").interacting(diff)
        loose = cuts.sized(round(end * 1000)) - diff
        assert loose.is_empty(), f"ref6t: contacts within {end:g} um of the diffusion edge at {loose.bbox()}"


def test_unknown_cell_is_refused(default):
    print(f"checking that a cell with no layout plan is refused on {default.kit.NAME}")
    with pytest.raises(layout.LayoutError):
        layout.draw(default, "nocell")


def test_kit_without_layer_roles_is_refused(default):
    print(f"checking that {default.kit.NAME} without its layer roles is refused")
    names = [name for name in dir(default.kit) if name.isupper() and name != "CELL_ROLES"]
    kit = type("Kit", (), {name: getattr(default.kit, name) for name in names})
    kit.rule = staticmethod(default.kit.rule)
    with pytest.raises(layout.LayoutError):
        layout.draw(design.Design(kit, default.cell), "dice_cell")


def test_enclosures_come_from_the_kit():
    print("checking that a via's enclosure comes from the kit, and that a missing one is refused")
    kits = {name: design.load(name).kit for name in KITS}
    sky130 = layout.Rules(kits["sky130"])
    assert kits["sky130"].rule("li_mcon_enclosure") == 0
    assert sky130.reach("local", "hop") == sky130("{hop}_size") - sky130("{hop}_size") // 2
    sg13g2 = layout.Rules(kits["sg13g2"])
    assert sg13g2.reach("local", "hop") == sg13g2("{hop}_size") // 2 + sg13g2("m1_via_enclosure")

    # Take one enclosure out of a copy of the kit's rules
    stripped = types.SimpleNamespace(**{name: getattr(kits["sky130"], name) for name in ("GRID", "CELL_ROLES")})
    stripped.RULES = {name: rule for name, rule in kits["sky130"].RULES.items() if name != "li_mcon_enclosure"}
    stripped.rule = lambda name: stripped.RULES[name][0]
    with pytest.raises(layout.LayoutError, match="li_mcon_enclosure"):
        layout.Rules(stripped).reach("local", "hop")