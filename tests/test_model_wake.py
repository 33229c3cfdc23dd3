import os
import re
import subprocess

import model_bench

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "tests", "cases", "ditan_model.params")


def run_wake(tmp_path, ready_cycles):
    # A 1 ns step keeps the signal path cheap, since only the wake is checked here.
    changes = {"ready_cycles": ready_cycles, "time_step_ps": 1000, "core_delay_p_ps": 1000, "core_delay_n_ps": 2000}
    with open(PARAMS) as handle:
        text = handle.read()
    for name, value in changes.items():
        text = re.sub(rf"^{name} .*$", f"{name} {value}", text, flags=re.MULTILINE)
    params = tmp_path / "ditan_model.params"
    params.write_text(text)
    executable = tmp_path / "wake.vvp"
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(executable),
                    os.path.join(cells, "primitives.v"), os.path.join(cells, "sky130_fd_sc_hd.v"),
                    os.path.join(ROOT, "model", "ditan_model.sv"), os.path.join(ROOT, "model", "ditan_model_wake_tb.sv"),
                    os.path.join(ROOT, "rtl", "ditan_sequencer.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(executable), f"+ditan_model_params={params}"],
                            capture_output=True, text=True, check=True)
    figures = dict(re.findall(r"^(wake_\w+) (\d+)$", result.stdout, flags=re.MULTILINE))
    return int(figures["wake_mismatches"]), int(figures["wake_ready_rises"])


def ready_cycles():
    with open(os.path.join(ROOT, "rtl", "ditan_sequencer.sv")) as handle:
        return model_bench.sequencer_counts(handle.read())


def test_model_ready_follows_the_rtl(tmp_path):
    mismatches, rises = run_wake(tmp_path, ready_cycles())
    assert rises >= 5
    assert mismatches == 0


def test_a_count_one_off_is_caught(tmp_path):
    mismatches, rises = run_wake(tmp_path, ready_cycles() + 1)
    assert mismatches > 0
