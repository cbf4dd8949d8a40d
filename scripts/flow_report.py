#!/usr/bin/env python3
# ==============================================================================
# flow_report.py   Slack and violations of the routed sequencer
# ==============================================================================

import argparse
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as report:
            return report.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def only_match(pattern, text, what, path):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one line of {what}, found {len(found)}")
    return found[0]


# ------------------------------------------------------------------------------
# OpenSTA at one library
# ------------------------------------------------------------------------------

def worst_slack(path):
    text = read(path)
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise ReportError(f"{path}: OpenSTA reported an error")

    slack = {}
    for check in ("max", "min"):
        line = only_match(rf"^worst slack {check} (\S+)\s*$", text, f"worst slack {check}", path)
        if not re.fullmatch(NUMBER, line):
            raise ReportError(f"{path}: worst slack {check} is not a number: {line}")
        slack[check] = float(line)
    return slack["max"], slack["min"]


# ------------------------------------------------------------------------------
# Router and antenna check
# ------------------------------------------------------------------------------

# The router writes its marker file even when it is clean, so an empty file is
# zero, and its count must agree with the router's last summary line.
def drc_violations(route_log, drc_report):
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                        read(route_log), re.MULTILINE)
    if not counts:
        raise ReportError(f"{route_log}: no count of violations from the detailed router")
    markers = len(re.findall(r"^\s*violation type:", read(drc_report), re.MULTILINE))
    if markers != int(counts[-1]):
        raise ReportError(f"{drc_report}: {markers} markers against {counts[-1]} in {route_log}")
    return markers


def antenna_violations(path):
    text = read(path)
    nets = only_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, "antenna nets", path)
    pins = only_match(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", text, "antenna pins", path)
    return int(nets), int(pins)


def design_area(path):
    return float(only_match(rf"^Design area ({NUMBER}) um\^2", read(path), "design area", path))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def corner_path(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, got {text}")
    return corner, path


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Worst slack and violations of the routed sequencer")
    parser.add_argument("--sta", type=corner_path, action="append", required=True,
                        metavar="CORNER=LOG", help="OpenSTA log of the final design at one library")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--checks", required=True, help="log of the antenna check and area")
    options = parser.parse_args(arguments)

    try:
        setup = {}
        hold = {}
        for corner, path in options.sta:
            if corner in setup:
                raise ReportError(f"corner {corner} given twice")
            setup[corner], hold[corner] = worst_slack(path)
        drc = drc_violations(options.route_log, options.drc_report)
        antenna_nets, antenna_pins = antenna_violations(options.checks)
        area = design_area(options.checks)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for corner in setup:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"drc_violations = {drc}")
    print(f"antenna_nets = {antenna_nets}")
    print(f"antenna_violations = {antenna_pins}")
    print(f"violations = {drc + antenna_pins}")
    print(f"area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
