"""Column layout and its row generator"""

import dataclasses
import re
from pathlib import Path

import klayout.db as db
import pytest

from isobit import design, netlist
from isobit.kits import sky130
from isobit.layout import LayoutError, periphery, rows, tiler

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LABEL_ROLES = ("local", "track", "bitline")
INNER = re.compile(r"\bxdut\.([a-z0-9_.${}]+)", re.IGNORECASE)
LOOP = re.compile(r"^\s*foreach\s+(\w+)\s+(.+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def chosen():
    return design.load("sky130")


@pytest.fixture(scope="module")
def column(chosen):
    built = tiler.Column(chosen)
    return built, built.draw()


def labels(drawn):
    found = {}
    top = drawn.top_cell()
    for role in LABEL_ROLES:
        layer = sky130.LAYERS[f"{sky130.CELL_ROLES[role][0]}_label"]
        for shape in top.shapes(drawn.layer(*layer)).each():
            if shape.is_text():
                found.setdefault(shape.text.string.lower(), []).append(role)
    return found


def column_benches():
    return [path for path in sorted(BENCHES.glob("*.sp")) if re.search(r"^X\S*\s.*\bdice_col\s*$",
                                                                        path.read_text(), re.MULTILINE)]


def inner_nets(text):
    """Inner nets of xdut that a deck names, with the variables of its control loops expanded"""
    # Gather the values of every loop on each variable, leaving out lists that the deck builds as it runs
    loops = {}
    for name, values in LOOP.findall(text):
        loops.setdefault(name, []).extend(value for value in values.split() if not value.startswith("$"))
    names = set()
    for match in INNER.finditer(text):
        pending = [match.group(1).lower()]
        while pending:
            name = pending.pop()
            variable = re.search(r"\{\$(\w+)\}|\$(\w+)", name)
            if not variable:
                names.add(name)
                continue
            key = variable.group(1) or variable.group(2)
            if key not in loops:
                raise AssertionError(f"xdut.{name} uses ${key}, which no foreach sets")
            pending += [name.replace(variable.group(0), value.lower()) for value in loops[key]]
    return names


def test_every_net_that_a_bench_names_is_labelled(column):
    benches = column_benches()
    print(f"checking the inner nets named by {', '.join(path.name for path in benches)}")
    assert benches, "no bench instantiates dice_col"
    found = labels(column[1])
    for path in benches:
        names = inner_nets(path.read_text())
        assert names, f"{path.name} names no inner net of the column"
        for name in sorted(names):
            label = name.replace(".", "/")
            assert label in found, f"{path.name} names xdut.{name}, which the top cell of dice_col does not label"


def test_every_storage_node_is_labelled(column):
    found = labels(column[1])
    nodes = [tiler.cell_net(row, node).lower() for row in range(netlist.ROWS) for node in netlist.STORAGE]
    nodes += [name.lower() for copy in range(len(netlist.COPIES)) for name in netlist.latch_nets(copy)]
    print(f"checking {len(nodes)} storage nodes of cells and latches")
    missing = [name for name in nodes if name not in found]
    assert not missing, f"unlabelled storage nodes: {missing}"
    assert len(nodes) == 48


def test_column_is_as_wide_as_its_cell(column):
    built, drawn = column
    box = drawn.top_cell().bbox()
    print(f"checking that dice_col is {built.width} nm wide, as dice_cell is")
    assert box.left == 0 and box.right == built.width
    assert box.height() == built.height


def test_rows_share_the_rail_of_their_common_edge(column):
    built, _ = column
    for below, above in zip(built.rows, built.rows[1:]):
        top = built.rail_places(below)
        bottom = built.rail_places(above)
        net = min(top, key=lambda name: abs(top[name] - above.bottom))
        other = min(bottom, key=lambda name: abs(bottom[name] - above.bottom))
        print(f"checking the edge of {below.name} and {above.name}: {net} against {other}")
        assert net == other, f"{below.name} ends on {net} and {above.name} starts on {other}"


def second_metal(drawn):
    layer = sky130.LAYERS[sky130.CELL_ROLES["bitline"][0]]
    return db.Region(drawn.top_cell().shapes(drawn.layer(*layer))).merged()


def test_bitlines_run_from_the_bottom_edge_to_their_amplifier(column):
    built, drawn = column
    metal = second_metal(drawn)
    ends = {"BL": "sense0", "BL_": "sense0", "BL1": "sense1", "BL1_": "sense1"}
    for name, x in zip(netlist.BITLINES, built.bitlines):
        placed = built.row(ends[name])
        end = min(y for y in built.vias_at(x) if placed.bottom <= y <= placed.bottom + placed.height)
        probe = db.Region(db.Box(x - 1, 0, x + 1, end))
        pieces = metal.interacting(probe)
        print(f"checking that {name} at x = {x} nm runs from the bottom edge to its via in {placed.name} at {end} nm")
        assert pieces.count() == 1 and (probe - pieces).is_empty(), f"{name} is broken"
        assert pieces.bbox().top < built.height, f"{name} runs on past its amplifier to the top edge"


def test_read_ports_reach_the_top_edge(column):
    built, drawn = column
    metal = second_metal(drawn)
    pins = {}
    layer = sky130.LAYERS[f"{sky130.CELL_ROLES['bitline'][0]}_label"]
    for shape in drawn.top_cell().shapes(drawn.layer(*layer)).each():
        if shape.is_text():
            pins.setdefault(shape.text.string, []).append(shape.text.y)
    for net in ("SAE", "SP", "Q"):
        print(f"checking that {net} is labelled at the top edge on a line that reaches it")
        assert any(built.height - built.m.bitline <= y <= built.height for y in pins.get(net, [])), net
        x = next(x for name, x, _, _ in built.read_lines() if name == net)
        assert metal.interacting(db.Region(db.Box(x - 1, built.height - 1, x + 1, built.height))).count() == 1


def test_every_read_net_is_labelled(column):
    found = labels(column[1])
    nets = ["q", "q0", "q0_", "q1", "q1_", "a0", "a0_", "a1", "a1_", "sae", "sp", "xol0/spb", "xol1/spb"]
    print(f"checking the labels of {', '.join(nets)}")
    missing = [net for net in nets if net not in found]
    assert not missing, f"unlabelled read nets: {missing}"


def test_a_read_line_that_misses_its_via_is_refused(chosen):
    built = tiler.Column(chosen)
    row = built.row("celement").drawing
    row.landings = [dataclasses.replace(landing, via_x=landing.via_x + sky130_grid()) if landing.net == "Q0_"
                    else landing for landing in row.landings]
    print("checking that a C-element whose Q0_ via sits one grid step off the Q0_ line is refused")
    with pytest.raises(LayoutError, match="line of Q0_"):
        built.draw()


def test_a_kit_without_a_read_plan_is_refused(chosen, monkeypatch):
    print("checking that the read rows refuse a kit with no READ_PLAN")
    monkeypatch.delattr(sky130, "READ_PLAN")
    with pytest.raises(LayoutError, match="no READ_PLAN"):
        periphery.sense(chosen)


def test_a_gate_jog_beside_first_metal_is_refused():
    size = (420, 150)
    print("checking that a gate jog between two contacts that carry first metal is refused")
    chain = rows.Chain([rows.Contact("A", "A"), rows.Contact("B", "B")], [rows.Gate(("G", size, 0), ("G", size, 1))])
    with pytest.raises(LayoutError, match="gate jog of G"):
        rows.Row(sky130, "case", [chain], rows.Plan(420, 420, 2), gate_jogs=[("G", 280)]).draw()
    chain = rows.Chain([rows.Contact("A", "A", internal="n"), rows.Contact("B", "B", internal="n")],
                       [rows.Gate(("G", size, 0), ("H", size, 3))])
    rows.Row(sky130, "case", [chain], rows.Plan(420, 420, 4), gate_jogs=[("G", 280)]).draw()


def row_of(chains, levels=2, width=None):
    return rows.Row(sky130, "case", chains, rows.Plan(420, 420, levels), width=width)


def inverter(net_in, net_out, level, name=""):
    size = (420, 150)
    return rows.Chain([rows.Contact(net_out, net_out, name), rows.Contact("VSS", "VDD")],
                      [rows.Gate((net_in, size, level), (net_in, size, level))])


def test_two_nets_on_one_level_are_refused():
    print("checking that gate contacts of two nets that meet on one level are refused")
    row = row_of([inverter("A", "B", 0), inverter("C", "D", 0)])
    row.draw()
    size = (420, 150)
    row = row_of([rows.Chain([rows.Contact("B", "B"), rows.Contact("VSS", "VDD"), rows.Contact("D", "D"),
                              rows.Contact("VSS", "VDD")],
                             [rows.Gate(("A", size, 0), ("A", size, 0)), rows.Gate(("C", size, 0), ("C", size, 0)),
                              rows.Gate(("A", size, 0), ("A", size, 0))])])
    with pytest.raises(LayoutError, match="meet on level 0"):
        row.draw()


def test_devices_wider_than_their_row_are_refused():
    print("checking that a chain one grid step wider than its row is refused")
    wide = inverter("A", "B", 0)
    needed = row_of([wide]).width
    row_of([wide], width=needed)
    with pytest.raises(LayoutError, match="wider than"):
        row_of([wide], width=needed - sky130_grid())


def test_a_split_gate_needs_room_between_its_levels():
    print("checking that a split gate with its contacts on neighbouring levels is refused")
    size = (420, 150)
    chain = rows.Chain([rows.Contact("D", "D"), rows.Contact("Q", "Q")],
                       [rows.Gate(("G", size, 0), ("GB", size, 1))])
    with pytest.raises(LayoutError, match="split gate"):
        row_of([chain], levels=2).draw()
    chain = rows.Chain([rows.Contact("D", "D"), rows.Contact("Q", "Q")],
                       [rows.Gate(("G", size, 0), ("GB", size, 2))])
    row_of([chain], levels=3).draw()


def test_a_chain_needs_one_more_contact_than_gates():
    print("checking that a chain with as many contacts as gates is refused")
    chain = rows.Chain([rows.Contact("Q", "Q")], [rows.Gate(("A", (420, 150), 0), ("A", (420, 150), 0))])
    with pytest.raises(LayoutError, match="1 contacts for 1 gates"):
        row_of([chain])


def test_driver_rows_land_their_lines_in_one_place(chosen, column):
    built, _ = column
    places = built.line_places()
    print(f"checking D, GCLK and WE of every driver row at {places}")
    assert set(places) == {"D", "GCLK", "WE"}
    for copy in range(len(netlist.COPIES)):
        row = periphery.driver(chosen, copy, built.bitlines, built.width)
        row.draw()
        assert {net: x for net, (x, _) in row.pins.items() if net in places} == places


def sky130_grid():
    return round(sky130.GRID * 1000)


def test_a_driver_row_that_lands_a_line_elsewhere_is_refused(column):
    built, _ = column
    placed = built.drivers()[5]
    saved = dict(placed.drawing.pins)
    x, y = saved["D"]
    print("checking that driver row 5 with D one grid step to the right is refused")
    placed.drawing.pins["D"] = (x + sky130_grid(), y)
    try:
        with pytest.raises(LayoutError, match="driver5 lands D"):
            built.line_places()
    finally:
        placed.drawing.pins = saved
    assert built.line_places()["D"] == x


def test_straps_need_room_between_the_lines(column):
    built, _ = column
    saved = built.bitlines
    pitch = built.m.bitline + built.r.space("bitline", built.m.bitline)
    print(f"checking the straps against lines {pitch} nm apart")
    try:
        built.bitlines = tuple(range(saved[0], built.width, pitch))
        with pytest.raises(LayoutError, match="no room for the VDD strap"):
            built.strap_places()
    finally:
        built.bitlines = saved
    straps = built.strap_places()
    assert straps["VDD"] < built.width // 2 < straps["VSS"]


def test_vss_strap_runs_straight_where_it_clears_the_lines(column, chosen):
    built, _ = column
    read_vss = periphery.read_plan(chosen)["lines"]["VSS"]
    pitch = built.m.bitline + built.r.space("bitline", built.m.bitline)
    print(f"checking that the VSS strap takes the read rows' place, {read_vss} nm, as drawn")
    assert built.strap_places()["VSS"] == read_vss

    # Move D to exactly a pitch from that place, then one nm nearer, on either side
    saved = {placed.name: dict(placed.drawing.pins) for placed in built.drivers()}
    try:
        for offset, straight in ((pitch, True), (pitch - 1, False), (-pitch, True), (1 - pitch, False)):
            for placed in built.drivers():
                _, y = placed.drawing.pins["D"]
                placed.drawing.pins["D"] = (read_vss + offset, y)
            place = built.strap_places()["VSS"]
            print(f"checking D at {offset:+} nm from it: VSS strap at {place} nm")
            assert (place == read_vss) == straight
            taken = [*built.bitlines, *built.line_places().values()]
            assert min(abs(place - x) for x in taken) >= pitch
    finally:
        for placed in built.drivers():
            placed.drawing.pins = saved[placed.name]
    assert built.strap_places()["VSS"] == read_vss


def test_a_bridge_across_another_bar_is_refused():
    size = (420, 150)
    print("checking that a bridge strip that crosses another net's bar below its level is refused")

    def row(bridge, other):
        chain = rows.Chain([rows.Contact("S", "A", internal="n", bridge=bridge), rows.Contact("VSS", "VDD"),
                            rows.Contact("S", "B", internal="n", bridge=bridge)],
                           [rows.Gate(("G", size, other), ("G", size, other)),
                            rows.Gate(("H", size, 3), ("H", size, 3))])
        return rows.Row(sky130, "case", [chain], rows.Plan(420, 420, 4))

    with pytest.raises(LayoutError, match="bridge of S"):
        row(bridge=2, other=1).draw()
    row(bridge=0, other=1).draw()

