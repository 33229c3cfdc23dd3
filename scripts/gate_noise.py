import os
import re
import subprocess
import sys

from bench_common import BenchError, cpu_report, number, signoff_environment, whole
from netlist_fingers import find_fingers, logical_lines, subcircuit_span

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GATES = os.path.join(ROOT, "build", "layout", "ditan_core.gates")
PLANNED = os.path.join(ROOT, "benches", "gate_noise", "planned.txt")
TECH = os.path.join("sky130A", "libs.tech", "magic", "sky130A.tech")

# cell, record, drawn (one extracted device a finger) or planned (one schematic device), devices it must hold
RECORDS = (
    ("ditan_core", GATES, "drawn", ("xcgn", "xcgp", "xcsn", "xcsp")),
    ("ditan_buffer", PLANNED, "planned", ("xfollow",)),
)
BUDGET_OHMS = {"xcgn": 5.0, "xcgp": 5.0, "xcsn": 2.0, "xcsp": 2.0, "xfollow": 2.0}
DECKS = (
    ("noise", os.path.join(ROOT, "benches", "noise.sp"), ("nf_max_db",)),
    ("gain", os.path.join(ROOT, "benches", "gain.sp"), ("gain_min_db",)),
)
FIELDS = ("device", "model", "gate_net", "drain_net", "nf", "finger_w_um", "l_um",
          "ends", "cuts_per_end", "neck_squares", "wiring_ohm")
PREFIX_NODE = "ggate_"
PREFIX_RESISTOR = "rgate_"

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class Gate:
    def __init__(self, fields, where):
        if len(fields) != len(FIELDS):
            raise BenchError(f"{where}: {len(fields)} fields, expected {len(FIELDS)} ({' '.join(FIELDS)})")
        self.device, self.model, self.gate, self.drain = fields[:4]
        label = f"{where}: {self.device}"
        self.nf = whole(fields[4], f"{label} nf")
        self.finger_w = number(fields[5], f"{label} finger_w_um")
        self.length = number(fields[6], f"{label} l_um")
        self.ends = whole(fields[7], f"{label} ends")
        self.cuts = whole(fields[8], f"{label} cuts_per_end")
        self.neck = number(fields[9], f"{label} neck_squares")
        self.wiring = number(fields[10], f"{label} wiring_ohm")
        if self.nf < 1 or self.cuts < 1:
            raise BenchError(f"{label}: nf and cuts_per_end must be 1 or more")
        if self.finger_w <= 0 or self.length <= 0:
            raise BenchError(f"{label}: finger width and length must be positive")
        if self.ends not in (1, 2):
            raise BenchError(f"{label}: ends is {self.ends}, a finger is contacted at 1 or 2 ends")
        if self.neck < 0:
            raise BenchError(f"{label}: negative neck")
        # ngspice quietly replaces a 0 ohm resistor, so drawn wiring must have a value.
        if self.wiring <= 0:
            raise BenchError(f"{label}: wiring_ohm must be positive")


# RECORDS

def read_gates(text, where, devices):
    """The record's lines by device; every device listed once, no other."""
    gates = {}
    for line_number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        gate = Gate(line.split(), f"{where} line {line_number}")
        if gate.device in gates:
            raise BenchError(f"{where}: {gate.device} is listed twice")
        if gate.device not in devices:
            raise BenchError(f"{where}: {gate.device} is not a signal-path device of this cell")
        gates[gate.device] = gate
    missing = [device for device in devices if device not in gates]
    if missing:
        raise BenchError(f"{where}: no line for " + ", ".join(missing))
    return gates


def load_record(path, devices):
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError as error:
        raise BenchError(f"no gate record {os.path.relpath(path, ROOT)}") from error
    return read_gates(text, os.path.relpath(path, ROOT), devices)


def read_tech(text):
    """Poly sheet resistance and one poly contact, in ohm, from the typical resist section of a Magic tech file."""
    sheet = contact = None
    for line in text.splitlines():
        words = line.split()
        if len(words) < 3:
            continue
        if sheet is None and words[0] == "resist" and words[1] == "(allpolynonres)/active":
            sheet = number(words[2], "poly sheet resistance") / 1000.0
        if contact is None and words[0] == "contact" and "pc" in words[1].split(","):
            contact = number(words[2], "poly contact resistance") / 1000.0
    if sheet is None or contact is None:
        raise BenchError("the tech file gives no poly sheet or poly contact resistance")
    return sheet, contact


