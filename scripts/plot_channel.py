#!/usr/bin/env python3
import argparse
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = ["frequency", "long_re", "long_im", "short_re", "short_im",
           "fext1_re", "fext1_im", "fext3_re", "fext3_im"]


def newest_sweep():
    found = glob.glob("build/signoff/**/channel/**/sweep.dat", recursive=True)
    if not found:
        sys.exit("plot_channel: no sweep.dat under build/signoff; run the channel bench or name the file")
    return max(found, key=os.path.getmtime)


def read_sweep(path):
    with open(path) as stream:
        names = stream.readline().split()
    if names != COLUMNS:
        sys.exit(f"plot_channel: {path} has columns {names}, not those of the channel bench")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        sys.exit(f"plot_channel: {path} is truncated")
    return data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", nargs="?", help="sweep.dat written by benches/channel.sh")
    parser.add_argument("--output", default="doc/plots/channel_loss.png")
    args = parser.parse_args()

    path = args.sweep or newest_sweep()
    data = read_sweep(path)
    frequency = data[:, 0] / 1e9

    def db(column):
        index = COLUMNS.index(column + "_re")
        return 20 * np.log10(np.hypot(data[:, index], data[:, index + 1]))

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.semilogx(frequency, db("long"), label="Sdd21, long channel")
    axes.semilogx(frequency, db("short"), label="Sdd21, short channel")
    axes.semilogx(frequency, db("fext1"), "--", label="far-end crosstalk into DQ, pair 1")
    axes.semilogx(frequency, db("fext3"), ":", label="far-end crosstalk into DQ, pair 3")
    axes.axvline(1.0, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB, 100 ohm differential ports")
    axes.set_ylim(-60, 2)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
