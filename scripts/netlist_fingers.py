import re

from bench_common import BenchError

KIT_PREFIX = "sky130_fd_pr__"


# NETLIST

def logical_lines(text):
    """The netlist's lines with every + continuation joined to the line it continues."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def strip_comment(line):
    return re.split(r"\s[$;]", line, maxsplit=1)[0]


def subcircuit_span(lines, cell):
    """First and last line index of the body of .subckt CELL."""
    spans = []
    start = None
    for index, line in enumerate(lines):
        words = strip_comment(line).split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            start = index + 1
        elif keyword == ".ends" and start is not None:
            spans.append((start, index))
            start = None
    if start is not None:
        raise BenchError(f"subcircuit {cell} has no .ends")
    if not spans:
        raise BenchError(f"no subcircuit {cell} in the netlist")
    if len(spans) > 1:
        raise BenchError(f"{cell} is defined {len(spans)} times in the netlist")
    return spans[0]


class Instance:
    """A subcircuit call: name, nodes, model and key=value parameters."""

    def __init__(self, line):
        words = strip_comment(line).split()
        positional = []
        for word in words:
            if "=" in word:
                break
            positional.append(word)
        self.name = positional[0]
        self.model = positional[-1] if len(positional) > 1 else ""
        self.nodes = positional[1:-1]
        self.params = words[len(positional):]

    def param(self, key):
        for word in self.params:
            name, _, value = word.partition("=")
            if name.lower() == key.lower():
                return value
        return None

    def text(self):
        return " ".join([self.name] + self.nodes + [self.model] + self.params)


def same_model(found, wanted):
    found = found.lower()
    wanted = wanted.lower()
    return found == wanted or found == KIT_PREFIX + wanted


def find_fingers(lines, span, model, gate, drain):
    """(index, Instance) of every MOS in the span with this model, gate net and drain net.

    Extraction may swap drain and source, so the drain net is matched on either diffusion terminal."""
    found = []
    first, last = span
    for index in range(first, last):
        words = strip_comment(lines[index]).split()
        if not words or not words[0].lower().startswith("x"):
            continue
        instance = Instance(lines[index])
        if len(instance.nodes) != 4 or not same_model(instance.model, model):
            continue
        diffusion = (instance.nodes[0], instance.nodes[2])
        if instance.nodes[1] == gate and drain in diffusion:
            found.append((index, instance))
    return found

