"""Split F - 1 of a .noise run into device groups."""
import argparse
import math
import os
import re
import sys
import tomllib

BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 50.0
FREQUENCIES = (100e6, 500e6, 860e6)

# First match wins; rsrc is the source itself and belongs to no group.
GROUPS = [
    ("CS nMOS", r"xdut\.xcore\.xcsn$"),
    ("CS pMOS", r"xdut\.xcore\.xcsp$"),
    ("CG devices", r"xdut\.xcore\.xcg[np]$"),
    ("R_CG", r"xdut\.xcore\.xrcg[np]\d+$"),
    ("R_CS", r"xdut\.xcore\.xrcs[np]\d+$"),
    ("followers", r"xdut\.xbuf_[pn]\.xfollow$"),
    ("tails", r"xdut\.xbuf_[pn]\.x(tail|degen_\d+)$"),
    ("bias", r"xdut\.x(bias|startup)\."),
    ("other", r""),
]
SOURCE = "rsrc"
PARTS = ("_thermal", "_1overf")

DECK = "benches/noise_breakdown.sp"
BENCH = "noise_breakdown"
CONFIG_KEYS = ("kind", "kit")


class BreakdownError(Exception):
    pass


# READING

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BreakdownError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "frequency":
        raise BreakdownError(f"{path}: first line is not a header starting with frequency")
    if not rows:
        raise BreakdownError(f"{path}: no data rows")
    # wrdata repeats the scale as a column of its own.
    columns = {}
    for name in header:
        columns.setdefault(name, [])
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise BreakdownError(f"{path}: line {number} has {len(row)} values for {len(header)} names")
        try:
            values = [float(value) for value in row]
        except ValueError as error:
            raise BreakdownError(f"{path}: line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise BreakdownError(f"{path}: line {number} holds nan or inf")
        seen = {}
        for name, value in zip(header, values):
            if name in seen:
                if seen[name] != value:
                    raise BreakdownError(f"{path}: line {number} has two values of {name}")
                continue
            seen[name] = value
            columns[name].append(value)
    return columns


def device_spectra(columns):
    """Each noisy element's total output spectrum, by instance path.

    A transistor's total is onoise.m.<path>.<model>, with its sources in further suffixes. A kit
    resistor is a subcircuit whose rbody and rhead elements are listed as onoise_r.<path>.rbody,
    with thermal and flicker parts in _thermal and _1overf. A plain element is onoise_<name>.
    """
    spectra = {}
    for name, values in columns.items():
        transistor = re.fullmatch(r"onoise\.m\.(.+)\.m?sky130_fd_pr__\w+", name)
        element = re.fullmatch(r"onoise_[a-z]\.(.+)\.([^.]+)", name)
        plain = re.fullmatch(r"onoise_([^.]+)", name)
        if transistor:
            path = transistor.group(1)
        elif element and not element.group(2).endswith(PARTS):
            path = element.group(1)
        elif plain and name != "onoise_spectrum" and not name.endswith(PARTS):
            path = plain.group(1)
        else:
            continue
        power = [value * value for value in values]
        if path in spectra:
            spectra[path] = [a + b for a, b in zip(spectra[path], power)]
        else:
            spectra[path] = power
    if not spectra:
        raise BreakdownError("no device spectra in the noise plot")
    return spectra


def group_of(path):
    for group, pattern in GROUPS:
        if re.search(pattern, path):
            return group
    raise BreakdownError(f"{path} matches no group")


# ARITHMETIC

def breakdown(columns, frequencies=FREQUENCIES):
    """F - 1 by group at each frequency, the source at 290 K, with the total and NF."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum", f"onoise_{SOURCE}"):
        if name not in columns:
            raise BreakdownError(f"{name} is missing from the noise plot")
    spectra = device_spectra(columns)
    spectra.pop(SOURCE)
    grid = columns["frequency"]
    result = {}
    for frequency in frequencies:
        index = min(range(len(grid)), key=lambda i: abs(grid[i] - frequency))
        if abs(grid[index] - frequency) > 1e-6 * frequency:
            raise BreakdownError(f"{frequency / 1e6:g} MHz is not on the noise grid")
        if columns["inoise_spectrum"][index] <= 0:
            raise BreakdownError(f"input noise is zero at {frequency / 1e6:g} MHz")
        gain_squared = (columns["onoise_spectrum"][index] / columns["inoise_spectrum"][index]) ** 2
        source_290 = 4 * BOLTZMANN * 290 * SOURCE_OHMS * gain_squared
        shares = {group: 0.0 for group, _ in GROUPS}
        for path, power in spectra.items():
            shares[group_of(path)] += power[index] / source_290
        total = sum(shares.values())

        # The devices must add up to the run's own total, or a vector was missed or counted twice.
        own_total = (columns["onoise_spectrum"][index] ** 2 - columns[f"onoise_{SOURCE}"][index] ** 2) / source_290
        if not math.isclose(total, own_total, rel_tol=1e-3, abs_tol=1e-6):
            raise BreakdownError(f"groups add to {total:.4f} at {frequency / 1e6:g} MHz against {own_total:.4f} in the run")
        result[frequency] = {"groups": shares, "total": total, "nf_db": 10 * math.log10(1 + total)}
    return result


def table(result, corner=""):
    frequencies = sorted(result)
    heading = [f"{frequency / 1e6:g} MHz" for frequency in frequencies]
    lines = []
    if corner:
        lines.append(f"F - 1 by group at {corner}")
        lines.append("")
    lines.append("| group | " + " | ".join(heading) + " |")
    lines.append("|---|" + "---|" * len(heading))
    for group, _ in GROUPS:
        values = " | ".join(f"{result[frequency]['groups'][group]:.3f}" for frequency in frequencies)
        lines.append(f"| {group} | {values} |")
    lines.append("| total | " + " | ".join(f"{result[frequency]['total']:.3f}" for frequency in frequencies) + " |")
    lines.append("| NF dB | " + " | ".join(f"{result[frequency]['nf_db']:.2f}" for frequency in frequencies) + " |")
    return "\n".join(lines)


def figures(result):
    for frequency in sorted(result):
        suffix = f"{frequency / 1e6:g}m"
        for group, _ in GROUPS:
            key = re.sub(r"\W+", "_", group).strip("_").lower()
            yield f"f1_{key}_{suffix}", result[frequency]["groups"][group]
        yield f"f1_total_{suffix}", result[frequency]["total"]


# CONFIGURATION

def write_config(corners_file, path, cells_file="signoff/ditan.toml"):
    """A configuration with the corners of corners_file, the cells of cells_file (so a drawn block
    keeps its layout) and the breakdown bench alone."""
    try:
        with open(corners_file, "rb") as handle:
            source = tomllib.load(handle)
        with open(cells_file, "rb") as handle:
            cells = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BreakdownError(f"cannot read {corners_file} or {cells_file}: {error}") from error
    if "library" not in cells:
        raise BreakdownError(f"{cells_file} has no [library]")
    corners = source.get("corner", [])
    if not corners:
        raise BreakdownError(f"{corners_file} lists no corners")
    lines = [f'kind = "{source.get("kind", "models")}"', f'kit = "{source.get("kit", "sky130")}"', ""]
    lines += ["[models]", 'no_liberty = "design runs only"', ""]
    for corner in corners:
        lines.append("[[corner]]")
        for key, value in corner.items():
            if isinstance(value, dict):
                inner = ", ".join(f"{name} = {toml_value(item)}" for name, item in value.items())
                lines.append(f"{key} = {{{inner}}}")
            else:
                lines.append(f"{key} = {toml_value(value)}")
        lines.append("")
    lines.append("[library]")
    lines += [f"{key} = {toml_value(value)}" for key, value in cells["library"].items()]
    lines.append("")
    for cell in cells.get("cell", []):
        lines.append("[[cell]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in cell.items()]
        lines.append("")
    lines += [
        "[[bench]]",
        f'name = "{BENCH}"',
        f'deck = "{DECK}"',
        'post = "python3 scripts/noise_breakdown.py post"',
    ]
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


# COMMANDS

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    config = commands.add_parser("config", help="write the configuration that runs the breakdown bench")
    config.add_argument("corners", help="TOML file whose [[corner]] tables are copied")
    config.add_argument("output")
    commands.add_parser("post", help="read the bench's record in SIGNOFF_DIR and print the figures")
    show = commands.add_parser("table", help="print the table of a record")
    show.add_argument("record")
    show.add_argument("--corner", default="")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "config":
            write_config(arguments.corners, arguments.output)
        elif arguments.command == "post":
            folder = os.environ.get("SIGNOFF_DIR", ".")
            corner = os.environ.get("SIGNOFF_CORNER", "")
            result = breakdown(read_table(os.path.join(folder, "noise_breakdown.txt")))
            with open(os.path.join(folder, "noise_breakdown.md"), "w") as handle:
                handle.write(table(result, corner) + "\n")
            for name, value in figures(result):
                print(f"{name} = {value:.4f}")
        else:
            print(table(breakdown(read_table(arguments.record)), arguments.corner))
    except BreakdownError as error:
        print(f"noise breakdown: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