# GATE RESISTANCE

def finger_ohms(gate, sheet, contact):
    """Distributed poly plus the contact and neck, one contacted end or two in parallel."""
    end = contact / gate.cuts + gate.neck * sheet
    if gate.ends == 1:
        return sheet * gate.finger_w / (3.0 * gate.length) + end
    return sheet * gate.finger_w / (12.0 * gate.length) + end / 2.0


def device_ohms(gate, sheet, contact):
    return finger_ohms(gate, sheet, contact) / gate.nf + gate.wiring


# NETLIST

def insert_resistors(text, cell, gates, kind, sheet, contact):
    """The netlist with every finger's gate behind its own resistor and the device's wiring.

    Returns the new text and, by device, the number of devices found and given a resistor."""
    lines = logical_lines(text)
    span = subcircuit_span(lines, cell)
    for index in range(*span):
        if PREFIX_NODE in lines[index] or re.match(rf"\s*{PREFIX_RESISTOR}", lines[index], re.IGNORECASE):
            raise BenchError(f"{cell} already holds inserted gate resistors")
    added = []
    found = {}
    for device, gate in gates.items():
        fingers = find_fingers(lines, span, gate.model, gate.gate, gate.drain)
        if not fingers:
            raise BenchError(f"{device} ({gate.model}, gate {gate.gate}, drain {gate.drain}) not found in {cell}")
        if kind == "drawn":
            for _, instance in fingers:
                check_size(device, instance, "w", gate.finger_w)
            count = len(fingers)
            value = finger_ohms(gate, sheet, contact)
        else:
            count = planned_fingers(device, fingers, gate)
            value = finger_ohms(gate, sheet, contact) / gate.nf
        for _, instance in fingers:
            check_size(device, instance, "l", gate.length)
        if count != gate.nf:
            raise BenchError(f"{device}: {count} fingers found in {cell}, the record gives nf {gate.nf}")
        pad = f"{PREFIX_NODE}{device}_pad"
        added.append(f"{PREFIX_RESISTOR}{device}_wire {gate.gate} {pad} {gate.wiring:.6g}")
        for k, (index, instance) in enumerate(fingers, start=1):
            node = f"{PREFIX_NODE}{device}_{k}"
            instance.nodes[1] = node
            lines[index] = instance.text()
            added.append(f"{PREFIX_RESISTOR}{device}_{k} {pad} {node} {value:.6g}")
        found[device] = len(fingers)
    last = span[1]
    lines[last:last] = ["* GATE RESISTANCE"] + added
    return "\n".join(lines) + "\n", found


def check_size(device, instance, key, expected):
    """A finger's w or l as the record gives it, so a stale record cannot pass."""
    value = instance.param(key)
    if value is None:
        raise BenchError(f"{device}: {instance.name} has no {key}")
    value = number(value, f"{device} {instance.name} {key}")
    if abs(value - expected) > 0.005 * expected:
        raise BenchError(f"{device}: {instance.name} has {key}={value:g}, the record gives {expected:g}")


def planned_fingers(device, fingers, gate):
    """A schematic device stands for its planned fingers, so its width must be theirs.

    It keeps its schematic geometry and takes one resistor for all of them, which for equal
    fingers in parallel is the same network."""
    if len(fingers) != 1:
        raise BenchError(f"{device}: {len(fingers)} schematic devices found, expected one")
    instance = fingers[0][1]
    width = instance.param("w")
    if width is None:
        raise BenchError(f"{device}: schematic device has no w")
    width = number(width, f"{device} w")
    count = width / gate.finger_w
    if abs(count - round(count)) > 1e-6 * count:
        raise BenchError(f"{device}: schematic W {width:g} um is not a whole number of {gate.finger_w:g} um fingers")
    return int(round(count))


def inserted(text, cell, gate):
    """Finger resistors and finger devices behind them, counted again in the written netlist."""
    lines = logical_lines(text)
    span = subcircuit_span(lines, cell)
    if find_fingers(lines, span, gate.model, gate.gate, gate.drain):
        raise BenchError(f"{gate.device}: a finger in {cell} still sits on {gate.gate}")
    resistors = set()
    pattern = re.compile(rf"^{PREFIX_RESISTOR}{gate.device}_(\d+)\s+{PREFIX_NODE}{gate.device}_pad\s+"
                         rf"({PREFIX_NODE}{gate.device}_\d+)\s", re.IGNORECASE)
    for index in range(*span):
        match = pattern.match(lines[index])
        if match:
            resistors.add(match.group(2))
    fingers = 0
    for node in resistors:
        behind = find_fingers(lines, span, gate.model, node, gate.drain)
        if len(behind) != 1:
            raise BenchError(f"{gate.device}: {len(behind)} fingers behind the resistor to {node}")
        fingers += 1
    return len(resistors), fingers


