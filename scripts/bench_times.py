#!/usr/bin/env python3
import argparse
import glob
import os
import re
import sys

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


def run_seconds(log_text):
    """Analysis CPU seconds of one ngspice run; each line counts up from the last reset."""
    values = [float(match.group(1)) for match in map(ANALYSIS_TIME.match, log_text.splitlines()) if match]
    if not values:
        raise ValueError("no analysis time in the log")
    return sum(values)


def bench_seconds(spec_folder):
    """{bench: (runs, seconds)} over every run folder of a sign-off output."""
    totals = {}
    for log in sorted(glob.glob(os.path.join(spec_folder, "*", "*", "run.log"))):
        bench = log.split(os.sep)[-3]
        with open(log) as handle:
            seconds = run_seconds(handle.read())
        runs, total = totals.get(bench, (0, 0.0))
        totals[bench] = (runs + 1, total + seconds)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the ngspice analysis CPU time of each bench of a sign-off run.")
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

    print(f"{'bench':<14} {'runs':>5} {'CPU s':>9}")
    for bench, (runs, seconds) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"{bench:<14} {runs:>5} {seconds:>9.1f}")
    print(f"{'all':<14} {sum(r for r, _ in totals.values()):>5} {sum(s for _, s in totals.values()):>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
