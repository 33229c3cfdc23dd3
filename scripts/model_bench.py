"""Model bench: block runs give the real-number model its parameters, and the model is held to the transistors."""
import cmath
import math
import os
import re
import resource
import subprocess
import sys

from bench_common import BenchError, number, signoff_environment

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
MODEL = os.path.join(ROOT, "model", "ditan_model.sv")
TESTBENCH = os.path.join(ROOT, "model", "ditan_model_tb.sv")
SEQUENCER = os.path.join(ROOT, "rtl", "ditan_sequencer.sv")

FIT_HZ = 500e6
LOW_HZ = 1e6
NOISE_HZ = (100e6, 500e6, 860e6)
SOURCE_OHMS = 50.0
PAD_FARADS = 0.5e-12
COUPLING_FARADS = 1e-9
START_EDGES = 3
TIME_STEP_PS = 10.0
MIN_DELAY_S = 20e-12
EN_RISE_S = 170e-9
CLOCK_PERIOD_S = 40e-9
TONE_AGREEMENT_DB = 0.05
BIAS_LINES = ("cgn", "cgp", "csn", "csp", "sf", "tail")

VALUE = re.compile(r"^model_value\s+(\w+)\s+(\S+)\s*$")
COMPLEX = re.compile(r"^model_complex\s+(\w+)\s+(\S+)\s+(\S+)\s*$")
ERROR = re.compile(r"^\s*(vvp\s+)?(error|fatal)\b", re.IGNORECASE)


# READING