def verify(text, cell, gates, found):
    """Finger resistors written, each device's count held against the devices it found."""
    total = 0
    for device, gate in gates.items():
        written, behind = inserted(text, cell, gate)
        if written != found[device] or behind != found[device]:
            raise BenchError(f"{device}: {written} finger resistors written for {found[device]} devices found")
        total += written
    return total


# RUNS

def deck(template, header, netlist):
    """The bench deck with the corner and the netlist after its title, includes made absolute."""
    with open(template) as handle:
        title, body = handle.read().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"]
    for line in body.splitlines():
        include = re.match(r"^\.include\s+(\S+)\s*$", line)
        if include and not os.path.isabs(include.group(1)):
            line = f".include {os.path.join(ROOT, include.group(1))}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def read_figures(output, expected, run):
    figures = {}
    for line in output.splitlines():
        if ERROR.match(line):
            raise BenchError(f"{run}: {line.strip()}")
        match = FIGURE.match(line)
        if match and match.group(1) in expected:
            figures[match.group(1)] = number(match.group(2), f"{run} {match.group(1)}")
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BenchError(f"{run}: not printed: " + ", ".join(missing))
    return figures


def simulate(directory, header, netlist):
    figures = {}
    for name, template, expected in DECKS:
        path = os.path.join(directory, f"gate_{name}.sp")
        with open(path, "w") as handle:
            handle.write(deck(template, header, netlist))
        result = subprocess.run(["ngspice", "-b", path], cwd=directory, capture_output=True, text=True)
        output = result.stdout + result.stderr
        with open(os.path.join(directory, f"gate_{name}.log"), "w") as handle:
            handle.write(output)
        if result.returncode != 0:
            raise BenchError(f"ngspice {name} exited with {result.returncode}")
        figures.update(read_figures(output, expected, f"ngspice {name}"))
    return figures


def table(rows):
    lines = ["| device | cell | fingers | finger (ohm) | wiring (ohm) | gate (ohm) | budget (ohm) |",
             "|---|---|---|---|---|---|---|"]
    for device, cell, fingers, finger, wiring, total in rows:
        lines.append(f"| {device} | {cell} | {fingers} | {finger:.1f} | {wiring:.2f} | {total:.2f} | "
                     f"{BUDGET_OHMS[device]:g} |")
    return "\n".join(lines) + "\n"


def main():
    environment = signoff_environment("gate noise", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"))
    if environment is None:
        return 2
    directory, header, netlist, pdk = environment
    try:
        with open(os.path.join(pdk, TECH)) as handle:
            sheet, contact = read_tech(handle.read())
        with open(netlist) as handle:
            text = handle.read()

        rows = []
        ohms = {}
        resistors = 0
        for cell, record, kind, devices in RECORDS:
            gates = load_record(record, devices)
            text, found = insert_resistors(text, cell, gates, kind, sheet, contact)
            resistors += verify(text, cell, gates, found)
            for device, gate in gates.items():
                ohms[device] = device_ohms(gate, sheet, contact)
                rows.append((device, cell, gate.nf, finger_ohms(gate, sheet, contact), gate.wiring, ohms[device]))

        path = os.path.join(directory, "cells_gate.spice")
        with open(path, "w") as handle:
            handle.write(text)
        figures = simulate(directory, header, path)
    except (BenchError, OSError) as error:
        print(f"gate noise: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(directory, "gate_noise.md"), "w") as handle:
        handle.write(table(rows))
    print(f"nf_max_db = {figures['nf_max_db']:.4f}")
    print(f"gain_min_db = {figures['gain_min_db']:.4f}")
    for device, value in ohms.items():
        print(f"rg_{device}_ohm = {value:.3f}")
    print(f"rg_budget_ratio = {max(ohms[device] / BUDGET_OHMS[device] for device in ohms):.3f}")
    print(f"fingers_inserted = {resistors}")
    print(cpu_report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
