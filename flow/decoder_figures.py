#!/usr/bin/env python3
"""Slack and violations of the routed decoder, from the timing session and the router's metrics.

Usage: decoder_figures.py SESSION_LOG ROUTE_JSON
"""

import json
import math
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
COUNTS = ("antenna_nets", "cells")
DRC_KEY = "detailedroute__route__drc_errors"

# the timer gives about 1e30 when no path is constrained
LARGEST_SLACK_NS = 1e6


class FigureError(Exception):
    pass


def read_session(text):
    slacks = {}
    counts = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("figure "):
            continue
        words = line.split()
        try:
            if len(words) == 4 and words[1] in CHECKS and words[2] in CORNERS:
                key = (words[1], words[2])
                value = float(words[3])
                if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
                    raise FigureError(f"line {number}: no constrained path for {words[1]} at {words[2]}")
                table = slacks
            elif len(words) == 3 and words[1] in COUNTS:
                key = words[1]
                value = int(words[2])
                if value < 0:
                    raise ValueError(words[2])
                table = counts
            else:
                raise ValueError(line)
        except ValueError:
            raise FigureError(f"line {number}: unreadable figure: {line}") from None
        if key in table:
            raise FigureError(f"line {number}: {line.split()[1]} given twice")
        table[key] = value
    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in slacks:
                raise FigureError(f"no {check} slack at {corner}")
    for name in COUNTS:
        if name not in counts:
            raise FigureError(f"no {name} count")
    return slacks, counts


def read_route(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"unreadable route metrics: {error}") from None
    value = metrics.get(DRC_KEY) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FigureError(f"route metrics have no count {DRC_KEY}")
    return value


def figures(slacks, counts, drc_errors):
    return {
        "setup_slack_ns": min(slacks[("setup", corner)] for corner in CORNERS),
        "hold_slack_ns": min(slacks[("hold", corner)] for corner in CORNERS),
        "violations": drc_errors + counts["antenna_nets"],
        "cells": counts["cells"],
    }


def main(argv):
    if len(argv) != 3:
        print("usage: decoder_figures.py SESSION_LOG ROUTE_JSON", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            slacks, counts = read_session(handle.read())
        with open(argv[2]) as handle:
            drc_errors = read_route(handle.read())
    except (OSError, FigureError) as error:
        print(f"decoder_figures: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        print(f"# {corner}: setup {slacks[('setup', corner)]:.4f} ns, hold {slacks[('hold', corner)]:.4f} ns")
    print(f"# routing drc {drc_errors}, antenna nets {counts['antenna_nets']}")
    for name, value in figures(slacks, counts, drc_errors).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
