#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys


class ReportError(Exception):
    pass


# ROUTE METRICS
# The router's metrics file holds the antenna counts twice, once from the repair loop and once from
# the last check, so the later value of a repeated key wins.
def route_counts(path):
    try:
        with open(path) as handle:
            pairs = json.load(handle, object_pairs_hook=list)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg}, line {error.lineno})")
    if not isinstance(pairs, list):
        raise ReportError(f"{path}: not a metrics object")
    metrics = dict(pairs)

    def count(key):
        if key not in metrics:
            raise ReportError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        return value

    route = count("detailedroute__route__drc_errors")
    antenna = max(count("detailedroute__antenna__violating__nets"),
                  count("detailedroute__antenna__violating__pins"))
    return route, antenna


# TIMING REPORT OF ONE CORNER
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
LIBERTY = re.compile(r"^liberty (\S+)$")


def corner_slacks(path, kit_corner):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    found = {}
    liberty = None
    for number, line in enumerate(lines, 1):
        line = line.strip()
        match = LIBERTY.match(line)
        if match:
            if liberty is not None:
                raise ReportError(f"{path}:{number}: a second liberty line")
            liberty = match.group(1)
            continue
        if not line.startswith("worst slack"):
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"{path}:{number}: unreadable slack line '{line}'")
        side, text = match.groups()
        if side in found:
            raise ReportError(f"{path}:{number}: a second worst slack {side}")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: slack '{text}' is not a number")
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: slack '{text}' is not finite, so nothing was timed")
        found[side] = value
    if liberty is None:
        raise ReportError(f"{path}: no liberty line")
    if f"__{kit_corner}_" not in liberty:
        raise ReportError(f"{path}: timed with {liberty}, not an {kit_corner} Liberty")
    for side in ("max", "min"):
        if side not in found:
            raise ReportError(f"{path}: no worst slack {side}")
    return found["max"], found["min"]


# DERATE IN THE FINAL SDC
# A factor without -cell_delay or -net_delay derates both, and one without -clock, -data, -rise or
# -fall covers both of each. Every combination must be derated early and late, and the figure is the
# smallest derate anywhere, instance derates included.
KINDS = ("cell_delay", "net_delay")
PATHS = ("clock", "data")
EDGES = ("rise", "fall")


def derate_percent(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}")
    global_percent = {}
    object_percents = []
    for number, line in enumerate(lines, 1):
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()[1:]
        objects = [i for i, word in enumerate(words) if word.startswith("[")]
        if objects:
            words = words[:objects[0]]
        side = None
        kinds, paths, edges = set(), set(), set()
        check = False
        factors = []
        for word in words:
            if word in ("-early", "-late"):
                if side is not None:
                    raise ReportError(f"{path}:{number}: both -early and -late")
                side = word[1:]
            elif word[1:] in KINDS:
                kinds.add(word[1:])
            elif word == "-cell_check":
                check = True
            elif word[1:] in PATHS:
                paths.add(word[1:])
            elif word[1:] in EDGES:
                edges.add(word[1:])
            else:
                try:
                    factors.append(float(word))
                except ValueError:
                    raise ReportError(f"{path}:{number}: unreadable derate word '{word}'")
        if side is None:
            raise ReportError(f"{path}:{number}: derate without -early or -late")
        if len(factors) != 1 or not math.isfinite(factors[0]):
            raise ReportError(f"{path}:{number}: derate without exactly one factor")
        if check and not kinds:
            continue
        percent = 100 * ((1 - factors[0]) if side == "early" else (factors[0] - 1))
        if objects:
            object_percents.append(percent)
            continue
        for kind in kinds or KINDS:
            for route in paths or PATHS:
                for edge in edges or EDGES:
                    global_percent[(side, kind, route, edge)] = percent
    percents = list(object_percents)
    for side in ("early", "late"):
        for kind in KINDS:
            for route in PATHS:
                for edge in EDGES:
                    percents.append(global_percent.get((side, kind, route, edge), 0.0))
    return min(percents)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Figures of a routed wphy_byte from the flow's route metrics, its final SDC and the "
                    "timing report of each corner")
    parser.add_argument("--route", required=True, help="metrics of the detailed route stage (JSON)")
    parser.add_argument("--slow", required=True, help="timing report with the slow Liberty alone")
    parser.add_argument("--fast", required=True, help="timing report with the fast Liberty alone")
    parser.add_argument("--sdc", required=True, help="the SDC of the final stage")
    options = parser.parse_args(argv)
    try:
        route, antenna = route_counts(options.route)
        setup_slow, hold_slow = corner_slacks(options.slow, "ss")
        setup_fast, hold_fast = corner_slacks(options.fast, "ff")
        derate = derate_percent(options.sdc)
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {route}")
    print(f"antenna_violations = {antenna}")
    print(f"setup_slack_slow_ns = {setup_slow:.4f}")
    print(f"hold_slack_slow_ns = {hold_slow:.4f}")
    print(f"setup_slack_fast_ns = {setup_fast:.4f}")
    print(f"hold_slack_fast_ns = {hold_fast:.4f}")
    print(f"derate_pct = {derate:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
