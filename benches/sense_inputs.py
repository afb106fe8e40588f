#!/usr/bin/env python3
"""Sense amplifier inputs of a column"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isobit import kits  # noqa: E402

BITLINES = ("BL", "BL_", "BL1", "BL1_")
NESTING = 8


class FindError(RuntimeError):
    pass


def devices_of_kits():
    """Each kit device's model name, with its kit and whether it is an NMOS"""
    known = {}
    for name in kits.NAMES:
        kit = kits.load(name)
        known[kit.NMOS.lower()] = (kit, True)
        known[kit.PMOS.lower()] = (kit, False)
    return known


def logical_lines(path, skip, depth=0):
    """Lines of a deck and of the project files that it includes, continuations joined and comments dropped"""
    if depth > NESTING:
        raise FindError(f"{path}: includes nest deeper than {NESTING}")
    if not path.is_file():
        raise FindError(f"{path} is missing")
    lines = []
    for line in path.read_text(errors="replace").splitlines()[0 if depth else 1:]:
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FindError(f"{path}: a continuation line opens the file")
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() in (".include", ".inc") and len(words) == 2:
            name = Path(words[1].strip("'\""))
            name = name if name.is_absolute() else path.parent / name
            if not any(name.resolve().is_relative_to(folder) for folder in skip):
                lines += logical_lines(name, skip, depth + 1)
            continue
        lines.append(line)
    return lines


def subcircuits(lines):
    """Ports and element lines of each subcircuit, and the lines outside them"""
    found, top, inside = {}, [], None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside is not None or len(words) < 2:
                raise FindError(f"a .subckt line that cannot open a subcircuit: {line}")
            inside = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            found[inside] = (ports, [])
        elif head == ".ends":
            if inside is None:
                raise FindError(f"an .ends line outside a subcircuit: {line}")
            inside = None
        elif head == ".control":
            break
        elif inside is None:
            top.append(line)
        else:
            found[inside][1].append(line)
    if inside is not None:
        raise FindError(f"subcircuit {inside} has no .ends")
    return found, top


def call(line):
    """Instance name, nodes and subcircuit of an X line"""
    words = [word.lower() for word in line.replace("=", " = ").split()]
    if "=" in words:
        words = words[:words.index("=") - 1]
    if len(words) < 3:
        raise FindError(f"an instance line with no nodes: {line}")
    return words[0], words[1:-1], words[-1]


def flatten(name, nodes, path, circuits, known, devices, depth=0):
    """Kit devices under one instance, with their nodes named as ngspice names them"""
    if depth > NESTING:
        raise FindError(f"{path}: subcircuits nest deeper than {NESTING}")
    if name not in circuits:
        raise FindError(f"{path} calls subcircuit {name}, which no file defines")
    ports, body = circuits[name]
    if len(ports) != len(nodes):
        raise FindError(f"{path} gives {name} {len(nodes)} nodes for its {len(ports)} ports")
    mapping = dict(zip(ports, nodes))
    for line in body:
        if line[0].lower() != "x":
            continue
        instance, inner, model = call(line)
        inner = [mapping.get(node, node if node == "0" else f"{path}.{node}") for node in inner]
        if model in known:
            if len(inner) != 4:
                raise FindError(f"{path}.{instance} is a {model} with {len(inner)} nodes, not four")
            devices.append((f"{path}.{instance}", model, *inner))
        else:
            flatten(model, inner, f"{path}.{instance}", circuits, known, devices, depth + 1)
    return mapping


def find(deck, instance, skip=(), bitlines=BITLINES):
    """The input device on each bitline of the instance's amplifiers, one amplifier to each pair of lines"""
    circuits, top = subcircuits(logical_lines(Path(deck), [Path(folder).resolve() for folder in skip]))
    calls = [call(line) for line in top if line[0].lower() == "x" and call(line)[0] == instance.lower()]
    if len(calls) != 1:
        raise FindError(f"{deck}: {len(calls)} instances named {instance}, not one")
    _, nodes, cell = calls[0]
    known = devices_of_kits()
    devices = []
    ports = flatten(cell, nodes, instance.lower(), circuits, known, devices)
    for port in (*bitlines, "SAE", "VSS"):
        if port.lower() not in ports:
            raise FindError(f"{cell} has no port {port}")
    net = {port: ports[port.lower()] for port in (*bitlines, "SAE", "VSS")}
    pairs = [set(bitlines[index:index + 2]) for index in range(0, len(bitlines), 2)]

    # Take as tails the nodes that an NMOS gated by SAE switches to VSS
    nmos = [device for device in devices if known[device[1]][1]]
    tails = set()
    for path, model, drain, gate, source, bulk in nmos:
        if gate == net["SAE"] and net["VSS"] in (drain, source):
            tails.add(source if drain == net["VSS"] else drain)
    tails.discard(net["VSS"])
    if len(tails) != len(pairs):
        raise FindError(f"{len(tails)} amplifier tails switched by SAE ({', '.join(sorted(tails))}), "
                        f"not {len(pairs)}")

    # Take as inputs the NMOS gated by a bitline with a diffusion on a tail
    inputs = {}
    for path, model, drain, gate, source, bulk in nmos:
        lines = [line for line in bitlines if net[line] == gate]
        tail = next((node for node in (drain, source) if node in tails), None)
        if lines and tail:
            inputs.setdefault(lines[0], []).append((path, model, tail, source))
    for line in bitlines:
        if len(inputs.get(line, [])) != 1:
            raise FindError(f"{len(inputs.get(line, []))} input devices on {line}, not one")
    for pair in pairs:
        if len({inputs[line][0][2] for line in pair}) != 1:
            raise FindError(f"the inputs on {' and '.join(sorted(pair))} sit on different tails")
    if len({inputs[min(pair)][0][2] for pair in pairs}) != len(pairs):
        raise FindError("two amplifiers share one tail")

    found = {}
    for line in bitlines:
        path, model, tail, source = inputs[line][0]
        kit = known[model][0]
        found[line] = {"device": kit.INNER_DEVICE[kit.NMOS].format(path=path), "gate": net[line], "source": source,
                       "tail": tail, "parameter": kit.THRESHOLD_SHIFT}
    return found


def command_file(found, deck, instance):
    """ngspice commands that set a variable for each input's device and nodes"""
    lines = [f"* sense amplifier inputs of {instance} in {deck}, found by benches/sense_inputs.py", ".control"]
    for line in found:
        name = line.lower()
        for key in ("device", "gate", "source", "tail"):
            lines.append(f"set input_{key}_{name} = {found[line][key]}")
    lines += [f"set input_parameter = {next(iter(found.values()))['parameter']}", "set inputs_found = 1", ".endc", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="find the input device on each bitline of a column's amplifiers "
                                                 "by its connections, and write them as ngspice variables")
    parser.add_argument("deck", help="the deck that instantiates the column, with its includes")
    parser.add_argument("instance", help="the column's instance in the deck, such as xdut")
    parser.add_argument("output", help="command file to write")
    parser.add_argument("--lines", nargs="+", default=list(BITLINES),
                        help="the instance's bitline ports, in pairs that share an amplifier")
    args = parser.parse_args(argv)
    try:
        if len(args.lines) % 2 or not args.lines:
            raise FindError(f"the lines {' '.join(args.lines)} do not come in pairs")
        found = find(args.deck, args.instance, [kits.pdk_root()], tuple(args.lines))
        Path(args.output).write_text(command_file(found, args.deck, args.instance))
    except (FindError, kits.KitError, OSError) as error:
        print(f"sense_inputs: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"sense_inputs: {line} input {found[line]['device']} on tail {found[line]['tail']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
