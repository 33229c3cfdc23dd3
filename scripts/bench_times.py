#!/usr/bin/env python3
import argparse
import glob
import os
import re
import sys

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")
# Command benches report their own CPU time, as "N s CPU" or "CPU time...: N s".
COMMAND_TIME = re.compile(r"([0-9.]+) s CPU\b|CPU time[^:]*:\s*([0-9.]+) s\b")


def run_seconds(log_text):
    """Analysis CPU seconds of one ngspice run; each line counts up from the last reset."""
    values = [float(match.group(1)) for match in map(ANALYSIS_TIME.match, log_text.splitlines()) if match]
    if not values:
        raise ValueError("no analysis time in the log")
    return sum(values)


def command_seconds(log_text):
    """CPU seconds that a command bench reports for its steps."""
    values = [float(first or second) for first, second in COMMAND_TIME.findall(log_text)]
    if not values:
        raise ValueError("no CPU time in the command log")
    return sum(values)


def bench_seconds(spec_folder):
    """{bench: (runs, seconds)} over every run folder of a sign-off output."""
    totals = {}
    logs = glob.glob(os.path.join(spec_folder, "*", "*", "run.log"))
    logs += glob.glob(os.path.join(spec_folder, "*", "*", "command.log"))
    for log in sorted(logs):
        bench = log.split(os.sep)[-3]
        with open(log) as handle:
            text = handle.read()
        try:
            seconds = command_seconds(text) if log.endswith("command.log") else run_seconds(text)
        except ValueError as error:
            raise ValueError(f"{log}: {error}") from None
        runs, total = totals.get(bench, (0, 0.0))
        totals[bench] = (runs + 1, total + seconds)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the CPU time of each bench of a sign-off run: ngspice analysis "
                                     "time for decks, the reported time for command benches.")
    parser.add_argument("config", help="signoff/NAME.toml")
    args = parser.parse_args(argv)

    name = os.path.splitext(os.path.basename(args.config))[0]
    spec_folder = os.path.join("build", "signoff", name, "spec")
    if not os.path.isdir(spec_folder):
        print(f"bench_times: {spec_folder} does not exist", file=sys.stderr)
        return 1
    try:
        totals = bench_seconds(spec_folder)
    except (OSError, ValueError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    if not totals:
        print(f"bench_times: no runs under {spec_folder}", file=sys.stderr)
        return 1

    print(f"{'bench':<16} {'runs':>5} {'CPU s':>9}")
    for bench, (runs, seconds) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"{bench:<16} {runs:>5} {seconds:>9.1f}")
    print(f"{'all':<16} {sum(r for r, _ in totals.values()):>5} {sum(s for _, s in totals.values()):>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
