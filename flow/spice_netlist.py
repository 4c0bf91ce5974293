#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

TOP = "winc_ctrl"
PORTS = ["clk", "rst_n", "test1", "test0", "gm_sel", "cap_sel", "cut", "vddl", "vss"]
POWER = {"VDD": "vddl", "VSS": "vss"}
WIRE_BASE = 1.0     # fF, short local route in a block of 26 cells
WIRE_PER_PIN = 0.5  # fF for each pin on the net

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
CELL_SPICE = KIT / "spice/sg13g2_stdcell.spice"
LIBERTY = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def cell_ports(path):
    ports = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def cell_outputs(path):
    outputs = {}
    cell = None
    pin = None
    for line in path.read_text().splitlines():
        found = re.match(r'\s*cell\s*\(\s*"?(\w+)"?\s*\)', line)
        if found:
            cell = found.group(1)
            outputs[cell] = set()
            continue
        found = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if found:
            pin = found.group(1)
            continue
        found = re.match(r'\s*direction\s*:\s*"?(\w+)"?', line)
        if found and cell and pin and found.group(1) == "output":
            outputs[cell].add(pin)
    return outputs


def bit_name(net):
    """Flat name of one bit: test[1] becomes test1 for a port, test_1 inside."""
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:]
    found = re.fullmatch(r"(\S+?)\s*\[(\d+)\]", net)
    if found:
        return found.group(1), int(found.group(2))
    return net, None


def read_verilog(path):
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(r"\bmodule\s+(\S+)\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if not module or module.group(1) != TOP:
        sys.exit(f"{path}: no module {TOP}")
    body = module.group(3)

    widths = {}
    for kind, msb, lsb, name in re.findall(r"\b(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\S+?)\s*;", body):
        widths[name] = (int(msb), int(lsb)) if msb else None

    aliases = re.findall(r"\bassign\s+(.+?)\s*=\s*(.+?)\s*;", body)
    instances = []
    for cell, name, pins in re.findall(r"\b(sg13g2_\w+)\s+(\S+)\s*\((.*?)\)\s*;", body, re.S):
        connections = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins))
        instances.append((cell, name.lstrip("\\"), connections))
    leftover = re.sub(r"\b(input|output|wire)\b[^;]*;", "", body)
    leftover = re.sub(r"\bassign\b[^;]*;", "", leftover)
    leftover = re.sub(r"\bsg13g2_\w+\s+\S+\s*\(.*?\)\s*;", "", leftover, flags=re.S)
    if leftover.strip():
        sys.exit(f"{path}: cannot read {leftover.strip()[:60]!r}")
    return widths, aliases, instances


def spice_net(net, widths):
    base, index = bit_name(net)
    if base in widths:
        if (widths[base] is None) != (index is None):
            sys.exit(f"bad reference to port {net}")
        return base if index is None else f"{base}{index}"
    cleaned = re.sub(r"\W", "_", base if index is None else f"{base}_{index}")
    return cleaned if cleaned[0].isalpha() else "n" + cleaned


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: spice_netlist.py NETLIST.v OUTPUT.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    ports = cell_ports(CELL_SPICE)
    outputs = cell_outputs(LIBERTY)
    widths, aliases, instances = read_verilog(source)

    flat_ports = []
    for name, width in widths.items():
        if width is None:
            flat_ports.append(name)
        else:
            high, low = width
            flat_ports += [f"{name}{i}" for i in range(min(high, low), max(high, low) + 1)]
    if sorted(flat_ports) != sorted(PORTS[:-2]):
        sys.exit(f"{source}: ports {flat_ports} do not match {PORTS[:-2]}")

    # ALIASES FROM ASSIGN
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        if re.fullmatch(r"\d*'[bhd][0-9a-fA-FxXzZ]+|\d+", right):
            sys.exit(f"{source}: constant assign to {left}, tie cells expected")
        a, b = find(spice_net(left, widths)), find(spice_net(right, widths))
        if a == b:
            continue
        if a in PORTS and b in PORTS:
            sys.exit(f"{source}: ports {a} and {b} are shorted")
        if b in PORTS:
            a, b = b, a
        parent[b] = a

    # CELL INSTANCES
    lines = []
    pins_on = {}
    for cell, name, connections in instances:
        if cell not in ports or cell not in outputs:
            sys.exit(f"{source}: {cell} is not a kit standard cell")
        safe_name = re.sub(r"\W", "_", name).strip("_")
        nodes = []
        for pin in ports[cell]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in connections and connections[pin]:
                net = connections[pin]
                if re.fullmatch(r"\d*'[bhd][0-9a-fA-FxXzZ]+", net):
                    sys.exit(f"{source}: constant on {name}.{pin}, tie cells expected")
                nodes.append(find(spice_net(net, widths)))
            elif pin in outputs[cell]:
                nodes.append(f"open_{safe_name}_{pin}")
            else:
                sys.exit(f"{source}: input {pin} of {name} is not connected")
        instance = "x" + safe_name
        lines.append(" ".join([instance] + nodes + [cell]))
        for node in nodes:
            if node not in POWER.values() and not node.startswith("open_"):
                pins_on[node] = pins_on.get(node, 0) + 1

    # WIRE LOAD ESTIMATES
    # Every routed net carries capacitance, and a net without any left the kit's flip-flops
    # stalling ngspice's time step at clock edges.
    for node, count in sorted(pins_on.items()):
        load = WIRE_BASE + WIRE_PER_PIN * count
        lines.append(f"cw_{node} {node} vss {load:g}f")

    text = [f"* Generated by flow/spice_netlist.py from {source}, do not edit",
            f".subckt {TOP} " + " ".join(PORTS)]
    text += lines
    text.append(f".ends {TOP}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
