#!/usr/bin/env python3
import argparse
import itertools
import os
import re
import sys

import numpy as np

TERMINALS = {"fet": ("d", "g", "s", "b"), "res": ("a", "b", "body"), "cap": ("top", "bottom")}


# NETLIST

def read_subcircuits(paths):
    """{name: (ports, [(instance, nodes, model)])} of every .subckt in the files; continuation lines are joined."""
    subcircuits = {}
    current = None
    for path in paths:
        with open(path) as handle:
            lines = []
            for raw in handle:
                line = raw.split("$")[0].rstrip()
                if line.startswith("+") and lines:
                    lines[-1] += " " + line[1:]
                else:
                    lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                subcircuits[current] = (ports, [])
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                fields = [word.lower() for word in words if "=" not in word]
                subcircuits[current][1].append((fields[0], fields[1:-1], fields[-1]))
    return subcircuits


def device_kind(model):
    if "fet" in model:
        return "fet"
    if "res_" in model:
        return "res"
    if "cap_" in model:
        return "cap"
    return None


def flatten(subcircuits, top, path, nodes):
    """Kit devices under one instance, as (instance path, model, {terminal: flat node})."""
    ports, instances = subcircuits[top]
    if len(ports) != len(nodes):
        raise ValueError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {top}")
    local = dict(zip(ports, nodes))

    def flat(node):
        if node in local:
            return local[node]
        return f"{path}.{node}" if path else node

    devices = []
    for instance, instance_nodes, model in instances:
        mapped = [flat(node) for node in instance_nodes]
        name = f"{path}.{instance}" if path else instance
        if model in subcircuits:
            devices.extend(flatten(subcircuits, model, name, mapped))
            continue
        kind = device_kind(model)
        if kind is None:
            raise ValueError(f"{name}: unknown device {model}")
        devices.append((name, model, dict(zip(TERMINALS[kind], mapped))))
    return devices


# REPORT

def read_columns(path):
    with open(path) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the {len(header)} header columns")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def node_wave(columns, node):
    if node in ("0", "gnd"):
        return 0.0
    key = f"v({node})"
    if key not in columns:
        raise ValueError(f"node {node} is not in the record")
    return columns[key]


def worst_voltages(devices, columns):
    """Per device: the largest voltage across any two of its terminals over the record, and the pair."""
    rows = []
    for name, model, terminals in devices:
        best = (0.0, "")
        for (first, node_a), (second, node_b) in itertools.combinations(terminals.items(), 2):
            across = np.max(np.abs(node_wave(columns, node_a) - node_wave(columns, node_b)))
            if across > best[0]:
                best = (float(across), f"{first}-{second}")
        rows.append((name, model, best[0], best[1]))
    return sorted(rows, key=lambda row: -row[2])


# DECK

def voltage_deck(bench_text, nodes):
    """The bench deck with every listed node saved and written to each of its records."""
    waves = " ".join(f"v({node})" for node in nodes)
    lines, saves, writes = [], 0, 0
    for line in bench_text.splitlines():
        words = line.split()
        if words[:1] == ["save"]:
            line = "save " + " ".join(nodes)
            saves += 1
        elif words[:1] == ["wrdata"] and len(words) > 1:
            line = f"wrdata {words[1]} {waves}"
            writes += 1
        lines.append(line)
    if saves != 1 or writes == 0:
        raise ValueError("the bench needs one save line and at least one wrdata line in its control block")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest voltage across any two terminals of each kit device in a transient record.")
    sub = parser.add_subparsers(dest="command", required=True)
    nodes = sub.add_parser("nodes", help="print the flat nodes of every device under an instance")
    report = sub.add_parser("report", help="print the per-device maxima from wrdata records")
    deck = sub.add_parser("deck", help="write a copy of a bench deck that saves every device node")
    for command in (nodes, report, deck):
        command.add_argument("--netlist", action="append", required=True, help="SPICE files holding the subcircuits")
        command.add_argument("--top", required=True, help="subcircuit of the instance")
        command.add_argument("--path", required=True, help="instance path, for example xdut.xanalog")
        command.add_argument("--ports", required=True, help="the instance's nodes, separated by spaces")
    report.add_argument("--limit", type=float, default=1.98)
    report.add_argument("records", nargs="+", help="wrdata files, relative to $SIGNOFF_DIR when that is set")
    deck.add_argument("bench")
    deck.add_argument("output")
    args = parser.parse_args(argv)

    try:
        subcircuits = read_subcircuits(args.netlist)
        devices = flatten(subcircuits, args.top.lower(), args.path.lower(), args.ports.lower().split())
        flat_nodes = sorted({node for _, _, terminals in devices for node in terminals.values()} - {"0"})
        if args.command == "nodes":
            print(" ".join(flat_nodes))
            return 0
        if args.command == "deck":
            with open(args.bench) as handle:
                text = voltage_deck(handle.read(), flat_nodes)
            with open(args.output, "w") as handle:
                handle.write(text)
            return 0
        worst = {}
        folder = os.environ.get("SIGNOFF_DIR", ".")
        for record in (os.path.join(folder, name) for name in args.records):
            for name, model, across, pair in worst_voltages(devices, read_columns(record)):
                if across > worst.get(name, (None, 0.0))[1]:
                    worst[name] = (model, across, pair, os.path.basename(record))
    except (OSError, ValueError) as error:
        print(f"device_voltages: {error}", file=sys.stderr)
        return 1

    # The limit is the thin-oxide MOS rating; poly resistors and MIMs are listed but not held to it.
    over = 0
    print(f"{'device':<40} {'model':<32} {'max V':>6}  {'pair':<10} record")
    for name, (model, across, pair, record) in sorted(worst.items(), key=lambda item: -item[1][1]):
        judged = device_kind(model) == "fet"
        flag = " over" if judged and across > args.limit else ("" if judged else " passive")
        over += judged and across > args.limit
        print(f"{name:<40} {model:<32} {across:>6.3f}  {pair:<10} {record}{flag}")
    mos = [across for name, (model, across, _, _) in worst.items() if device_kind(model) == "fet"]
    print(f"mos_max_v = {max(mos) if mos else 0.0:.3f}")
    print(f"mos_over_limit = {over}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
