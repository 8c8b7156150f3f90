#!/usr/bin/env python3
"""Slack and violation figures of a finished leoretain_ctrl flow run."""

import argparse
import math
import os
import re
import sys

CORNERS = ("slow", "fast")

# kit cells that drive or read the analog blocks, as in kit_cells.tcl
KIT_CELLS = 96
KIT_CELL_NAME = re.compile(r"^(u_[a-z_]+|g_[a-z_]+\[\d+\]\.u_[a-z_]+)$")
CLOCK_INVERTER = "u_clk_inv"
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+\\?(\S+)\s*\(", flags=re.MULTILINE)

# The SDC's hold budget for sa_q (set_input_delay -min -clock_fall)
SENSE_HOLD_NS = 1.0

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class FigureError(Exception):
    pass


def number(text, pattern, what):
    matches = re.findall(pattern, text, flags=re.MULTILINE)
    if not matches:
        raise FigureError(f"no {what}")
    value = float(matches[-1])
    if not math.isfinite(value):
        raise FigureError(f"{what} is {matches[-1]}")
    return value


def parse_slack(text):
    """Figures of one corner's report from slack.tcl."""
    figures = {
        "setup_slack_ns": number(text, rf"^worst slack max {NUMBER}\s*$", "setup slack"),
        "hold_slack_ns": number(text, rf"^worst slack min {NUMBER}\s*$", "hold slack"),
        "kit_cells": number(text, rf"^kit_cells = {NUMBER}\s*$", "kit cell count"),
        "kit_cells_dont_touch": number(text, rf"^kit_cells_dont_touch = {NUMBER}\s*$",
                                       "dont_touch count"),
        "sense_release_ns": number(text, rf"^sense_release_ns = {NUMBER}\s*$",
                                   "sense release delay"),
    }
    return figures


def parse_violations(text):
    """Violations left by the detailed router, from its last iteration."""
    value = number(text, rf"Number of violations = {NUMBER}\.?\s*$", "router violation count")
    if value != int(value) or value < 0:
        raise FigureError(f"router violation count {value} is not a count")
    return int(value)


def kit_cells(netlist):
    """Kit cell instance names and their cells in a Verilog netlist."""
    cells = {}
    for cell, name in INSTANCE.findall(netlist):
        if KIT_CELL_NAME.match(name) and name != CLOCK_INVERTER:
            cells[name] = cell
    return cells


def check_kit_cells(synthesised, final):
    before = kit_cells(synthesised)
    after = kit_cells(final)
    if len(before) != KIT_CELLS:
        raise FigureError(f"synthesis kept {len(before)} kit cells, {KIT_CELLS} expected")
    changed = sorted(name for name in before if after.get(name) != before[name])
    if changed:
        raise FigureError(f"{len(changed)} kit cells lost or swapped by the flow, first {changed[0]}")


def check_corner(corner, figures):
    if figures["kit_cells"] != KIT_CELLS or figures["kit_cells_dont_touch"] != KIT_CELLS:
        raise FigureError(
            f"{corner}: {figures['kit_cells']:.0f} kit cells, {figures['kit_cells_dont_touch']:.0f} "
            f"dont_touch, {KIT_CELLS} expected")
    if figures["sense_release_ns"] <= SENSE_HOLD_NS:
        raise FigureError(
            f"{corner}: sae falls {figures['sense_release_ns']:.4f} ns after the falling edge, "
            f"not later than the {SENSE_HOLD_NS} ns that the sa_q hold budget assumes")


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error


def figures_of_run(reports, route_log, synthesised, final):
    check_kit_cells(read(synthesised), read(final))
    lines = []
    for corner in CORNERS:
        figures = parse_slack(read(os.path.join(reports, f"slack_{corner}.txt")))
        check_corner(corner, figures)
        lines.append(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    lines.append(f"violations = {parse_violations(read(route_log))}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", help="folder with slack_slow.txt and slack_fast.txt")
    parser.add_argument("route_log", help="log of the detailed router (5_2_route.log)")
    parser.add_argument("synthesised", help="netlist from synthesis (1_2_yosys.v)")
    parser.add_argument("final", help="netlist of the finished block (6_final.v)")
    arguments = parser.parse_args(argv)
    try:
        lines = figures_of_run(arguments.reports, arguments.route_log,
                               arguments.synthesised, arguments.final)
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
