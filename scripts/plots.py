import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "#1f4e9c", "ss_cold": "#2a9d8f", "ss_hot": "#c0392b", "ff_hot": "#8e6c00"}


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        sys.exit(f"missing curve: {path}")
    with open(path) as handle:
        names = handle.readline().split()
        columns = [[] for _ in names]
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                sys.exit(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
            for column, field in zip(columns, fields):
                column.append(float(field))
    if not columns or not columns[0]:
        sys.exit(f"empty curve: {path}")
    return dict(zip(names, columns))


def curve(run, bench, corner, name):
    data = read_columns(os.path.join(run, "spec", bench, corner, f"{bench}_curve.txt"))
    return [f / 1e6 for f in data["frequency"]], data[name]


def worst(run, bench, name, pick):
    """Corner whose curve reaches the extreme that the row judges."""
    extremes = {corner: pick(curve(run, bench, corner, name)[1]) for corner in CORNERS}
    return (max if pick is max else min)(extremes, key=extremes.get)


def footer(figure, label):
    figure.text(0.01, 0.01, label, fontsize=7, color="#555555", ha="left", va="bottom")


# GAIN AND NOISE FIGURE
def plot_gain_noise(run, out, label):
    gain_corner = worst(run, "gain", "gain_db", min)
    noise_corner = worst(run, "noise", "nf_db", max)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)

    for corner in dict.fromkeys(["tt", gain_corner]):
        frequency, gain = curve(run, "gain", corner, "gain_db")
        top.plot(frequency, gain, color=COLOURS[corner], label=corner)
    top.axhline(12, color="#888888", linestyle="--", linewidth=0.8, label="limit")
    top.set_ylabel("gain, rf_in to out_p - out_n (dB)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)

    for corner in dict.fromkeys(["tt", noise_corner]):
        frequency, noise = curve(run, "noise", corner, "nf_db")
        bottom.plot(frequency, noise, color=COLOURS[corner], label=corner)
    bottom.axhline(5, color="#888888", linestyle="--", linewidth=0.8, label="limit")
    bottom.set_ylabel("noise figure at 290 K (dB)")
    bottom.set_xlabel("frequency (MHz)")
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)

    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, label)
    figure.savefig(os.path.join(out, "gain_noise.png"), dpi=110)
    plt.close(figure)


# INPUT MATCH
def plot_match(run, out, label):
    match_corner = worst(run, "match", "s11_db", max)
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner in dict.fromkeys(["tt", match_corner]):
        frequency, s11 = curve(run, "match", corner, "s11_db")
        axes.plot(frequency, s11, color=COLOURS[corner], label=corner)
    axes.axhline(-7, color="#888888", linestyle="--", linewidth=0.8, label="limit")
    axes.set_ylabel("S11 behind the 1 nF (dB)")
    axes.set_xlabel("frequency (MHz)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, label)
    figure.savefig(os.path.join(out, "match.png"), dpi=110)
    plt.close(figure)


# WAKE
def plot_wake(run, out, label, corner):
    data = read_columns(os.path.join(run, "spec", "wake", corner, "wake_x0.txt"))
    time = [t * 1e9 for t in data["time"]]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)

    top.plot(time, data["v(en)"], color="#555555", label="en")
    top.plot(time, data["v(ready)"], color="#1f4e9c", label="ready")
    top.plot(time, data["v(rf_in)"], color="#c0392b", label="rf_in (X)")
    top.set_ylabel("V")
    top.legend(fontsize=8, loc="center right")
    top.grid(alpha=0.3)

    bottom.plot(time, data["v(out_p)"], color="#2a9d8f", linewidth=0.5, label="out_p")
    bottom.plot(time, data["v(out_n)"], color="#8e6c00", linewidth=0.5, label="out_n")
    bottom.set_ylabel("V")
    bottom.set_xlabel(f"time (ns), {corner}, 1 nF from 0 V, -40 dBm at 500 MHz")
    bottom.legend(fontsize=8, loc="lower right")
    bottom.grid(alpha=0.3)

    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, label)
    figure.savefig(os.path.join(out, "wake.png"), dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the folders of a signoff run.")
    parser.add_argument("run", help="signoff output folder, such as build/signoff/ditan")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--label", required=True, help="names the run under each plot")
    parser.add_argument("--wake-corner", default="tt")
    args = parser.parse_args(argv)

    os.makedirs(args.out, exist_ok=True)
    plot_gain_noise(args.run, args.out, args.label)
    plot_match(args.run, args.out, args.label)
    plot_wake(args.run, args.out, args.label, args.wake_corner)


if __name__ == "__main__":
    main()
