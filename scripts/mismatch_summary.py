#!/usr/bin/env python3
import argparse
import glob
import math
import os
import re
import sys

FIGURE = "imbalance_signed_db"
LINE = re.compile(r"^" + FIGURE + r"\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


def sample_value(log_text):
    """The signed imbalance that one run printed; a run without exactly one such line fails."""
    values = []
    for line in log_text.splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError as error:
                raise ValueError(f"unparsed figure line: {line.strip()}") from error
    if len(values) != 1:
        raise ValueError(f"expected one {FIGURE} line, found {len(values)}")
    if not math.isfinite(values[0]):
        raise ValueError(f"{FIGURE} is not finite")
    return values[0]


def corner_samples(bench_folder):
    """{corner: [signed imbalance of each sample]} from the run folders of one bench."""
    samples = {}
    for folder in sorted(glob.glob(os.path.join(bench_folder, "*_sample_*"))):
        match = SAMPLE_FOLDER.match(os.path.basename(folder))
        if not match:
            raise ValueError(f"unexpected run folder {folder}")
        with open(os.path.join(folder, "run.log")) as handle:
            value = sample_value(handle.read())
        samples.setdefault(match.group(1), []).append(value)
    return samples


def statistics(values):
    """Mean and sample sigma of the signed imbalance, the worst magnitude, and |mean| + 3 sigma."""
    if len(values) < 2:
        raise ValueError("statistics need two samples or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(values, key=abs)
    return {"samples": len(values), "mean": mean, "sigma": sigma, "worst": worst, "bound": abs(mean) + 3 * sigma}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mean, sigma and worst of the signed output imbalance over mismatch samples.")
    parser.add_argument("bench_folder", help="the balance bench's folder of a signoff sim run, for example build/mismatch/spec/balance")
    args = parser.parse_args(argv)
    try:
        samples = corner_samples(args.bench_folder)
        if not samples:
            raise ValueError(f"no sample folders under {args.bench_folder}")
        rows = {corner: statistics(values) for corner, values in samples.items()}
    except (OSError, ValueError) as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':<10} {'samples':>7} {'mean dB':>8} {'sigma dB':>9} {'worst dB':>9} {'|mean|+3 sigma':>15}")
    for corner, row in rows.items():
        print(f"{corner:<10} {row['samples']:>7} {row['mean']:>8.3f} {row['sigma']:>9.3f} {row['worst']:>9.3f} {row['bound']:>15.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
