#!/usr/bin/env python3
# ==============================================================================
# gates_to_spice.py: Yosys gate netlist to kit-cell SPICE subcircuit
# ==============================================================================

import argparse
import json
import re
import sys

POWER_PINS  = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cell library
# ------------------------------------------------------------------------------

def read_kit(path):
    try:
        with open(path) as handle:
            raw_lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read kit netlist {path}: {error.strerror}")

    lines = []
    for raw in raw_lines:
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())

    cells = {}
    name = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} opens inside {name}")
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            name = words[1]
            cells[name] = {"pins": words[2:], "body": [line]}
        elif name is not None:
            cells[name]["body"].append(line)
            if keyword == ".ends":
                name = None
    if name is not None:
        raise NetlistError(f"{path}: .subckt {name} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def cell_dependencies(kit, cell_type):
    needed = []
    pending = [cell_type]
    while pending:
        current = pending.pop()
        if current in needed:
            continue
        needed.append(current)
        for line in kit[current]["body"][1:]:
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            for word in words[1:]:
                if "=" in word:
                    break
                if word in kit and word not in needed:
                    pending.append(word)
    return needed


# ------------------------------------------------------------------------------
# Gate netlist
# ------------------------------------------------------------------------------

def read_gates(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read gate netlist {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path}: not a Yosys JSON netlist ({error})")

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError(f"{path}: no 'modules' object")
    if top not in modules:
        raise NetlistError(f"{path}: module {top} not found")
    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"{path}: module {top} has no '{key}' object")
    return module, modules


def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    return name or "net"


def single_bit(bits, where):
    if not isinstance(bits, list) or len(bits) == 0:
        raise NetlistError(f"{where} has no net")
    if len(bits) != 1:
        raise NetlistError(f"{where} has {len(bits)} bits, expected 1 (run splitnets)")
    bit = bits[0]
    if bit in ("0", "1"):
        raise NetlistError(f"{where} is tied to constant {bit}; map constants to conb tie cells")
    if not isinstance(bit, int) or isinstance(bit, bool):
        raise NetlistError(f"{where} has no net (bit {bit!r})")
    return bit


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def pin_directions(cell, library):
    directions = {}
    definition = library.get(cell.get("type"))
    if isinstance(definition, dict) and isinstance(definition.get("ports"), dict):
        for pin, entry in definition["ports"].items():
            if isinstance(entry, dict) and "direction" in entry:
                directions[pin] = entry["direction"]
    if isinstance(cell.get("port_directions"), dict):
        directions.update(cell["port_directions"])
    return directions


def convert(module, library, kit, top, ports, power, ground):
    # Top ports
    module_ports = module["ports"]
    if set(ports) != set(module_ports):
        missing = sorted(set(module_ports) - set(ports))
        extra   = sorted(set(ports) - set(module_ports))
        raise NetlistError(f"port list does not match module {top}: missing {missing}, unknown {extra}")
    if power in ports or ground in ports or power == ground:
        raise NetlistError(f"supply names {power}, {ground} clash with each other or a port")

    names = {}
    port_direction = {}
    for port in ports:
        bit = single_bit(module_ports[port].get("bits"), f"port {port}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} share one net; insert a buffer cell")
        names[bit] = port
        port_direction[bit] = module_ports[port].get("direction")

    # Internal net names
    taken = set(ports) | {power, ground}
    netnames = module.get("netnames", {})
    def preference(label):
        entry = netnames[label]
        return (entry.get("hide_name", 1), len(entry.get("bits", [])) > 1, len(label), label)

    for label in sorted(netnames, key=preference):
        entry = netnames[label]
        bits = entry.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            base = spice_name(label if len(bits) == 1 else f"{label}_{index}")
            if entry.get("hide_name", 1):
                base = f"n{bit}"
            name = base
            suffix = 1
            while name in taken:
                name = f"{base}_{suffix}"
                suffix += 1
            names[bit] = name
            taken.add(name)

    def net(bit):
        if bit not in names:
            name = f"n{bit}"
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)
        return names[bit]

    # Instances
    drivers = {bit: [f"port {names[bit]}"] for bit, direction in port_direction.items() if direction == "input"}
    loads = {bit: [f"port {names[bit]}"] for bit, direction in port_direction.items() if direction == "output"}
    instances = []
    used_types = []
    instance_names = set()
    for index, (cell_name, cell) in enumerate(module["cells"].items()):
        cell_type = cell.get("type")
        if cell_type not in kit:
            raise NetlistError(f"cell {cell_name}: unknown cell type {cell_type!r}, not in the kit netlist")
        kit_pins = kit[cell_type]["pins"]
        connections = cell.get("connections")
        directions = pin_directions(cell, library)
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {cell_name} ({cell_type}) has no connections")
        for pin in connections:
            if pin not in kit_pins or pin in POWER_PINS + GROUND_PINS:
                raise NetlistError(f"cell {cell_name} ({cell_type}): pin {pin} is not a signal pin of the kit cell")

        if cell.get("hide_name", 1):
            instance = f"Xu{index}"
        else:
            instance = "X" + spice_name(cell_name)
        while instance in instance_names:
            instance += "_"
        instance_names.add(instance)

        nodes = []
        for pin in kit_pins:
            if pin in POWER_PINS:
                nodes.append(power)
            elif pin in GROUND_PINS:
                nodes.append(ground)
            elif pin in connections:
                where = f"pin {pin} of cell {cell_name} ({cell_type})"
                bit = single_bit(connections[pin], where)
                nodes.append(net(bit))
                if directions.get(pin) not in ("input", "output"):
                    raise NetlistError(f"{where} has no direction in the gate netlist")
                if directions[pin] == "output":
                    drivers.setdefault(bit, []).append(where)
                else:
                    loads.setdefault(bit, []).append(where)
            elif directions.get(pin) == "output":
                nodes.append(spice_name(f"{instance}_{pin}_open"))
            else:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({cell_type}) has no net")
        instances.append(" ".join([instance] + nodes + [cell_type]))
        if cell_type not in used_types:
            used_types.append(cell_type)

    # Net checks
    for bit, where in drivers.items():
        if len(where) > 1:
            raise NetlistError(f"net {names[bit]} has {len(where)} drivers ({', '.join(where)})")
    for bit, where in loads.items():
        if bit not in drivers:
            raise NetlistError(f"net {names[bit]} has no driver ({', '.join(where)})")

    # Kit definitions
    definitions = []
    for cell_type in used_types:
        for dependency in cell_dependencies(kit, cell_type):
            if dependency not in definitions:
                definitions.append(dependency)

    return instances, definitions


