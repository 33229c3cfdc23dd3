import json
import math
import os
import re
import subprocess
import sys

from bench_common import BenchError, cpu_report, number, signoff_environment
from netlist_fingers import find_fingers, logical_lines, subcircuit_span

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "ditan_core.gds")
RECORD = os.path.join(ROOT, "build", "layout", "ditan_core.em")
TECH_LEF = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")

CELL = "ditan_core"
CORE_PATH = "xdut.xcore"  # ditan_analog as benches/include/analog.spice places it
# The LEF rates average current at a junction temperature of 90 C. Black's equation with a current
# exponent of 2 and an activation energy near 0.9 eV keeps the lifetime at 105 C with 0.55 of it.
DERATE = 0.55
# A branch under this has no bias, so every path would read as far inside its rating. Awake the
# smallest branch, the CG stack, carries about 0.5 mA at ss_cold and 1.4 mA at ff_hot.
AWAKE_MA = 0.1

BRANCHES = {
    "cgn": ("nfet_01v8_lvt", "vb_cgn", "d_cgn"),  # CG stack current
    "csn": ("nfet_01v8_lvt", "gate_csn", "d_csn"),
    "csp": ("pfet_01v8", "gate_csp", "d_csp"),
}
LAYERS = {
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20),
}
KINDS = {"cuts": "CUT", "width": "ROUTING"}

