"""Leaf cell layouts"""

import collections

import klayout.db as db
import pytest

from isobit import design, layout, netlist

GATES = {"dice_cell": 12, "ref6t": 6}
OTHER_SIZES = "[cell]\nP = { w = 0.42, l = 0.2 }\nN = { w = 1.0, l = 0.15 }\nA = { w = 0.5, l = 0.18 }\n"


@pytest.fixture(scope="module")
def default():
    return design.load("sky130")


@pytest.fixture(scope="module")
def other(tmp_path_factory):
    path = tmp_path_factory.mktemp("sizes") / "sky130.toml"
    path.write_text(OTHER_SIZES)
    return design.load("sky130", path)


@pytest.fixture(scope="module")
def written(default, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {path.stem: path for path in layout.write(default, folder)}


def region(layout_, chosen, role):
    cell = layout_.top_cell()
    index = layout_.find_layer(*chosen.kit.LAYERS[role])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout_, chosen, role):
    cell = layout_.top_cell()
    index = layout_.find_layer(*chosen.kit.LAYERS[role])
    if index is None:
        return set()
    return {shape.text_string for shape in cell.shapes(index).each() if shape.is_text()}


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


def test_each_cell_is_written_with_one_top_cell(written):
    for name in netlist.CELLS:
        print(f"checking that {name}.gds holds one top cell named {name}")
        assert name in written, f"layout.write wrote no {name}.gds"
        read = db.Layout()
        read.read(str(written[name]))
        tops = [cell.name for cell in read.top_cells()]
        assert tops == [name], f"{name}.gds has top cells {tops}"


@pytest.mark.parametrize("name", netlist.CELLS)
def test_ports_and_storage_nodes_are_labelled(default, name):
    print(f"checking port and storage node labels of {name}")
    drawn = layout.draw(default, name)
    metal = labels(drawn, default, "m1_label") | labels(drawn, default, "m2_label")
    every = metal | labels(drawn, default, "li_label")
    missing = [port for port in netlist.PORTS[name] if port not in metal]
    assert not missing, f"{name}: ports without a metal label: {missing}"
    missing = [node for node in layout.STORAGE[name] if node not in every]
    assert not missing, f"{name}: storage nodes without a label: {missing}"


@pytest.mark.parametrize("name", netlist.CELLS)
@pytest.mark.parametrize("sizes", ["default", "other"])
def test_gates_follow_the_sizes(name, sizes, request):
    chosen = request.getfixturevalue(sizes)
    print(f"checking the gates of {name} against the {sizes} sizes {chosen.cell}")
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


@pytest.mark.parametrize("name", netlist.CELLS)
@pytest.mark.parametrize("sizes", ["default", "other"])
@pytest.mark.parametrize("axis", ["bottom", "top", "left", "right"])
def test_mirrored_neighbours_keep_their_diffusion_apart(name, sizes, axis, request):
    chosen = request.getfixturevalue(sizes)
    print(f"checking {name} ({sizes} sizes) against its mirror about the {axis} edge")
    drawn = layout.draw(chosen, name)
    box = drawn.top_cell().bbox()
    assert box.left == 0 and box.bottom == 0, f"{name} does not start at the origin: {box}"
    space = round(chosen.kit.rule("diff_space") * 1000)
    for role in ("diff", "poly"):
        mine = region(drawn, chosen, role)
        theirs = mirrored(mine, box, axis)
        assert (mine & theirs).is_empty(), f"{name}: {role} overlaps its mirror about the {axis} edge"
        if role == "diff":
            close = mine.separation_check(theirs, space)
            assert close.is_empty(), f"{name}: diffusion within {space} nm of its mirror about the {axis} edge"


def test_outline_follows_the_sizes(default, other):
    print("checking that wider devices give a larger outline")
    for name in netlist.CELLS:
        drawn = {sizes: layout.draw(chosen, name) for sizes, chosen in (("default", default), ("other", other))}
        small, large = (drawn[sizes].top_cell().bbox() for sizes in ("default", "other"))
        assert large.width() >= small.width() and large.height() > small.height(), \
            f"{name}: outline {large} with the other sizes, {small} with the default sizes"


def test_a_diffusion_too_narrow_for_a_contact_is_refused(default):
    kit = default.kit
    least = kit.rule("licon_size") + 2 * kit.rule("licon_diff_enclosure_end")
    for width, fits in ((least, True), (least - kit.GRID, False)):
        print(f"checking an access device {width:g} um wide, which {'fits' if fits else 'misses'} a contact")
        cell = dict(default.cell, A=design.Size(round(width, 3), default.cell["A"].l))
        chosen = design.Design(kit, cell)
        if fits:
            layout.draw(chosen, "ref6t")
        else:
            with pytest.raises(layout.LayoutError):
                layout.draw(chosen, "ref6t")


def test_unknown_cell_is_refused(default):
    print("checking that a cell with no layout plan is refused")
    with pytest.raises(layout.LayoutError):
        layout.draw(default, "nocell")


def test_kit_without_local_interconnect_is_refused(default):
    print("checking that a kit without local interconnect is refused")
    kit = type("Kit", (), {name: getattr(default.kit, name) for name in dir(default.kit) if name.isupper()})
    kit.LOCAL_INTERCONNECT = False
    kit.rule = staticmethod(default.kit.rule)
    with pytest.raises(layout.LayoutError):
        layout.draw(design.Design(kit, default.cell), "dice_cell")


def test_labels_name_no_net_twice_on_metal(default):
    for name in netlist.CELLS:
        print(f"checking that each metal label of {name} is placed once")
        drawn = layout.draw(default, name)
        counts = collections.Counter()
        for role in ("m1_label", "m2_label", "li_label"):
            index = drawn.find_layer(*default.kit.LAYERS[role])
            if index is None:
                continue
            counts.update(shape.text_string for shape in drawn.top_cell().shapes(index).each() if shape.is_text())
        twice = [text for text, count in counts.items() if count > 1]
        assert not twice, f"{name}: labels placed more than once: {twice}"
