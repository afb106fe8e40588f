"""Array layout and netlist"""

import collections
import re
import types

import klayout.db as db
import pytest

from isobit import design, netlist
from isobit.kits import sky130
from isobit.layout import LayoutError, periphery, rows, tiler
from isobit.layout.bitcell import Drawing

WORD_LINES = [f"WL{row}" for row in range(netlist.ROWS)]
STRAPS = ("GCLK", "WE", "SAE", "SP", "PRE_N")
ROUTING = ("diff", "tap", "poly", "cut", "local", "hop", "track", "step", "bitline", "lift", "strap")
SIZE = re.compile(r"\bW=([0-9.]+)")


@pytest.fixture(scope="module")
def chosen():
    return design.load("sky130")


@pytest.fixture(scope="module")
def array(chosen):
    built = tiler.Array(chosen)
    return built, built.draw()


def layer_key(role):
    return sky130.CELL_ROLES[role][0] if role in sky130.CELL_ROLES else role


def region(drawn, key):
    index = drawn.find_layer(*sky130.LAYERS[key])
    if index is None:
        return db.Region()
    return db.Region(drawn.top_cell().begin_shapes_rec(index)).merged()


def texts(drawn):
    """(text, layer key, x, y) of every label anywhere under the top cell"""
    found = []
    for key, place in sky130.LAYERS.items():
        index = drawn.find_layer(*place)
        if not key.endswith("_label") or index is None:
            continue
        for shape in drawn.top_cell().begin_shapes_rec(index).each():
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                found.append((text.string, key[:-len("_label")], text.x, text.y))
    return found


def covers(shapes, left, bottom, right, top):
    return (db.Region(db.Box(left, bottom, right, top)) - shapes).is_empty()


def on(shapes, x, y):
    """Whether the shapes cover a point, taken as the grid step around it"""
    return covers(shapes, x - 1, y - 1, x + 1, y + 1)


def across(shapes, left, right, y):
    return covers(shapes, left, y - 1, right, y + 1)


def square(shapes, x, y, size):
    return covers(shapes, x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)


def probe(x, y):
    return db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))


def grid():
    return round(sky130.GRID * 1000)


# Labels

def test_ports_are_labelled_once_on_metal(array):
    built, drawn = array
    ports = netlist.PORTS["dice8x8"]
    print(f"checking the labels of {len(ports)} ports and {len(WORD_LINES)} word lines of dice8x8")
    found = texts(drawn)
    counts = collections.Counter(name for name, *_ in found)
    wrong = {name: counts[name] for name in [*ports, *WORD_LINES] if counts[name] != 1}
    assert not wrong, f"labels not placed exactly once: {wrong}"
    extra = sorted(set(counts) - set(ports) - set(WORD_LINES))
    assert not extra, f"labels left over from the children: {extra[:10]}"

    # Check each label's layer, and the metal and pin under it
    layers = {**{net: layer_key("strap") for net in STRAPS},
              **{f"RS{row}": layer_key("track") for row in range(netlist.ROWS)},
              **{net: layer_key("track") for net in WORD_LINES}}
    for name, key, x, y in found:
        wanted = layers.get(name, layer_key("bitline"))
        assert key == wanted, f"{name} is labelled on {key}, not on {wanted}"
        assert on(region(drawn, key), x, y), f"{name} at ({x}, {y}) is not on {key}"
        if name in ports:
            assert on(region(drawn, f"{key}_pin"), x, y), f"{name} at ({x}, {y}) has no {key} pin under it"

    # Check the edges of the data and supply pins
    places = {name: (x, y) for name, _, x, y in found}
    lines = built.column.line_places()
    q, _ = built.column.row("celement").drawing.pins["Q"]
    pins = region(drawn, f"{layer_key('bitline')}_pin")
    for column in range(netlist.COLUMNS):
        for name, local, edge in ((f"D{column}", lines["D"], 0), (f"Q{column}", q, built.height - 1)):
            x, y = places[name]
            assert x == built.x(column, local), f"{name} at x = {x} nm, not on its column's line"
            piece = pins.interacting(probe(x, y))
            assert piece.interacting(probe(x, edge)).count() == 1, f"{name} does not reach its edge"
    for net, local in built.column.strap_places().items():
        x, y = places[net]
        print(f"checking {net} on the first column's strap at x = {x} nm")
        assert x == built.x(0, local) and pins.interacting(probe(x, y)).interacting(probe(x, 0)).count() == 1


