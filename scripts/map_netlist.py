#!/usr/bin/env python3
import argparse
import json
import re
import sys

SUPPLY_PINS = {"VGND": "vss", "VNB": "vss", "VPB": "vccd", "VPWR": "vccd"}
WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 0.5


class MappingError(Exception):
    pass


def read_pin_orders(spice_text):
    """Return {cell: [pins]} from the .subckt lines of a SPICE library."""
    orders = {}
    lines = spice_text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()[1:]
            index += 1
            while index < len(lines) and lines[index].startswith("+"):
                words += lines[index][1:].split()
                index += 1
            name, pins = words[0], [w for w in words[1:] if "=" not in w]
            orders[name] = pins
            continue
        index += 1
    return orders


def safe_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module):
    """Name every bit: ports first, then public wires, then numbered nets."""
    names = {}
    for port, info in module["ports"].items():
        if len(info["bits"]) != 1:
            raise MappingError(f"port {port} is a bus; the macro has single-bit ports only")
        names[info["bits"][0]] = port
    for wire, info in sorted(module["netnames"].items()):
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for offset, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = safe_name(wire if len(bits) == 1 else f"{wire}_{offset}")
    return names


def map_module(netlist, top, pin_orders, wire_loads=True, port_buffer=None):
    try:
        module = netlist["modules"][top]
    except KeyError as missing:
        raise MappingError(f"module {top} is not in the netlist") from missing

    names = net_names(module)

    # PORT BUFFERS
    # Each output gets its own buffer, so a load outside the macro never disturbs a net that the logic reads.
    buffered = []
    if port_buffer:
        if port_buffer not in pin_orders:
            raise MappingError(f"port buffer {port_buffer} is not in the SPICE library")
        for port, info in module["ports"].items():
            if info["direction"] == "output":
                names[info["bits"][0]] = f"{port}_core"
                buffered.append(port)
    pin_count = {}
    instances = []
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pin_orders:
            raise MappingError(f"cell {cell_name} has type {kind}, which the SPICE library lacks")
        nodes = []
        for pin in pin_orders[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in cell["connections"]:
                library_ports = netlist["modules"].get(kind, {}).get("ports", {})
                if library_ports.get(pin, {}).get("direction") == "output":
                    nodes.append(f"open{index}_{pin.lower()}")
                    continue
                raise MappingError(f"pin {pin} of {cell_name} ({kind}) is not connected")
            bits = cell["connections"][pin]
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise MappingError(f"pin {pin} of {cell_name} is tied to a constant {bits}; run hilomap")
            bit = bits[0]
            net = names.setdefault(bit, f"n{bit}")
            pin_count[net] = pin_count.get(net, 0) + 1
            nodes.append(net)
        extra = set(cell["connections"]) - set(pin_orders[kind])
        if extra:
            raise MappingError(f"{cell_name} ({kind}) has pins {sorted(extra)} that the SPICE library lacks")
        instances.append(f"x{index} {' '.join(nodes)} {kind}")

    for port in buffered:
        pins = {"A": f"{port}_core", "X": port}
        pin_count[f"{port}_core"] = pin_count.get(f"{port}_core", 0) + 1
        nodes = [SUPPLY_PINS.get(pin) or pins[pin] for pin in pin_orders[port_buffer]]
        instances.append(f"xbuf_{port} {' '.join(nodes)} {port_buffer}")

    ports = ["vccd", "vss"] + list(module["ports"])
    out = [f".subckt {top} {' '.join(ports)}"]
    out += instances
    if wire_loads:
        for net in sorted(pin_count):
            load = WIRE_BASE_FF + WIRE_PER_PIN_FF * pin_count[net]
            out.append(f"cw_{net} {net} vss {load:g}f")
    out.append(f".ends {top}")
    return "\n".join(out) + "\n"


def main(argv=None):
    # Pins go by name: the kit's SPICE subcircuits do not list them in the Verilog order.
    parser = argparse.ArgumentParser(description="Map a Yosys JSON netlist of kit cells to a SPICE subcircuit.")
    parser.add_argument("json_netlist")
    parser.add_argument("cell_spice")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--include", help="library file that the output includes")
    parser.add_argument("--port-buffer", help="cell that buffers every output port, with pins A and X")
    args = parser.parse_args(argv)

    try:
        with open(args.json_netlist) as handle:
            netlist = json.load(handle)
        with open(args.cell_spice) as handle:
            pin_orders = read_pin_orders(handle.read())
        body = map_module(netlist, args.top, pin_orders, port_buffer=args.port_buffer)
    except (OSError, ValueError, MappingError) as error:
        print(f"map_netlist: {error}", file=sys.stderr)
        return 1

    header = f"* {args.top} mapped from {args.json_netlist} by scripts/map_netlist.py; generated, do not edit\n"
    include = f".include {args.include}\n" if args.include else ""
    with open(args.output, "w") as handle:
        handle.write(header + include + body)
    return 0


if __name__ == "__main__":
    sys.exit(main())
