#!/usr/bin/env python3
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

SEARCH = 3
SCAN = 5
COLUMNS = ["cycle", "step", "phase", "lane", "pre", "post", "offset", "errors"]


def read_trace(path):
    keys = {}
    rows = []
    header = None
    with open(path) as stream:
        for number, line in enumerate(stream, start=1):
            if line.startswith("#"):
                parts = line[1:].split("=")
                if len(parts) == 2:
                    keys[parts[0].strip()] = float(parts[1])
                continue
            if not line.strip():
                continue
            if header is None:
                header = line.split()
                if header != COLUMNS:
                    sys.exit(f"plot_training: {path}:{number}: header is not {' '.join(COLUMNS)}")
                continue
            try:
                values = [float(word) for word in line.split()]
            except ValueError as error:
                sys.exit(f"plot_training: {path}:{number}: {error}")
            if len(values) != len(COLUMNS):
                sys.exit(f"plot_training: {path}:{number}: {len(values)} values, not {len(COLUMNS)}")
            rows.append(values)
    if not rows:
        sys.exit(f"plot_training: {path} holds no training points")
    return np.array(rows), keys


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trace", help="trace file of wphy_model byte --trace")
    parser.add_argument("--output", default="doc/plots/model_training_tt.png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    data, keys = read_trace(args.trace)
    step, phase, lane = data[:, 1], data[:, 2].astype(int), data[:, 3].astype(int)
    pre, post, errors = data[:, 4], data[:, 5], data[:, 7]
    lanes = sorted(set(lane))

    figure, (search, scan) = plt.subplots(2, 1, figsize=(10, 8), dpi=100)

    # ERROR-FREE POINTS OF EACH TAP SETTING
    settings = sorted({(p, q) for p, q, s in zip(pre, post, step) if s == SEARCH})
    if not settings:
        sys.exit(f"plot_training: {args.trace} holds no FFE search points")
    for l in lanes:
        counts = []
        for p, q in settings:
            chosen = (step == SEARCH) & (lane == l) & (pre == p) & (post == q)
            counts.append(int(np.sum(errors[chosen] == 0)))
        search.plot(range(len(settings)), counts, marker="o", markersize=3, label=f"lane {l}")
    search.set_xticks(range(len(settings)))
    search.set_xticklabels([f"{int(p)},{int(q)}" for p, q in settings], fontsize=7)
    search.set_xlabel("pre, post on the 12-segment data set")
    search.set_ylabel("error-free points of 288")
    search.legend(fontsize=7, ncol=4)
    search.grid(True, alpha=0.3)

    # PHASE RANGES AND THEIR OVERLAP
    grid = np.zeros((len(lanes) + 1, 32))
    for row, l in enumerate(lanes):
        chosen = (step == SCAN) & (lane == l)
        for code, count in zip(phase[chosen], errors[chosen]):
            grid[row, code] = 1.0 if count == 0 else 0.0
    grid[-1] = np.all(grid[:-1] > 0, axis=0)
    scan.imshow(grid, aspect="auto", cmap="RdYlGn", vmin=0, vmax=1, interpolation="nearest")
    scan.set_yticks(range(len(lanes) + 1))
    scan.set_yticklabels([f"lane {l}" for l in lanes] + ["overlap"])
    scan.set_xticks(range(0, 32, 2))
    scan.set_xlabel("phase code (31.25 ps), long-mode scan at the final taps; green is error-free")
    if "phase_code" in keys:
        scan.axvline(keys["phase_code"], color="black", linewidth=2)
        scan.text(keys["phase_code"] + 0.3, -0.6, f"trained {int(keys['phase_code'])}", fontsize=8)

    figure.suptitle(args.title or "Training by the logic on the model")
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