def write_spice(path, top, ports, power, ground, instances, kit, definitions, sources):
    rule = "* " + "=" * 78
    text = [
        rule,
        f"* {path.rsplit('/', 1)[-1]}: {top} as sky130_fd_sc_hd transistor cells",
        rule,
        f"* generated by gates_to_spice.py from {sources[0]}",
        f"* kit cells copied from {sources[1]}",
        "",
        f".subckt {top} {' '.join(ports)} {power} {ground}",
    ]
    text += instances
    text += [f".ends {top}", ""]
    text += ["* " + "-" * 78, "* Kit cells", "* " + "-" * 78, ""]
    for cell_type in definitions:
        text += kit[cell_type]["body"] + [""]
    try:
        with open(path, "w") as handle:
            handle.write("\n".join(text))
    except OSError as error:
        raise NetlistError(f"cannot write {path}: {error.strerror}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON gate netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("gates", help="Yosys JSON netlist (write_json)")
    parser.add_argument("kit", help="kit cell SPICE netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="signal ports in subcircuit order")
    parser.add_argument("--power", default="DVDD")
    parser.add_argument("--ground", default="VSS")
    args = parser.parse_args(argv)

    ports = args.ports.split()
    if len(set(ports)) != len(ports):
        print("gates_to_spice: error: repeated name in --ports", file=sys.stderr)
        return 1
    try:
        kit = read_kit(args.kit)
        module, library = read_gates(args.gates, args.top)
        instances, definitions = convert(module, library, kit, args.top, ports, args.power, args.ground)
        write_spice(args.output, args.top, ports, args.power, args.ground, instances, kit, definitions,
                    (args.gates, args.kit))
    except NetlistError as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
