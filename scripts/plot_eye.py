#!/usr/bin/env python3
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

UI = 500e-12


def read_wave(path):
    with open(path) as stream:
        names = stream.readline().split()
    for needed in ("time", "vdiff", "clk"):
        if needed not in names:
            sys.exit(f"plot_eye: {path} has no column {needed}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}


def clock_edges(time, clock, vdd):
    above = clock > vdd / 2
    crossings = np.nonzero(above[1:] != above[:-1])[0]
    edges = []
    for index in crossings:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = clock[index], clock[index + 1]
        edges.append(t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wave", help="lane.txt of a lane run")
    parser.add_argument("--output", default="doc/plots/lane_eye_tt.png")
    parser.add_argument("--skip-ns", type=float, default=12.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    wave = read_wave(args.wave)
    time, vdiff = wave["time"], wave["vdiff"]
    edges = clock_edges(time, wave["clk"], args.vdd)
    edges = edges[(edges > args.skip_ns * 1e-9) & (edges < time[-1] - UI)]
    if len(edges) < 20:
        sys.exit("plot_eye: too few sampler clock edges after the warm-up")

    offsets = np.linspace(-UI, UI, 401)
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for edge in edges:
        axes.plot(offsets * 1e12, np.interp(edge + offsets, time, vdiff) * 1e3, color="tab:blue", alpha=0.12, linewidth=0.8)
    axes.axvline(0, color="gray", linewidth=0.8)
    axes.axhline(0, color="gray", linewidth=0.8)
    axes.set_xlabel("time from sampler clock edge (ps)")
    axes.set_ylabel("differential voltage at sampler inputs (mV)")
    if args.title:
        axes.set_title(args.title)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    # A 64-colour palette keeps the committed PNG small.
    Image.open(args.output).convert("RGB").convert("P", palette=Image.ADAPTIVE, colors=64).save(args.output, optimize=True)


if __name__ == "__main__":
    main()
