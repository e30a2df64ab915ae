#!/usr/bin/env python3
import argparse
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CODES = list(range(-4, 5))
SEARCH = 3
COLUMNS = ["cycle", "step", "phase", "lane", "pre", "post", "offset", "errors"]
FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9][0-9.]*(?:e[-+]?[0-9]+)?)$")


def suffix(code):
    return f"m{-code}" if code < 0 else (f"p{code}" if code > 0 else "0")


def read_figures(path):
    figures = {}
    try:
        with open(path) as stream:
            for line in stream:
                match = FIGURE.match(line.strip())
                if match:
                    figures[match.group(1)] = float(match.group(2))
    except OSError as error:
        sys.exit(f"plot_margin: {error}")
    return figures


def read_offsets(path):
    figures = read_figures(path)
    missing = [f"offset_mv_{suffix(c)}" for c in CODES if f"offset_mv_{suffix(c)}" not in figures]
    if missing:
        sys.exit(f"plot_margin: {path} has no {', '.join(missing)}")
    return np.array([figures[f"offset_mv_{suffix(c)}"] for c in CODES])


def read_trace(path):
    rows = []
    header = None
    try:
        stream = open(path)
    except OSError as error:
        sys.exit(f"plot_margin: {error}")
    with stream:
        for number, line in enumerate(stream, start=1):
            if line.startswith("#") or not line.strip():
                continue
            if header is None:
                header = line.split()
                if header != COLUMNS:
                    sys.exit(f"plot_margin: {path}:{number}: header is not {' '.join(COLUMNS)}")
                continue
            try:
                values = [float(word) for word in line.split()]
            except ValueError as error:
                sys.exit(f"plot_margin: {path}:{number}: {error}")
            if len(values) != len(COLUMNS):
                sys.exit(f"plot_margin: {path}:{number}: {len(values)} values, not {len(COLUMNS)}")
            rows.append(values)
    data = np.array(rows)
    if data.size == 0 or not np.any(data[:, 1] == SEARCH):
        sys.exit(f"plot_margin: {path} holds no FFE search points")
    return data


def error_map(data, lane):
    """Errors against offset code and phase at the lane's winning setting, by the search's own rule."""
    chosen = (data[:, 1] == SEARCH) & (data[:, 3] == lane)
    if not np.any(chosen):
        sys.exit(f"plot_margin: the trace has no search points of lane {lane}")
    points = data[chosen]
    best = None
    for pre, post in sorted({(int(p), int(q)) for p, q in points[:, 4:6]}):
        setting = points[(points[:, 4] == pre) & (points[:, 5] == post)]
        score = (int(np.sum(setting[:, 7] == 0)), -int(np.sum(setting[:, 7])))
        if best is None or score > best[0]:
            best = (score, pre, post, setting)
    _, pre, post, setting = best

    grid = np.full((len(CODES), 32), np.nan)
    for row in setting:
        grid[int(row[6]) - CODES[0], int(row[2])] = row[7]
    if np.isnan(grid).any():
        sys.exit(f"plot_margin: lane {lane} at pre {pre}, post {post} lacks some phase and offset points")
    return grid, pre, post


def main():
    parser = argparse.ArgumentParser(description="Offset against code from margin bench runs, beside the model's "
                                     "error map from training.")
    parser.add_argument("--run", action="append", required=True, metavar="LABEL=FILE",
                        help="figures printed by one margin bench run (its measure.txt or log), e.g. ss=FILE")
    parser.add_argument("--trace", help="trace of wphy_model byte --trace")
    parser.add_argument("--trace-label", default="", help="corner and run of the trace, for the title")
    parser.add_argument("--scale", help="LABEL of the run whose mV a code labels the map's offset axis")
    parser.add_argument("--lane", type=int, default=0)
    parser.add_argument("--source", default="", help="line naming the runs, printed under the plots")
    parser.add_argument("--output", default="doc/plots/margin_scan.png")
    args = parser.parse_args()

    runs = {}
    for item in args.run:
        label, _, path = item.partition("=")
        if not label or not path:
            sys.exit(f"plot_margin: --run takes LABEL=FILE, not '{item}'")
        runs[label] = read_offsets(path)
    if args.scale and args.scale not in runs:
        sys.exit(f"plot_margin: --scale {args.scale} names no --run")

    columns = 2 if args.trace else 1
    figure, axes = plt.subplots(1, columns, figsize=(5.2 * columns, 4.2), dpi=90, squeeze=False)

    # OFFSET AGAINST CODE
    scan = axes[0][0]
    for label, offsets in runs.items():
        scan.plot(CODES, offsets, marker="o", label=label)
    scan.axhline(120, color="grey", linestyle="--", linewidth=0.8, label="±120 mV")
    scan.axhline(-120, color="grey", linestyle="--", linewidth=0.8)
    scan.set_xticks(CODES)
    scan.set_xlabel("offset code")
    scan.set_ylabel("differential offset at the receiver pad (mV)")
    scan.set_title("Margin bench, transistors", fontsize=10)
    scan.grid(True, alpha=0.3)
    scan.legend(fontsize=8)

    # THE MODEL'S ERROR MAP FROM TRAINING
    if args.trace:
        grid, pre, post = error_map(read_trace(args.trace), args.lane)
        view = axes[0][1]
        image = view.imshow(np.log10(grid + 1), origin="lower", aspect="auto", cmap="magma_r",
                            extent=(-0.5, 31.5, CODES[0] - 0.5, CODES[-1] + 0.5))
        view.contour(np.arange(32), CODES, grid, levels=[0.5], colors="tab:green", linewidths=1.2)
        view.set_xlabel("phase code (31.25 ps)")
        view.set_ylabel("offset code")
        view.set_yticks(CODES)
        if args.scale:
            offsets = runs[args.scale]
            view.set_yticklabels([f"{c} ({o:.0f} mV)" for c, o in zip(CODES, offsets)], fontsize=7)
            view.set_ylabel(f"offset code (mV at the pad, {args.scale} bench)")
        view.set_title(f"Model training, lane {args.lane}, pre {pre}, post {post} of 12 {args.trace_label}".strip()
                       + "\nerrors a point, error-free inside the green line", fontsize=9)
        bar = figure.colorbar(image, ax=view)
        bar.set_label("log10(errors + 1)")

    if args.source:
        figure.text(0.01, 0.01, args.source, fontsize=7)
    figure.tight_layout(rect=(0, 0.04 if args.source else 0, 1, 1))
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