def read_values(text, expected):
    """The model_value and model_complex lines of a run, each name once, all expected names present."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            name, value = match.group(1), number(match.group(2), match.group(1))
        else:
            match = COMPLEX.match(line)
            if not match:
                continue
            name = match.group(1)
            value = complex(number(match.group(2), name), number(match.group(3), name))
        if name in values:
            raise BenchError(f"{name} is printed twice")
        values[name] = value
    missing = [name for name in expected if name not in values]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return values


def checked_values(run, returncode, output, expected):
    """The values of a run that exited cleanly and printed no error."""
    if returncode != 0:
        raise BenchError(f"{run} exited with {returncode}")
    errors = [line for line in output.splitlines() if ERROR.match(line)]
    if errors:
        raise BenchError(f"{run}: {errors[0].strip()}")
    return read_values(output, expected)


def sequencer_counts(text):
    """READY_CYCLES of the sequencer's RTL."""
    found = re.findall(r"parameter\s+int\s+READY_CYCLES\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise BenchError(f"READY_CYCLES found {len(found)} times in the sequencer")
    return int(found[0])


# FITS

def high_pass_corner(low, mid, low_hz=LOW_HZ):
    """First-order high-pass corner from |H| well below it and in the band; 0 when there is none."""
    ratio = abs(low) / abs(mid)
    if ratio >= 0.999:
        return 0.0
    return low_hz * math.sqrt(1.0 - ratio ** 2) / ratio


def high_pass(f, corner):
    if corner <= 0.0:
        return 1.0
    return 1j * f / corner / (1.0 + 1j * f / corner)


def zero_or_pole(ratio, f=FIT_HZ):
    """A zero (|ratio| > 1) or a pole (|ratio| < 1) for the magnitude of ratio at f, and the delay (s) for the rest of its phase."""
    magnitude = abs(ratio)
    if magnitude == 0.0:
        raise BenchError("transfer is zero at the fit frequency")
    if magnitude >= 1.0:
        x = math.sqrt(magnitude ** 2 - 1.0)
        zero, pole, factor_phase = (f / x if x > 1e-9 else 0.0), 0.0, math.atan(x)
    else:
        x = math.sqrt(1.0 / magnitude ** 2 - 1.0)
        zero, pole, factor_phase = 0.0, f / x, -math.atan(x)
    delay = (factor_phase - cmath.phase(ratio)) / (2 * math.pi * f)
    return zero, pole, delay


def midband_gain(mid):
    return math.copysign(abs(mid), mid.real)


def side_fit(mid, low, at_fit, gain=None, low_hz=LOW_HZ, f=FIT_HZ):
    """K HP(f) M(f) exp(-j 2 pi f tau): midband gain, low corner, then M and tau exact at f."""
    if gain is None:
        gain = midband_gain(mid)
    corner = high_pass_corner(low, mid, low_hz)
    zero, pole, delay = zero_or_pole(at_fit / (gain * high_pass(f, corner)), f)
    return gain, corner, zero, pole, delay


def buffer_fit(mid, low, at_fit, low_hz=LOW_HZ, f=FIT_HZ):
    """A HP(f) / (1 + jf/fp): gain and corner as for a side, pole from the phase at f."""
    corner = high_pass_corner(low, mid, low_hz)
    remainder = at_fit / high_pass(f, corner)
    if remainder.imag >= 0.0 or remainder.real <= 0.0:
        raise BenchError(f"buffer transfer {at_fit} at {f:g} Hz is not a low-pass")
    pole = -f * remainder.real / remainder.imag
    return abs(remainder) * math.sqrt(1.0 + (f / pole) ** 2), corner, pole


def shifted_delays(delays, shortest=MIN_DELAY_S):
    """Only the delay between the sides matters, so all move together until the shortest is shortest."""
    shift = shortest - min(delays.values())
    return {side: delay + shift for side, delay in delays.items()}


def three_terms(values, frequencies=NOISE_HZ, reference=FIT_HZ):
    """white, flicker and rising in white + flicker f0/f + rising (f/f0)^2 through three points."""
    rows = [[1.0, reference / f, (f / reference) ** 2] for f in frequencies]
    return solve3(rows, list(values))


def solve3(rows, right):
    matrix = [row[:] + [value] for row, value in zip(rows, right)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda r: abs(matrix[r][column]))
        if abs(matrix[pivot][column]) < 1e-30:
            raise BenchError("noise fit is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for r in range(3):
            if r != column:
                factor = matrix[r][column] / matrix[column][column]
                matrix[r] = [x - factor * y for x, y in zip(matrix[r], matrix[column])]
    return [matrix[r][3] / matrix[r][r] for r in range(3)]


def admittance_elements(admittance, f=FIT_HZ):
    """Conductance and capacitance of an admittance at f."""
    return admittance.real, admittance.imag / (2 * math.pi * f)


# RUNS

class Bench:
    def __init__(self, directory, header, netlist):
        self.directory = directory
        self.header = header
        self.netlist = netlist
        self.log = []

    def deck(self, name, params):
        """The template benches/model/NAME.sp with the corner, the cells and the parameters after its title."""
        with open(os.path.join(DECKS, name + ".sp")) as handle:
            title, body = handle.read().split("\n", 1)
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".param {key}={value:.9g}" for key, value in params.items()]
        for line in body.splitlines():
            include = re.match(r"^\.include\s+(\S+)\s*$", line)
            if include and not os.path.isabs(include.group(1)):
                line = f".include {os.path.join(ROOT, include.group(1))}"
            lines.append(line)
        path = os.path.join(self.directory, f"model_{name}.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def ngspice(self, name, params, expected):
        path = self.deck(name, params)
        result = subprocess.run(["ngspice", "-b", path], cwd=self.directory, capture_output=True, text=True)
        output = result.stdout + result.stderr
        with open(os.path.join(self.directory, f"model_{name}.log"), "w") as handle:
            handle.write(output)
        return checked_values(f"ngspice {name}", result.returncode, output, expected)

    def icarus(self, params_path, expected):
        executable = os.path.join(self.directory, "ditan_model.vvp")
        compile_run = subprocess.run(["iverilog", "-g2012", "-o", executable, MODEL, TESTBENCH],
                                     capture_output=True, text=True)
        if compile_run.returncode != 0:
            raise BenchError("iverilog: " + (compile_run.stderr.strip() or "failed"))
        result = subprocess.run(["vvp", "-n", executable, f"+ditan_model_params={params_path}"],
                                cwd=self.directory, capture_output=True, text=True)
        output = result.stdout + result.stderr
        with open(os.path.join(self.directory, "model_icarus.log"), "w") as handle:
            handle.write(output)
        return checked_values("model run", result.returncode, output, expected)


def model_parameters(buffer, core, ready_cycles):
    """The model's parameter file, name to value."""
    weight_b = buffer["gain_b"] / buffer["gain_a"]
    buffer_gain, buffer_low, buffer_pole = buffer_fit(buffer["gain_a_mid"], buffer["gain_a_low"], buffer["gain_a"])
    drain_gains = {drain: midband_gain(core[f"h_{drain}_mid"]) for drain in ("cgn", "cgp", "csn", "csp")}
    sides = {}
    for side, (first, second) in (("p", ("cgn", "cgp")), ("n", ("csn", "csp"))):
        summed = {point: core[f"h_{first}{point}"] + weight_b * core[f"h_{second}{point}"]
                  for point in ("", "_mid", "_low")}
        gain = drain_gains[first] + abs(weight_b) * drain_gains[second]
        sides[side] = side_fit(summed["_mid"], summed["_low"], summed[""], gain=gain)
    conductance, capacitance = admittance_elements(core["y_x"])
    core_excess = three_terms([core[f"core_excess_{int(f / 1e6)}m"] for f in NOISE_HZ])
    buffer_noise = three_terms([buffer[f"buffer_noise_{int(f / 1e6)}m"] for f in NOISE_HZ])
    params = {
        "start_edges": START_EDGES,
        "ready_cycles": ready_cycles,
        "time_step_ps": TIME_STEP_PS,
        "out_level": buffer["out_level"],
        "buffer_gain": buffer_gain,
        "buffer_pole_hz": buffer_pole,
        "buffer_low_hz": buffer_low,
        "weight_b": abs(weight_b),
        "input_conductance": conductance,
        "input_capacitance": capacitance,
        "pad_capacitance": PAD_FARADS,
        "coupling_capacitance": COUPLING_FARADS,
        "source_resistance": SOURCE_OHMS,
        "noise_frequency_hz": FIT_HZ,
    }
    delays = shifted_delays({side: fit[4] for side, fit in sides.items()})
    for drain, gain in drain_gains.items():
        params[f"drain_gain_{drain}"] = gain
    for side, (_, corner, zero, pole, _) in sides.items():
        params[f"core_zero_{side}_hz"] = zero
        params[f"core_pole_{side}_hz"] = pole
        params[f"core_low_{side}_hz"] = corner
        params[f"core_delay_{side}_ps"] = delays[side] * 1e12
    for prefix, terms in (("core_excess", core_excess), ("buffer_noise", buffer_noise)):
        for suffix, value in zip(("white", "flicker", "rising"), terms):
            params[f"{prefix}_{suffix}"] = value
    return params


def line_params(bias, lines):
    params = {}
    for line in lines:
        conductance, capacitance = admittance_elements(bias[f"y_{line}"])
        params[f"vb_{line}"] = bias[f"vb_{line}"]
        params[f"g_{line}"] = conductance
        params[f"c_{line}"] = capacitance
    return params


def buffer_load_params(buffer):
    """The pi of one buffer's inputs: shunt Y_aa + Y_ab at each input, -Y_ab between them."""
    shunt_g, shunt_c = admittance_elements(buffer["y_aa"] + buffer["y_ab"])
    series_g, series_c = admittance_elements(-buffer["y_ab"])
    return {"shunt_g": shunt_g, "shunt_c": shunt_c, "series_g": series_g, "series_c": series_c}


def report(corner, model, transistor, cpu_seconds):
    rows = [
        ("gain at 500 MHz", "dB", "gain_500m_db"),
        ("NF at 100 MHz", "dB", "nf_100m_db"),
        ("NF at 500 MHz", "dB", "nf_500m_db"),
        ("NF at 860 MHz", "dB", "nf_860m_db"),
        ("S11 worst, 50 to 860 MHz", "dB", "s11_max_db"),
        ("S11 at 500 MHz", "dB", "s11_500m_db"),
        ("ready after en", "ns", "ready_ns"),
    ]
    lines = [f"DITAN model against transistors at {corner}", "",
             f"{'figure':28s} {'model':>10s} {'transistors':>12s}  unit"]
    for label, unit, key in rows:
        lines.append(f"{label:28s} {model[key]:10.3f} {transistor[key]:12.3f}  {unit}")
    lines += ["", f"model gain at 500 MHz from a tone in time: {model['tone_gain_500m_db']:.3f} dB",
              f"CPU time of the bench: {cpu_seconds:.1f} s"]
    return "\n".join(lines) + "\n"


def main():
    environment = signoff_environment("model bench", ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if environment is None:
        return 2
    directory, header, netlist = environment
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    bench = Bench(directory, header, netlist)
    try:
        with open(SEQUENCER) as handle:
            ready_cycles = sequencer_counts(handle.read())

        # BLOCKS
        bias = bench.ngspice("bias", {},
                             [f"vb_{line}" for line in BIAS_LINES] + [f"y_{line}" for line in BIAS_LINES])
        buffer = bench.ngspice("buffer", line_params(bias, ("sf", "tail")),
                               ["out_level", "gain_a", "gain_b", "gain_a_mid", "gain_a_low", "y_aa", "y_ab"]
                               + [f"buffer_noise_{int(f / 1e6)}m" for f in NOISE_HZ])
        core_inputs = line_params(bias, ("cgn", "cgp", "csn", "csp"))
        core_inputs.update(buffer_load_params(buffer))
        core_inputs["weight_b"] = abs(buffer["gain_b"] / buffer["gain_a"])
        core = bench.ngspice("core", core_inputs,
                             ["y_x"] + [f"h_{drain}{point}" for drain in ("cgn", "cgp", "csn", "csp")
                                        for point in ("", "_mid", "_low")]
                             + [f"core_excess_{int(f / 1e6)}m" for f in NOISE_HZ])

        # MODEL
        params = model_parameters(buffer, core, ready_cycles)
        params_path = os.path.join(directory, "ditan_model.params")
        with open(params_path, "w") as handle:
            for key, value in params.items():
                handle.write(f"{key} {value:.9g}\n")
        model_keys = ["gain_500m_db", "tone_gain_500m_db", "nf_100m_db", "nf_500m_db", "nf_860m_db",
                      "s11_max_db", "s11_500m_db", "ready_ns"]
        model = bench.icarus(params_path, model_keys)
        if abs(model["tone_gain_500m_db"] - model["gain_500m_db"]) > TONE_AGREEMENT_DB:
            raise BenchError(f"the model's tone gain {model['tone_gain_500m_db']:.3f} dB and its gain function "
                             f"{model['gain_500m_db']:.3f} dB disagree")

        # TRANSISTORS
        transistor = bench.ngspice("analog", {}, ["gain_500m_db", "nf_100m_db", "nf_500m_db", "nf_860m_db",
                                                  "s11_max_db", "s11_500m_db"])
        stop_time = EN_RISE_S + (START_EDGES + ready_cycles + 2) * CLOCK_PERIOD_S
        transistor.update(bench.ngspice("sequencer", {"stop_time": stop_time}, ["ready_ns"]))
    except (BenchError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu_seconds = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    text = report(corner, model, transistor, cpu_seconds)
    with open(os.path.join(directory, "model.log"), "w") as handle:
        handle.write(text)
    sys.stdout.write(text)
    print(f"gain_error_db = {abs(model['gain_500m_db'] - transistor['gain_500m_db']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
