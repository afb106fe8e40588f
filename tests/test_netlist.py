"""Cell netlists"""

import re

import pytest

from isobit import design, netlist
from isobit.kits import sky130
from kitfiles import run_ngspice

PORTS = {
    "dice_cell": ["BL", "BL_", "BL1", "BL1_", "WL", "VDD", "VSS"],
    "ref6t": ["BL", "BL_", "WL", "VDD", "VSS"],
}
DEVICES = {"dice_cell": 12, "ref6t": 6}

# Storage nodes of the DICE ring: pull-up gate, pull-down gate, bitline
RING = {
    "X0": ("X1_", "X0_", "BL"),
    "X0_": ("X0", "X1", "BL_"),
    "X1": ("X0_", "X1_", "BL1"),
    "X1_": ("X1", "X0", "BL1_"),
}


@pytest.fixture(scope="module")
def chosen():
    return design.load("sky130")


@pytest.fixture(scope="module")
def written(chosen, tmp_path_factory):
    folder = tmp_path_factory.mktemp("spice")
    paths = netlist.write(chosen, folder)
    return {path.stem: path for path in paths}


def parse(path, cell):
    # Join continuation lines and keep the body of one subcircuit
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    heads = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", cell]]
    assert len(heads) == 1, f"{path.name}: {len(heads)} definitions of {cell}"
    ends = [index for index, line in enumerate(lines) if line.split()[0] == ".ends" and index > heads[0]]
    assert ends, f"{path.name}: {cell} has no .ends"
    ports = lines[heads[0]].split()[2:]
    devices = []
    for line in lines[heads[0] + 1:ends[0]]:
        words = line.split()
        assert words[0][0].upper() == "X", f"{path.name}: unexpected line {line!r}"
        assert len(words) >= 6, f"{path.name}: short device line {line!r}"
        values = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            assert equals, f"{path.name}: unparsed parameter {word!r} in {line!r}"
            values[key.upper()] = float(value)
        drain, gate, source, body = words[1:5]
        devices.append({"name": words[0], "drain": drain, "gate": gate, "source": source,
                        "body": body, "model": words[5], "size": values})
    return ports, devices


def channel(device, node):
    # Return the far end of a channel that touches node
    if device["drain"] == node:
        return device["source"]
    if device["source"] == node:
        return device["drain"]
    return None


def device_size(chosen, kind):
    size = chosen.cell[kind]
    return {"W": size.w, "L": size.l}


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_ports(written, cell):
    print(f"checking the port order of {cell}")
    ports, _ = parse(written[cell], cell)
    assert ports == PORTS[cell]


@pytest.mark.parametrize("cell", sorted(DEVICES))
def test_device_count(written, cell):
    print(f"checking that {cell} has {DEVICES[cell]} devices")
    _, devices = parse(written[cell], cell)
    assert len(devices) == DEVICES[cell]
    for device in devices:
        assert device["model"] in (sky130.NMOS, sky130.PMOS), device
        assert set(device["size"]) == {"W", "L"}, device
        assert device["body"] == ("VDD" if device["model"] == sky130.PMOS else "VSS"), device


def roles(devices, node):
    ups = [device for device in devices if device["model"] == sky130.PMOS and channel(device, node) == "VDD"]
    downs = [device for device in devices if device["model"] == sky130.NMOS and channel(device, node) == "VSS"]
    access = [device for device in devices
              if device["model"] == sky130.NMOS and device["gate"] == "WL" and channel(device, node) not in (None, "VSS")]
    return ups, downs, access


@pytest.mark.parametrize("node", sorted(RING))
def test_dice_ring(chosen, written, node):
    up, down, bitline = RING[node]
    print(f"checking dice_cell node {node}: pull-up gate {up}, pull-down gate {down}, access to {bitline}")
    _, devices = parse(written["dice_cell"], "dice_cell")
    ups, downs, access = roles(devices, node)
    assert [device["gate"] for device in ups] == [up]
    assert [device["gate"] for device in downs] == [down]
    assert [channel(device, node) for device in access] == [bitline]
    assert ups[0]["size"] == device_size(chosen, "P")
    assert downs[0]["size"] == device_size(chosen, "N")
    assert access[0]["size"] == device_size(chosen, "A")


def test_dice_nets(written):
    print("checking that the inner nets of dice_cell are exactly the four storage nodes")
    ports, devices = parse(written["dice_cell"], "dice_cell")
    nets = {device[terminal] for device in devices for terminal in ("drain", "gate", "source", "body")}
    assert nets - set(ports) == set(RING)


def test_ref6t_latch(chosen, written):
    print("checking that ref6t is two cross-coupled inverters with an access device to BL and BL_")
    ports, devices = parse(written["ref6t"], "ref6t")
    nets = {device[terminal] for device in devices for terminal in ("drain", "gate", "source", "body")}
    inner = sorted(nets - set(ports))
    assert len(inner) == 2, inner
    bitlines = []
    for node in inner:
        other = inner[1 - inner.index(node)]
        ups, downs, access = roles(devices, node)
        assert [device["gate"] for device in ups] == [other]
        assert [device["gate"] for device in downs] == [other]
        assert len(access) == 1
        bitlines.append(channel(access[0], node))
        assert ups[0]["size"] == device_size(chosen, "P")
        assert downs[0]["size"] == device_size(chosen, "N")
        assert access[0]["size"] == device_size(chosen, "A")
    assert sorted(bitlines) == ["BL", "BL_"]


def test_dice_cell_simulates(written, tmp_path):
    print("checking that dice_cell solves an operating point in ngspice with bitlines and WL at the supply")
    ports, _ = parse(written["dice_cell"], "dice_cell")
    connections = ["0" if port == "VSS" else "supply" for port in ports]
    nodes = [f"v(x1.{node.lower()})" for node in RING]
    deck = "\n".join([
        "* dice_cell operating point",
        *sky130.model_lines("tt"),
        f".include {written['dice_cell']}",
        f"vdd supply 0 {sky130.VDD:g}",
        f"x1 {' '.join(connections)} dice_cell",
        ".control",
        "op",
        f"print i(vdd) {' '.join(nodes)}",
        ".endc",
        ".end",
        "",
    ])
    output = run_ngspice(tmp_path, deck, sky130)
    for name in ["i(vdd)", *nodes]:
        value = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
        assert value, f"{name} not printed:\n{output}"
        print(f"{name} = {float(value[1]):.4g}")
