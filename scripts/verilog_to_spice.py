#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

# Pin order comes from the kit's own .subckt lines. Wells and rails go to the ground and supply ports,
# and constants to the rails.
SUPPLY_PINS = {"VPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}
CONSTANTS = {"1'h1": "supply", "1'b1": "supply", "1'h0": "ground", "1'b0": "ground"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)(?:\s*\[\d+\])?"


class NetlistError(Exception):
    pass


def read_kit_pins(spice_text, prefix="sky130_fd_sc_hd__"):
    pins = {}
    for line in spice_text.splitlines():
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1].startswith(prefix):
            pins[parts[1]] = parts[2:]
    if not pins:
        raise NetlistError("no sky130_fd_sc_hd subcircuit found in the kit's SPICE file")
    return pins


def spice_name(net):
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:]
    net = re.sub(r"\s+", "", net)
    net = re.sub(r"[^\w]", "_", net)
    return net if re.match(r"[A-Za-z]", net) else "n" + net


def parse_module(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected exactly one module, found {len(modules)}")
    name, port_text, body = modules[0]
    ports = [spice_name(port) for port in port_text.split(",") if port.strip()]
    directions = {}
    for direction, names in re.findall(r"\b(input|output|inout)\s+([^;]+);", body):
        if "[" in names:
            raise NetlistError(f"bus port in '{names.strip()}': run splitnets -ports first")
        for port in names.split(","):
            directions[spice_name(port)] = direction
    if set(ports) != set(directions):
        raise NetlistError("port list and port declarations differ")

    aliases = []
    for left, right in re.findall(rf"\bassign\s+({IDENTIFIER})\s*=\s*({IDENTIFIER}|1'[hb][01])\s*;", body):
        aliases.append((spice_name(left), right.strip()))
    if len(aliases) != len(re.findall(r"\bassign\b", body)):
        raise NetlistError("an assign statement could not be read")

    instances = []
    statement = re.compile(rf"\b(sky130_fd_sc_hd__\w+)\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.S)
    for cell, instance, connection_text in statement.findall(body):
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", connection_text):
            if not net:
                raise NetlistError(f"pin {pin} of {instance.strip()} is left open")
            connections[pin] = net
        instances.append((cell, spice_name(instance), connections))
    leftover = statement.sub("", body)
    leftover = re.sub(r"\b(input|output|inout|wire)\b[^;]*;", "", leftover)
    leftover = re.sub(r"\bassign\b[^;]*;", "", leftover)
    if leftover.strip():
        raise NetlistError(f"unread text in the netlist: {leftover.strip()[:60]!r}")
    return name, ports, directions, aliases, instances


def convert(verilog_text, kit_pins, supply="VDD", ground="VSS"):
    name, ports, directions, aliases, instances = parse_module(verilog_text)
    rails = {"supply": supply, "ground": ground}
    if supply in ports or ground in ports:
        raise NetlistError(f"a port is already named {supply} or {ground}")

    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    def resolve(net):
        net = net.strip()
        if net in CONSTANTS:
            return rails[CONSTANTS[net]]
        if re.fullmatch(r"\d+'[hbd]\w+", net):
            raise NetlistError(f"unsupported constant {net}")
        return find(spice_name(net))

    for left, right in aliases:
        if right in CONSTANTS:
            raise NetlistError(f"{left} is tied to a constant; a port cannot be a rail")
        a, b = find(left), find(spice_name(right))
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"ports {a} and {b} are the same net")
        if b in ports:
            a, b = b, a
        parent[b] = a

    lines = [f".subckt {name} {supply} {ground} {' '.join(ports)}"]
    for cell, instance, connections in instances:
        if cell not in kit_pins:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE")
        nodes = []
        for pin in kit_pins[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(rails[SUPPLY_PINS[pin]])
            elif pin in connections:
                nodes.append(resolve(connections[pin]))
            else:
                raise NetlistError(f"pin {pin} of {instance} ({cell}) is not connected")
        extra = set(connections) - set(kit_pins[cell])
        if extra:
            raise NetlistError(f"{instance} names pins that {cell} lacks: {sorted(extra)}")
        lines.append(f"X{instance} {' '.join(nodes)} {cell}")
    if not instances:
        raise NetlistError("the module has no cells")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys gate netlist of sky130_fd_sc_hd cells to a SPICE subcircuit")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("kit_spice", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        kit_pins = read_kit_pins(args.kit_spice.read_text())
        text = convert(args.verilog.read_text(), kit_pins)
    except (OSError, NetlistError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    args.output.write_text(f"* Generated by scripts/verilog_to_spice.py from {args.verilog.name}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
