#!/usr/bin/env python3
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_bathtub(path):
    keys = {}
    with open(path) as stream:
        lines = stream.readlines()
    body = []
    for line in lines:
        if line.startswith("#"):
            parts = line[1:].split("=")
            if len(parts) == 2:
                keys[parts[0].strip()] = float(parts[1])
        elif line.strip():
            body.append(line)
    if len(body) < 3:
        sys.exit(f"plot_bathtub: {path} holds no bathtub rows")
    names = body[0].split()
    if names[0] != "offset_ui" or len(names) < 3:
        sys.exit(f"plot_bathtub: {path} does not start with offset_ui and BER columns")
    try:
        data = np.array([[float(word) for word in line.split()] for line in body[1:]])
    except ValueError as error:
        sys.exit(f"plot_bathtub: {path}: {error}")
    if data.shape[1] != len(names):
        sys.exit(f"plot_bathtub: {path} has rows that do not match its header")
    return names, data, keys


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bathtub", help="bathtub file of wphy_model byte --bathtub")
    parser.add_argument("--output", default="doc/plots/model_bathtub_tt.png")
    parser.add_argument("--target", type=float, default=1e-12)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    names, data, keys = read_bathtub(args.bathtub)
    offset = data[:, 0]
    figure, axes = plt.subplots(figsize=(9, 5.5), dpi=100)
    colours = plt.cm.tab10(np.linspace(0, 1, 10))
    for index, name in enumerate(names[1:], start=1):
        lane = int(name.split("_")[1])
        odd = name.endswith("_odd")
        ber = np.clip(data[:, index], 1e-30, 1)
        axes.semilogy(offset, ber, color=colours[lane % 10], linestyle="--" if odd else "-", linewidth=1.2,
                      label=f"lane {lane} {'odd' if odd else 'even'}")
    axes.axhline(args.target, color="black", linewidth=0.8)
    axes.axvline(0, color="gray", linewidth=0.8)
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("offset from the sampling instant (UI)")
    axes.set_ylabel("bit-error ratio, estimate")
    title = args.title or "Model bathtubs at the trained phase"
    if "timing_margin_ui" in keys:
        title += f", timing margin {keys['timing_margin_ui']:.3f} UI at {args.target:g}"
    axes.set_title(title)
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=7, ncol=4, loc="lower center")
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