FINGER = re.compile(r"^em_finger\s+(\w+)\s+(\S+)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class Path:
    def __init__(self, fields, where):
        if len(fields) != 9:
            raise BenchError(f"{where}: {len(fields)} fields, expected 9 (path branches share layer kind x1 y1 x2 y2)")
        self.name = fields[0]
        self.branches = tuple(fields[1].split("+"))
        for branch in self.branches:
            if branch not in BRANCHES:
                raise BenchError(f"{where}: unknown branch {branch!r}")
        if len(set(self.branches)) != len(self.branches):
            raise BenchError(f"{where}: a branch is named twice in {fields[1]}")
        self.share = number(fields[2], f"{where} share")
        if not 0.0 < self.share <= 1.0:
            raise BenchError(f"{where}: share {self.share:g} is not in (0, 1]")
        self.layer = fields[3]
        if self.layer not in LAYERS:
            raise BenchError(f"{where}: unknown layer {self.layer!r}")
        self.kind = fields[4]
        if self.kind not in KINDS:
            raise BenchError(f"{where}: kind {self.kind!r} is neither cuts nor width")
        x1, y1, x2, y2 = (number(value, f"{where} coordinate") for value in fields[5:9])
        self.box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if self.box[0] == self.box[2] or self.box[1] == self.box[3]:
            raise BenchError(f"{where}: empty box")
        if self.kind == "width" and self.box[2] - self.box[0] == self.box[3] - self.box[1]:
            raise BenchError(f"{where}: a width probe needs a long side")


# RECORDS

def read_paths(text, where):
    paths = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        path = Path(line.split(), f"{where} line {line_number}")
        if any(other.name == path.name for other in paths):
            raise BenchError(f"{where}: path {path.name} is listed twice")
        paths.append(path)
    if not paths:
        raise BenchError(f"{where}: no paths")
    return paths


def read_ratings(text):
    """DCCURRENTDENSITY AVERAGE of every layer of a tech LEF: layer to (TYPE, rating)."""
    ratings = {}
    layer = kind = None
    for line in text.splitlines():
        words = line.split("#")[0].replace(";", " ").split()
        if not words:
            continue
        if words[0] == "LAYER" and len(words) == 2 and layer is None:
            layer, kind = words[1], None
        elif words[0] == "END" and len(words) == 2 and words[1] == layer:
            layer = None
        elif layer is not None and words[0] == "TYPE" and len(words) == 2:
            kind = words[1]
        elif layer is not None and words[:2] == ["DCCURRENTDENSITY", "AVERAGE"]:
            if len(words) != 3:
                raise BenchError(f"tech LEF: {layer}: a current density table is not read")
            ratings[layer] = (kind, number(words[2], f"tech LEF {layer} current density"))
    return ratings


def capacity(path, amount, ratings):
    """Rated current (mA) at 105 C of a path that has this many cuts or this width (um)."""
    if path.layer not in ratings:
        raise BenchError(f"the tech LEF gives no current rating for {path.layer}")
    kind, rating = ratings[path.layer]
    if kind != KINDS[path.kind]:
        raise BenchError(f"{path.name}: {path.layer} is a {kind} layer, not measured by {path.kind}")
    return amount * rating * DERATE


# GDS

def covered_length(intervals):
    total = 0.0
    end = -math.inf
    for start, stop in sorted(intervals):
        if stop > end:
            total += stop - max(start, end)
            end = stop
    return total


def measure_gds(gds, paths):
    """Cut count or wire width (um) under each path's box, by path name."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(CELL)
    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise BenchError(f"{gds}: no cell {CELL} and {len(tops)} top cells")
        top = tops[0]
    regions = {}
    amounts = {}
    for path in paths:
        if path.layer not in regions:
            index = layout.find_layer(*LAYERS[path.layer])
            regions[path.layer] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        probe = db.Region(db.DBox(*path.box).to_itype(layout.dbu))
        if path.kind == "cuts":
            amount = float(regions[path.layer].inside(probe).count())
        else:
            along_x = path.box[2] - path.box[0] > path.box[3] - path.box[1]
            intervals = []
            for polygon in (regions[path.layer] & probe).each():
                box = polygon.bbox()
                intervals.append((box.left, box.right) if along_x else (box.bottom, box.top))
            amount = covered_length(intervals) * layout.dbu
        if amount <= 0:
            raise BenchError(f"{path.name}: no {path.layer} shape under the probe {path.box}")
        amounts[path.name] = amount
    return amounts


def measure(gds, record_path, paths):
    """measure_gds here, or in $PYTHON_EXE where this interpreter has no klayout module."""
    try:
        import klayout.db  # noqa: F401
    except ImportError:
        executable = os.environ.get("PYTHON_EXE")
        if not executable:
            raise BenchError("no klayout module and PYTHON_EXE is not set") from None
        result = subprocess.run([executable, os.path.abspath(__file__), "measure", gds, record_path],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"GDS measure in {executable}: {result.stderr.strip() or 'failed'}")
        return json.loads(result.stdout)
    return measure_gds(gds, paths)


# CURRENTS

def branch_fingers(text):
    """Instance names of each branch's finger devices in the core, with their model."""
    lines = logical_lines(text)
    span = subcircuit_span(lines, CELL)
    fingers = {}
    for branch, (model, gate, drain) in BRANCHES.items():
        found = find_fingers(lines, span, model, gate, drain)
        if not found:
            raise BenchError(f"branch {branch}: no {model} with gate {gate} and drain {drain} in {CELL}")
        fingers[branch] = [(instance.name, instance.model) for _, instance in found]
    return fingers


def current_deck(header, netlist, fingers):
    lines = ["* DITAN branch currents of the core, ditan_analog awake",
             f".include {header}",
             f".include {netlist}",
             "vsrc src 0 dc 0 ac 1",
             "rsrc src ext 50",
             f".include {os.path.join(ROOT, 'benches', 'include', 'pin.spice')}",
             f".include {os.path.join(ROOT, 'benches', 'include', 'awake.spice')}",
             "",
             ".control",
             "set num_threads=1",
             "op"]
    for branch, devices in fingers.items():
        for k, (name, model) in enumerate(devices):
            vector = f"f_{branch}_{k}"
            lines.append(f"let {vector} = @m.{CORE_PATH}.{name}.m{model}[id]".lower())
            lines.append(f'echo "em_finger {branch} $&{vector}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def branch_currents(output, fingers):
    """Sum of each branch's finger drain currents, in mA.

    The kit's [id] is read with the same sign for fingers whose drain and source the extraction
    swapped, so every finger of a branch must carry current the same way."""
    values = {branch: [] for branch in fingers}
    for line in output.splitlines():
        if ERROR.match(line):
            raise BenchError(f"ngspice: {line.strip()}")
        match = FINGER.match(line)
        if match:
            branch = match.group(1)
            if branch not in values:
                raise BenchError(f"current printed for unknown branch {branch}")
            values[branch].append(number(match.group(2), f"finger current of {branch}"))
    currents = {}
    for branch, devices in fingers.items():
        if len(values[branch]) != len(devices):
            raise BenchError(f"branch {branch}: {len(values[branch])} finger currents for {len(devices)} fingers")
        total = sum(values[branch])
        if total == 0 or any(value * total <= 0 for value in values[branch]):
            raise BenchError(f"branch {branch}: fingers carry no current or carry it both ways")
        currents[branch] = abs(total) * 1e3
        if currents[branch] < AWAKE_MA:
            raise BenchError(f"branch {branch} carries {currents[branch]:.3g} mA, so the circuit is not awake")
    return currents


# PATHS

def path_rows(paths, amounts, currents, ratings):
    """(path, layer, current mA, capacity mA, rated over actual) for every path."""
    rows = []
    for path in paths:
        current = path.share * sum(currents[branch] for branch in path.branches)
        rated = capacity(path, amounts[path.name], ratings)
        ratio = rated / current
        if not math.isfinite(ratio):
            raise BenchError(f"{path.name}: ratio {ratio} is not finite")
        rows.append((path.name, path.layer, current, rated, ratio))
    return rows


def worst_ratio(rows):
    return min(row[4] for row in rows)


def table(rows):
    lines = ["| path | layer | current (mA) | capacity (mA) | ratio |", "|---|---|---|---|---|"]
    for name, layer, current, rated, ratio in rows:
        lines.append(f"| {name} | {layer} | {current:.3f} | {rated:.3f} | {ratio:.3f} |")
    return "\n".join(lines) + "\n"


def load(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError as error:
        raise BenchError(f"no {what} {os.path.relpath(path, ROOT)}") from error


def main():
    environment = signoff_environment("em check", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"))
    if environment is None:
        return 2
    directory, header, netlist, pdk = environment
    try:
        ratings = read_ratings(load(os.path.join(pdk, TECH_LEF), "tech LEF"))
        paths = read_paths(load(RECORD, "current-path record"), os.path.relpath(RECORD, ROOT))
        if not os.path.exists(GDS):
            raise BenchError(f"no layout {os.path.relpath(GDS, ROOT)}")
        amounts = measure(GDS, RECORD, paths)

        fingers = branch_fingers(load(netlist, "netlist"))
        deck = os.path.join(directory, "em_currents.sp")
        with open(deck, "w") as handle:
            handle.write(current_deck(header, netlist, fingers))
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, capture_output=True, text=True)
        output = result.stdout + result.stderr
        with open(os.path.join(directory, "em_currents.log"), "w") as handle:
            handle.write(output)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited with {result.returncode}")
        currents = branch_currents(output, fingers)
        rows = path_rows(paths, amounts, currents, ratings)
    except (BenchError, OSError) as error:
        print(f"em check: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(directory, "em_table.md"), "w") as handle:
        handle.write(table(rows))
    print(f"em_ratio_min = {worst_ratio(rows):.4f}")
    for branch in BRANCHES:
        print(f"i_{branch}_ma = {currents[branch]:.4f}")
    print(f"em_paths = {len(rows)}")
    print(cpu_report())
    return 0


def measure_main(gds, record_path):
    try:
        with open(record_path) as handle:
            paths = read_paths(handle.read(), record_path)
        print(json.dumps(measure_gds(gds, paths)))
    except (BenchError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "measure":
        sys.exit(measure_main(sys.argv[2], sys.argv[3]))
    sys.exit(main())
