"""Merge the fingers of a flat Magic extraction back into the schematic's devices.

    python3 layout/merge_fingers.py FINGERS.spice SCHEMATIC.spice CELL OUT.spice [LEAF.spice ...]

With leaf netlists, CELL is a level above them and its schematic is flattened through them first.
"""

import re
import sys
from collections import defaultdict

RESISTOR_UNIT = re.compile(r"^(sky130_fd_pr__res_\w+?)_(\d+)p(\d+)$")


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text.strip("'{}"))
    if not match:
        raise NetlistError(f"cannot read the value '{text}'")
    scale = {"": 1, "f": 1e-15, "a": 1e-18, "p": 1e-12}.get(match[2].lower())
    if scale is None:
        raise NetlistError(f"unexpected unit in '{text}'")
    return float(match[1]) * scale


def cards(text):
    """Lines of a SPICE file with continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def split_card(card):
    words = re.findall(r"\S+?='[^']*'|\S+?=\{[^}]*\}|\S+", card)
    params = {}
    positional = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            positional.append(word)
    return words[0], positional[:-1], positional[-1], params


def kind_of(model, params):
    """A key that a finger group and its schematic device share: model, L, total W and nf."""
    unit = RESISTOR_UNIT.match(model)
    if unit:
        return ("res", unit[1], round(float(f"{unit[2]}.{unit[3]}"), 3), round(number(params["l"]), 3))
    if model.startswith("sky130_fd_pr__res_"):
        return ("res", model, round(number(params["w"]), 3), round(number(params["l"]), 3))
    if model.startswith("sky130_fd_pr__cap_mim"):
        return ("cap", model, round(number(params["w"]), 3), round(number(params["l"]), 3))
    if "fet" in model:
        return ("mos", model, round(number(params["l"]), 3))
    raise NetlistError(f"unknown device model {model}")


def schematic_device(name, nodes, model, params):
    kind = kind_of(model, params)
    if kind[0] == "mos":
        width, fingers = number(params["w"]), int(number(params.get("nf", "1")))
        return {"name": name, "nodes": nodes, "kind": kind + (round(width, 3), fingers),
                "model": model, "l": number(params["l"])}
    return {"name": name, "nodes": nodes, "kind": kind, "model": model}


def read_schematic(text, cell):
    ports, devices, inside = None, [], False
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "Xx":
            devices.append(schematic_device(*split_card(card)))
    if ports is None:
        raise NetlistError(f"no .subckt {cell} in the schematic")
    return ports, devices


def read_subcircuits(texts):
    """Every .subckt of the texts: name to (ports, instance cards)."""
    found, current = {}, None
    for text in texts:
        for card in cards(text):
            words = card.split()
            if words[0].lower() == ".subckt":
                if words[1] in found:
                    raise NetlistError(f".subckt {words[1]} is defined twice")
                current = words[1]
                found[current] = (words[2:], [])
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current and words[0][0] in "Xx":
                found[current][1].append(card)
    return found


def read_hierarchy(texts, cell):
    """The schematic of cell flattened through the subcircuits of texts.
    An instance x1 of a cell of our own names its inner net n as x1_n and its device m as x1_m."""
    subcircuits = read_subcircuits(texts)
    if cell not in subcircuits:
        raise NetlistError(f"no .subckt {cell} in the schematic")

    def flatten(name, prefix, nets, above):
        devices = []
        for card in subcircuits[name][1]:
            instance, nodes, model, params = split_card(card)
            mapped = [nets.get(node, prefix + node) for node in nodes]
            if model in subcircuits:
                if model in above:
                    raise NetlistError(f"the schematic of {model} holds itself")
                ports = subcircuits[model][0]
                if len(ports) != len(mapped):
                    raise NetlistError(f"{instance} has {len(mapped)} nodes and {model} {len(ports)} ports")
                devices += flatten(model, prefix + instance + "_", dict(zip(ports, mapped)), above | {model})
            else:
                devices.append(schematic_device(prefix + instance, mapped, model, params))
        return devices

    ports = subcircuits[cell][0]
    return ports, flatten(cell, "", {port: port for port in ports}, {cell})


def read_fingers(text):
    fingers, capacitors = [], []
    for card in cards(text):
        words = card.split()
        letter = words[0][0].upper()
        if letter == "X":
            name, nodes, model, params = split_card(card)
            fingers.append({"nodes": nodes, "model": model, "params": params, "kind": kind_of(model, params)})
        elif letter == "C":
            if len(words) < 4:
                raise NetlistError(f"garbled capacitor '{card}'")
            capacitors.append((words[1], words[2], number(words[3])))
        elif words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        else:
            raise NetlistError(f"unexpected line '{card[:60]}'")
    if not fingers:
        raise NetlistError("the extraction holds no device")
    return fingers, capacitors


def merge(fingers):
    """Parallel fingers as one device each, junctions summed by net; dummies dropped."""
    groups = defaultdict(list)
    for finger in fingers:
        nodes = finger["nodes"]
        if len(set(nodes)) == 1:
            continue
        if finger["kind"][0] == "mos":
            drain, gate, source, bulk = nodes
            key = (finger["kind"], gate, frozenset((drain, source)), bulk)
        else:
            key = (finger["kind"], len(groups))
        groups[key].append(finger)

    devices = []
    for key, members in groups.items():
        first = members[0]
        if key[0][0] != "mos":
            devices.append({"nodes": first["nodes"], "kind": key[0], "model": first["model"],
                            "w": first["params"].get("w"), "l": first["params"]["l"]})
            continue
        area, perimeter = defaultdict(float), defaultdict(float)
        for finger in members:
            drain, _, source, _ = finger["nodes"]
            params = finger["params"]
            area[drain] += number(params.get("ad", "0"))
            perimeter[drain] += number(params.get("pd", "0"))
            area[source] += number(params.get("as", "0"))
            perimeter[source] += number(params.get("ps", "0"))
        width = sum(number(finger["params"]["w"]) for finger in members)
        devices.append({"nodes": list(first["nodes"]), "kind": key[0] + (round(width, 3), len(members)),
                        "model": first["model"], "l": number(first["params"]["l"]), "w": width,
                        "nf": len(members), "area": area, "perimeter": perimeter})
    return devices


def bindings(device, schematic, known):
    """Net maps under which device can be the schematic device, given the nets known so far."""
    if device["kind"] != schematic["kind"]:
        return []
    own, theirs = device["nodes"], schematic["nodes"]
    if device["kind"][0] == "mos":
        orders = [(0, 1, 2, 3), (2, 1, 0, 3)]
    elif device["kind"][0] == "cap":
        # top plate first, as LVS holds it
        orders = [(0, 1)]
    else:
        orders = [(0, 1, 2), (1, 0, 2)]
    found = []
    for order in orders:
        pairs = {}
        for index, net in zip(order, theirs):
            mine = own[index]
            if pairs.get(mine, net) != net:
                break
            pairs[mine] = net
        else:
            taken = set(known.values())
            if all(known[mine] == net if mine in known else net not in taken for mine, net in pairs.items()):
                found.append(pairs)
    return found


def match(devices, schematic, ports):
    """Assign each merged device to a schematic device, growing the net map until it is fixed."""
    known = {port: port for port in ports}
    open_devices, free = list(devices), list(schematic)
    while open_devices:
        progress = False
        for device in list(open_devices):
            options = [(candidate, pairs) for candidate in free for pairs in bindings(device, candidate, known)]
            # candidates that give one net map are interchangeable, such as parallel resistor units
            maps = {tuple(sorted(pairs.items())) for _, pairs in options}
            if len(maps) == 1:
                candidate, pairs = options[0]
                known.update(pairs)
                device["name"] = candidate["name"]
                device["schematic"] = candidate
                free.remove(candidate)
                open_devices.remove(device)
                progress = True
            elif not options:
                raise NetlistError(f"no schematic device fits the extracted {device['model']} on {device['nodes']}")
        if not progress:
            raise NetlistError(f"{len(open_devices)} extracted devices fit more than one schematic device")
    if free:
        raise NetlistError(f"schematic devices missing from the layout: {' '.join(d['name'] for d in free)}")
    return known


def write(cell, ports, devices, capacitors, known):
    spare = {}

    def net(name):
        if name in known:
            return known[name]
        return spare.setdefault(name, f"wire{len(spare)}")

    lines = [f"* {cell}, flat Magic extraction with its fingers merged by layout/merge_fingers.py (generated)",
             f".subckt {cell} {' '.join(ports)}"]
    for device in sorted(devices, key=lambda d: d["name"]):
        nodes = [net(node) for node in device["nodes"]]
        if device["kind"][0] == "mos":
            drain, source = device["nodes"][0], device["nodes"][2]
            ordered = [drain, device["nodes"][1], source, device["nodes"][3]]
            if [known[n] for n in ordered] != device["schematic"]["nodes"]:
                drain, source = source, drain
                ordered = [drain, device["nodes"][1], source, device["nodes"][3]]
            nodes = [net(node) for node in ordered]
            lines.append(f"{device['name']} {' '.join(nodes)} {device['model']} W={device['w']:.6g} L={device['l']:.6g} "
                         f"nf={device['nf']} ad={device['area'][drain]:.6g} as={device['area'][source]:.6g} "
                         f"pd={device['perimeter'][drain]:.6g} ps={device['perimeter'][source]:.6g}")
        elif device["kind"][0] == "res" and not RESISTOR_UNIT.match(device["model"]):
            lines.append(f"{device['name']} {' '.join(nodes)} {device['model']} w={device['w']} l={device['l']}")
        elif device["kind"][0] == "cap":
            lines.append(f"{device['name']} {' '.join(nodes)} {device['model']} w={device['w']} l={device['l']}")
        else:
            lines.append(f"{device['name']} {' '.join(nodes)} {device['model']} l={device['l']}")
    # Magic lists the capacitors in an order that varies from run to run
    wires = sorted((*sorted((net(first), net(second))), farads) for first, second, farads in capacitors)
    wires = [(a, b, farads) for a, b, farads in wires if a != b and farads > 0]
    lines += [f"C{count} {a} {b} {farads:.6g}" for count, (a, b, farads) in enumerate(wires)]
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 5:
        sys.stderr.write(__doc__)
        return 2
    fingers_path, schematic_path, cell, out_path, *leaves = argv[1:]
    try:
        if leaves:
            texts = []
            for path in [schematic_path, *leaves]:
                with open(path) as handle:
                    texts.append(handle.read())
            ports, schematic = read_hierarchy(texts, cell)
        else:
            with open(schematic_path) as handle:
                ports, schematic = read_schematic(handle.read(), cell)
        with open(fingers_path) as handle:
            fingers, capacitors = read_fingers(handle.read())
        devices = merge(fingers)
        known = match(devices, schematic, ports)
    except (NetlistError, KeyError, OSError) as error:
        sys.stderr.write(f"merge_fingers: {cell}: {error}\n")
        return 1
    with open(out_path, "w") as handle:
        handle.write(write(cell, ports, devices, capacitors, known))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