def test_labelled_nets_are_drawn_apart(array):
    _, drawn = array
    print("checking that the labelled nets of dice8x8 are drawn apart")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(drawn, drawn.top_cell(), []))
    layers = {role: l2n.make_layer(drawn.layer(*sky130.LAYERS[layer_key(role)]), role) for role in ROUTING}
    active = (layers["diff"] + layers["tap"]) - layers["poly"]
    chain = [active, *(layers[role] for role in ROUTING[2:])]
    for layer in chain:
        l2n.connect(layer)
    for lower, upper in [(active, layers["cut"]), *zip(chain[1:], chain[2:])]:
        l2n.connect(lower, upper)
    for role in ("local", "track", "bitline", "strap"):
        labels = l2n.make_text_layer(drawn.layer(*sky130.LAYERS[f"{layer_key(role)}_label"]), f"{role}_text")
        l2n.connect(layers[role], labels)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name("dice8x8")
    names = sorted(net.name for net in circuit.each_net() if net.name)
    joined = [name for name in names if "," in name]
    assert not joined, f"labels on one net: {joined}"
    assert names == sorted([*netlist.PORTS["dice8x8"], *WORD_LINES])


# Outline and columns

def test_outline_and_mirrored_columns(array):
    built, drawn = array
    column = built.column.layout.top_cell().bbox()
    driver = built.driver.canvas.layout.top_cell().bbox()
    width = driver.width() + netlist.COLUMNS * column.width()
    print(f"checking that dice8x8 is {width} x {column.height()} nm, a driver and eight columns")
    assert drawn.top_cell().bbox() == db.Box(0, 0, width, column.height())
    assert (built.left, built.pitch) == (driver.width(), column.width())

    # Read the lines at the bottom edge of the array and of the column as drawn alone
    key = layer_key("bitline")
    metal = region(drawn, key)
    own = region(built.column.layout, key)
    edge = db.Region(db.Box(0, 0, width, 1))
    feet = sorted(piece.bbox().center().x for piece in (metal & edge).each())
    own_feet = sorted(piece.bbox().center().x for piece in (own & edge).each())
    tops = {name: own.interacting(probe(x, 0)).bbox().top for name, x in zip(netlist.BITLINES, built.column.bitlines)}
    assert len(set(tops.values())) > 1, "every bitline ends at one height, so mirroring cannot be told"

    for index in range(netlist.COLUMNS):
        origin = built.left + index * built.pitch
        print(f"checking the lines of column {index} at x = {origin} nm, {'mirrored' if index % 2 else 'as drawn'}")
        mine = [x - origin for x in feet if origin <= x < origin + built.pitch]
        wanted = sorted(built.pitch - x for x in own_feet) if index % 2 else own_feet
        assert mine == wanted, f"column {index}: lines at {mine} nm, not at {wanted} nm"

        # Find each bitline where Array.x puts it, running as high as the column's own
        for name, local in zip(netlist.BITLINES, built.column.bitlines):
            x = built.x(index, local)
            assert x == origin + (built.pitch - local if index % 2 else local)
            line = metal.interacting(probe(x, 0))
            foot = (line & edge).bbox()
            assert line.count() == 1 and foot.center().x == x and foot.width() == built.m.bitline, \
                f"column {index}: no {name} at x = {x} nm on the bottom edge"
            assert line.bbox().top == tops[name], \
                f"column {index}: the line of {name} at x = {x} nm ends at {line.bbox().top} nm, not {tops[name]} nm"


# Straps

def test_straps_join_every_column(array):
    built, drawn = array
    strap, lift = region(drawn, layer_key("strap")), region(drawn, layer_key("lift"))
    step, metal, track = region(drawn, layer_key("step")), region(drawn, layer_key("bitline")), \
        region(drawn, layer_key("track"))
    size = {role: built.r(f"{{{role}}}_size") for role in ("lift", "step")}
    places = built.strap_places()
    assert sorted(net for net, _, _ in places) == sorted(STRAPS)

    for net, y, local in places:
        xs = [built.x(index, local) for index in range(netlist.COLUMNS)]
        print(f"checking the {net} strap at y = {y} nm across x = {xs} nm")
        assert across(strap, min(xs), max(xs), y), f"{net}: the strap does not span the eight lines"
        piece = strap.interacting(probe(xs[0], y))
        vias = lift.interacting(piece)
        assert vias.count() == len(xs), f"{net}: {vias.count()} lift vias on the strap, not {len(xs)}"

        for x in xs:
            assert square(lift, x, y, size["lift"]), f"{net}: no lift via at ({x}, {y})"

            # Follow the line under the via to the edge it leaves the column by
            line = metal.interacting(probe(x, y))
            if net == "PRE_N":
                assert square(step, x, y, size["step"]), f"PRE_N: no via1 under the lift at ({x}, {y})"
                assert on(track, x, y), f"PRE_N: no first metal under the vias at ({x}, {y})"
            elif net in ("GCLK", "WE"):
                assert line.interacting(probe(x, 0)).count() == 1, f"{net}: the via at x = {x} nm is off its line"
            else:
                assert line.interacting(probe(x, built.height - 1)).count() == 1, \
                    f"{net}: the via at x = {x} nm is off its line"

    # Keep the straps apart by the strap layer's space
    space = built.r("{strap}_space")
    print(f"checking that the {strap.count()} straps stand {space} nm apart")
    assert strap.count() == len(STRAPS)
    close = strap.space_check(space)
    assert close.is_empty(), f"straps closer than {space} nm at {[str(pair.bbox()) for pair in close.each()][:4]}"


# Word-line drivers

def test_driver_matches_the_cell_row(array, chosen):
    built, drawn = array
    cell = Drawing(chosen, "dice_cell")
    driver = built.driver
    print(f"checking the word-line driver against a cell row {cell.rows.height} nm high")
    assert driver.height == cell.rows.height
    assert driver.canvas.layout.top_cell().bbox().height() == cell.rows.height
    centres = {net: (low + high) // 2 for net, (low, high) in driver.rails.items()}
    assert centres == cell.rail_centres(), f"driver rails at {centres}, cell rails at {cell.rail_centres()}"

    # Run the word line from the output column to the right edge on the cell's track
    assert driver.word_line == cell.rows.wl
    own = region(driver.canvas.layout, layer_key("track"))
    x = driver.sites["o1"].x
    assert across(own, x, driver.width, cell.rows.wl)

    # Check each placed driver's rails and word line in the array
    track = region(drawn, layer_key("track"))
    labels = {name: (x, y) for name, _, x, y in texts(drawn)}
    for row, placed in enumerate(built.cell_rows()):
        print(f"checking the driver of cell row {row} at y = {placed.bottom} nm, "
              f"{'mirrored' if placed.mirrored else 'as drawn'}")
        for net, y in built.column.rail_places(placed).items():
            assert across(track, 0, built.left, y), f"row {row}: the {net} rail is broken at the driver"
        y = placed.y(cell.rows.wl)
        assert labels[f"WL{row}"] == (driver.pins["WL"][0], y)
        assert across(track, driver.pins["WL"][0], built.left + built.pitch, y), \
            f"row {row}: the word line does not run from the driver into the cell row"


def inverter():
    size = (420, 150)
    return rows.Chain([rows.Contact("B", "B"), rows.Contact("VSS", "VDD")],
                      [rows.Gate(("A", size, 0), ("A", size, 0))])


def test_a_row_lower_than_its_devices_is_refused():
    plan = rows.Plan(420, 420, 2)
    need = rows.Row(sky130, "case", [inverter()], plan).height
    print(f"checking rows of {need - grid()}, {need} and {need + grid()} nm against the {need} nm that they need")
    with pytest.raises(LayoutError, match=f"need a row {need} nm high"):
        rows.Row(sky130, "case", [inverter()], plan, height=need - grid())
    for height in (need, need + grid()):
        row = rows.Row(sky130, "case", [inverter()], plan, height=height)
        drawn = row.draw()
        assert row.height == height and drawn.top_cell().bbox().height() == height


def sized(chosen, **sizes):
    block = {**chosen.block("wldriver"), **{key: design.Size(w, 0.15) for key, w in sizes.items()}}
    return design.Design(chosen.kit, chosen.cell, {**chosen.periphery, "wldriver": block})


def test_a_driver_taller_than_the_cell_row_is_refused(chosen):
    width = chosen.block("wldriver")["output_p"].w
    print(f"checking the word-line driver with output_p {width:g} um and one grid step wider")
    periphery.word_line_driver(sized(chosen, output_p=width)).draw()
    with pytest.raises(LayoutError, match="wldriver: the devices need a row"):
        periphery.word_line_driver(sized(chosen, output_p=round(width + sky130.GRID, 3)))


# Netlist

def instances(text, cell):
    """Port maps of the instances of a cell in a subcircuit"""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[-1] == cell:
            assert len(words) - 2 == len(netlist.PORTS[cell]), f"{words[0]} has {len(words) - 2} nodes"
            found[words[0]] = dict(zip(netlist.PORTS[cell], words[1:-1]))
    return found


def test_array_subcircuit_connects_drivers_and_columns(chosen):
    text = netlist.subcircuit(chosen, "dice8x8")
    lines = text.splitlines()
    ports = netlist.PORTS["dice8x8"]
    print(f"checking the dice8x8 subcircuit against its {len(ports)} ports")
    assert lines[0].split() == [".subckt", "dice8x8", *ports]
    drivers, columns = instances(text, "wldriver"), instances(text, "dice_col")
    assert len(lines) == 2 + len(drivers) + len(columns)

    # One driver per row select, each on its own word line
    assert len(drivers) == netlist.ROWS
    assert sorted((nodes["RS"], nodes["WL"]) for nodes in drivers.values()) == \
        sorted((f"RS{row}", f"WL{row}") for row in range(netlist.ROWS))
    assert all(nodes["VDD"] == "VDD" and nodes["VSS"] == "VSS" for nodes in drivers.values())

    # Eight columns on every word line and the shared controls, each with its own data and bitlines
    assert len(columns) == netlist.COLUMNS
    owners = collections.Counter()
    for column in range(netlist.COLUMNS):
        matches = [nodes for nodes in columns.values() if nodes["D"] == f"D{column}"]
        assert len(matches) == 1, f"{len(matches)} columns take D{column}"
        nodes = matches[0]
        print(f"checking column {column}: D{column}, Q{column} and bitlines {column_nets(nodes)}")
        assert nodes["Q"] == f"Q{column}"
        assert all(nodes[net] == net for net in [*WORD_LINES, *STRAPS, "VDD", "VSS"])
        assert column_nets(nodes) == netlist.column_bitlines(column)
        owners.update(column_nets(nodes))
    shared = [net for net, count in owners.items() if count > 1 or net in ports]
    assert len(owners) == 4 * netlist.COLUMNS and not shared, f"bitlines shared: {shared}"


def column_nets(nodes):
    return [nodes[bitline] for bitline in netlist.BITLINES]


def driver_widths(chosen):
    """Width of each device of the wldriver subcircuit, named by the size key that its role takes"""
    widths = collections.defaultdict(list)
    for line in netlist.subcircuit(chosen, "wldriver").splitlines()[1:-1]:
        if not line.startswith("X"):
            continue
        _, drain, gate, _, _, model = line.split()[:6]
        kind = "p" if model == sky130.PMOS else "n"
        stage = {("WLB", "RS"): "input", ("WL", "WLB"): "output"}[drain, gate]
        widths[f"{stage}_{kind}"].append(float(SIZE.search(line).group(1)))
    return dict(widths)


def test_driver_widths_follow_the_design(chosen, tmp_path):
    print("checking the wldriver device widths against the shipped sizes")
    wanted = {"input_n": 1, "input_p": 1, "output_n": 2, "output_p": 2}
    found = driver_widths(chosen)
    assert found == {key: [chosen.block("wldriver")[key].w] * count for key, count in wanted.items()}

    # Write the design with every driver width changed
    changed = {"input_n": 0.5, "input_p": 1.0, "output_n": 0.65, "output_p": 1.1}
    text = design.path("sky130").read_text()
    head, tail = text.split("\n[wldriver]\n")
    rest = tail.split("\n[", 1)[1:]
    table = "".join(f"{key} = {{ w = {w:.3f}, l = 0.150 }}\n" for key, w in changed.items())
    path = tmp_path / "sky130.toml"
    path.write_text(head + "\n[wldriver]\n" + table + "".join(f"\n[{part}" for part in rest))
    other = design.load("sky130", path)
    print(f"checking the wldriver device widths against {changed}")
    found = driver_widths(other)
    assert found == {key: [changed[key]] * count for key, count in wanted.items()}
    assert all(changed[key] != chosen.block("wldriver")[key].w for key in changed)


# Kits

def kit_copy():
    copy = types.SimpleNamespace(**{name: getattr(sky130, name) for name in dir(sky130) if name.isupper()})
    copy.rule = sky130.rule
    return copy


@pytest.mark.parametrize("role", ["lift", "strap"])
def test_a_kit_without_a_strap_role_is_refused(chosen, role, monkeypatch):
    kit = kit_copy()
    print(f"checking that dice8x8 refuses a kit with no {role} role")
    tiler.Array(design.Design(kit, chosen.cell, chosen.periphery))
    monkeypatch.setattr(kit, "CELL_ROLES", {name: value for name, value in kit.CELL_ROLES.items() if name != role})
    with pytest.raises(LayoutError, match=f"no {role} layer"):
        tiler.Array(design.Design(kit, chosen.cell, chosen.periphery))
